# array (defaults): sign-off report

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| array: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| array: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| array: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| array: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| array: deep n-well ringed by n-well all round (1 = yes) | layout | 1 | == 1 bool | PASS |
| array: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| array: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| array: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |

## Write-and-read pattern (failed checks == 0 count; read differential >= 20 mV)

| corner | VBB (V) | fails pre | fails post | min dv pre (mV) | min dv post (mV) | pass |
|---|---|---|---|---|---|---|
| tt_-30C | 0 | 0 | 0 | 485.3 | 374.3 | PASS |
| tt_-30C | -0.4 | 0 | 0 | 417.4 | 322.7 | PASS |
| tt_27C | 0 | 0 | 0 | 428.7 | 333.7 | PASS |
| tt_27C | -0.4 | 0 | 0 | 370.4 | 288.9 | PASS |
| tt_100C | 0 | 0 | 0 | 374.7 | 294.2 | PASS |
| tt_100C | -0.4 | 0 | 0 | 325.5 | 256.1 | PASS |
| ss_-30C | 0 | 0 | 0 | 378.7 | 273.7 | PASS |
| ss_-30C | -0.4 | 0 | 0 | 323.1 | 234.4 | PASS |
| ss_27C | 0 | 0 | 0 | 334.1 | 244.1 | PASS |
| ss_27C | -0.4 | 0 | 0 | 286.7 | 210.2 | PASS |
| ss_100C | 0 | 0 | 0 | 291.0 | 215.0 | PASS |
| ss_100C | -0.4 | 0 | 0 | 251.6 | 186.4 | PASS |
| ff_-30C | 0 | 0 | 0 | 609.5 | 483.2 | PASS |
| ff_-30C | -0.4 | 0 | 0 | 531.2 | 421.4 | PASS |
| ff_27C | 0 | 0 | 0 | 538.8 | 429.7 | PASS |
| ff_27C | -0.4 | 0 | 0 | 470.8 | 375.7 | PASS |
| ff_100C | 0 | 0 | 0 | 470.6 | 377.5 | PASS |
| ff_100C | -0.4 | 0 | 0 | 412.7 | 331.4 | PASS |

## Hold leakage at 100 °C (stretch row hold_leak: ratio <= 0.5 ratio)

| corner | pre, VBB 0 (pA/cell) | pre, VBB -0.4 | post, VBB 0 | post, VBB -0.4 | ratio pre | ratio post | pass |
|---|---|---|---|---|---|---|---|
| tt_100C | 51983 | 51952 | 51970 | 51939 | 0.999 | 0.999 | FAIL |
| ss_100C | 4012 | 4000 | 4012 | 4000 | 0.997 | 0.997 | FAIL |
| ff_100C | 335938 | 335839 | 335682 | 335584 | 1.000 | 1.000 | FAIL |

At VBB = 0, at least 99.8 % of the hold leakage flows from VDD through the cell, not into the bit lines: it is the pull-up pfet_01v8_lvt's, which the p-well bias does not reach. The bias does cut the nfets' own leakage: pass-gate leakage into the bit lines falls 2.6 to 5.5 times from VBB = 0 to -0.4 V, but it is too small a part for the cell's total to move, so the stretch row hold_leak is not met by the array alone.

## P-well current in hold at 100 °C (the pump's load)

| corner | VBB (V) | pre (pA/cell) | post (pA/cell) | post, 16x16 (nA) |
|---|---|---|---|---|
| tt_100C | 0 | 4.598 | 4.598 | 1.177 |
| tt_100C | -0.4 | 8.329 | 8.330 | 2.132 |
| ss_100C | 0 | 4.587 | 4.587 | 1.174 |
| ss_100C | -0.4 | 8.329 | 8.329 | 2.132 |
| ff_100C | 0 | 4.651 | 4.654 | 1.191 |
| ff_100C | -0.4 | 8.329 | 8.329 | 2.132 |

Positive: current the pump must sink from the p-well. Junctions only (the p-well to deep n-well diode is not in the extracted netlist).

## Cross-checks: every figure against a second deck written another way

| figure | comparisons | ratio, smallest | ratio, largest | band | verdict |
|---|---|---|---|---|---|
| array.read_dv_pre | 18 | 1.010 | 1.012 | 0.9..1.1 | agree |
| array.wr_pre | 18 | 1.000 | 1.000 | 1..1 | agree |
| array.read_dv_pre worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.leak_cell_pre | 6 | 1.000 | 1.000 | 0.95..1.05 | agree |
| array.leak_cell_pre worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.leak_bl_cell_pre | 6 | 1.000 | 1.000 | 0.95..1.05 | agree |
| array.leak_bl_cell_pre worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.ivbb_cell_pre | 6 | 1.000 | 1.000 | 0.95..1.05 | agree |
| array.ivbb_cell_pre worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| hold_leak_pre | 3 | 1.000 | 1.000 | 0.95..1.05 | agree |
| hold_leak_pre worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.read_dv_post | 18 | 0.973 | 0.987 | 0.9..1.1 | agree |
| array.wr_post | 18 | 1.000 | 1.000 | 1..1 | agree |
| array.read_dv_post worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.leak_cell_post | 6 | 1.000 | 1.000 | 0.95..1.05 | agree |
| array.leak_cell_post worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.leak_bl_cell_post | 6 | 1.000 | 1.001 | 0.95..1.05 | agree |
| array.leak_bl_cell_post worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| array.ivbb_cell_post | 6 | 1.000 | 1.000 | 0.95..1.05 | agree |
| array.ivbb_cell_post worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |
| hold_leak_post | 3 | 1.000 | 1.000 | 0.95..1.05 | agree |
| hold_leak_post worst | 1 | 1.000 | 1.000 | 0.97..1 | agree |

Read figures: the time at which the second deck's differential reaches the primary's weakest one, over the primary's sampling delay. Leakage figures: DC operating point over transient average. A `worst` line holds the corner the checker reports as worst against the second deck's own worst.
