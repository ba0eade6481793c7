# pump (defaults): sign-off report

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| pump: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| pump: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| pump: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| pump: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| pump: deep n-well ringed by n-well all round (1 = yes) | layout | 1 | == 1 bool | PASS |
| pump: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| pump: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| pump: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |
