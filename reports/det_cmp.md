# det_cmp (defaults): sign-off report

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| det_cmp: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| det_cmp: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| det_cmp: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| det_cmp: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| det_cmp: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| det_cmp: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| det_cmp: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |
