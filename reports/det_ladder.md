# det_ladder (defaults): sign-off report

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| det_ladder: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| det_ladder: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| det_ladder: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| det_ladder: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| det_ladder: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| det_ladder: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| det_ladder: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |
