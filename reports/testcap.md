# testcap (defaults): sign-off report

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| testcap: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| testcap: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| testcap: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| testcap: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| testcap: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| testcap: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| testcap: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |
