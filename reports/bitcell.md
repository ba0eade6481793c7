# bitcell (defaults): sign-off report

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| bitcell: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| bitcell: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| bitcell: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| bitcell: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| bitcell: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| bitcell: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| bitcell: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |

## Cell margins

`.subckt bitcell` of `build/bitcell/views/bitcell.spice`, measured by `wbr bench bitcell`. mV; each figure by its primary method and by the second, independent one; the limit is the table's row.

| corner | T (°C) | VBB (V) | read SNM: Seevinck | square | >= 100 mV | hold SNM: Seevinck | square | >= 100 mV | write margin: DC sweep | lobes | >= 100 mV |
|---|--:|--:|--:|--:|---|--:|--:|---|--:|--:|---|
| tt | -30 | 0 | 322.9 | 322.9 | PASS | 509.6 | 509.6 | PASS | 351.5 | 351.5 | PASS |
| tt | -30 | -0.4 | 333.8 | 333.8 | PASS | 501.3 | 501.3 | PASS | 314.5 | 314.2 | PASS |
| tt | -30 | -0.5 | 335.7 | 335.7 | PASS | 496.1 | 496.1 | PASS | 306.5 | 305.9 | PASS |
| tt | 27 | 0 | 311.7 | 311.7 | PASS | 486.9 | 486.9 | PASS | 353.5 | 353.4 | PASS |
| tt | 27 | -0.4 | 326.8 | 326.8 | PASS | 487.0 | 487.0 | PASS | 316.5 | 316.1 | PASS |
| tt | 27 | -0.5 | 329.2 | 329.2 | PASS | 484.0 | 484.0 | PASS | 307.5 | 307.8 | PASS |
| tt | 100 | 0 | 292.7 | 292.7 | PASS | 456.2 | 456.2 | PASS | 352.5 | 352.4 | PASS |
| tt | 100 | -0.4 | 312.4 | 312.4 | PASS | 462.4 | 462.4 | PASS | 315.5 | 315.5 | PASS |
| tt | 100 | -0.5 | 315.7 | 315.7 | PASS | 461.5 | 461.5 | PASS | 307.5 | 307.2 | PASS |
| ss | -30 | 0 | 326.6 | 326.6 | PASS | 527.3 | 527.3 | PASS | 343.5 | 343.4 | PASS |
| ss | -30 | -0.4 | 333.0 | 333.0 | PASS | 522.5 | 522.5 | PASS | 306.5 | 306.0 | PASS |
| ss | -30 | -0.5 | 334.0 | 334.0 | PASS | 517.8 | 517.8 | PASS | 298.5 | 297.9 | PASS |
| ss | 27 | 0 | 322.4 | 322.4 | PASS | 506.5 | 506.5 | PASS | 343.5 | 343.2 | PASS |
| ss | 27 | -0.4 | 333.1 | 333.1 | PASS | 506.5 | 506.5 | PASS | 306.5 | 305.9 | PASS |
| ss | 27 | -0.5 | 334.6 | 334.6 | PASS | 503.3 | 503.3 | PASS | 297.5 | 297.7 | PASS |
| ss | 100 | 0 | 310.3 | 310.3 | PASS | 477.4 | 477.4 | PASS | 337.5 | 337.6 | PASS |
| ss | 100 | -0.4 | 326.0 | 326.0 | PASS | 482.7 | 482.7 | PASS | 300.5 | 300.8 | PASS |
| ss | 100 | -0.5 | 328.3 | 328.3 | PASS | 481.3 | 481.3 | PASS | 292.5 | 292.6 | PASS |
| ff | -30 | 0 | 311.0 | 311.0 | PASS | 490.7 | 490.7 | PASS | 368.5 | 368.2 | PASS |
| ff | -30 | -0.4 | 325.4 | 325.4 | PASS | 485.0 | 485.0 | PASS | 332.5 | 331.9 | PASS |
| ff | -30 | -0.5 | 327.8 | 327.8 | PASS | 480.5 | 480.5 | PASS | 324.5 | 323.9 | PASS |
| ff | 27 | 0 | 294.3 | 294.3 | PASS | 466.7 | 466.7 | PASS | 372.5 | 372.3 | PASS |
| ff | 27 | -0.4 | 312.9 | 312.9 | PASS | 469.7 | 469.7 | PASS | 336.5 | 336.1 | PASS |
| ff | 27 | -0.5 | 316.0 | 316.0 | PASS | 467.7 | 467.7 | PASS | 328.5 | 328.0 | PASS |
| ff | 100 | 0 | 270.7 | 270.7 | PASS | 434.9 | 434.9 | PASS | 374.5 | 374.5 | PASS |
| ff | 100 | -0.4 | 293.4 | 293.4 | PASS | 443.3 | 443.3 | PASS | 338.5 | 338.9 | PASS |
| ff | 100 | -0.5 | 297.4 | 297.4 | PASS | 443.2 | 443.2 | PASS | 330.5 | 330.8 | PASS |
| sf | -30 | 0 | 281.8 | 281.8 | PASS | 493.6 | 493.6 | PASS | 454.5 | 454.9 | PASS |
| sf | -30 | -0.4 | 299.0 | 299.0 | PASS | 521.6 | 521.6 | PASS | 416.5 | 417.0 | PASS |
| sf | -30 | -0.5 | 301.6 | 301.6 | PASS | 526.0 | 526.0 | PASS | 408.5 | 408.5 | PASS |
| sf | 27 | 0 | 272.7 | 272.7 | PASS | 479.4 | 479.4 | PASS | 454.5 | 454.8 | PASS |
| sf | 27 | -0.4 | 295.4 | 295.4 | PASS | 505.4 | 505.4 | PASS | 416.5 | 416.9 | PASS |
| sf | 27 | -0.5 | 299.2 | 299.2 | PASS | 509.4 | 509.4 | PASS | 408.5 | 408.4 | PASS |
| sf | 100 | 0 | 257.3 | 257.3 | PASS | 453.4 | 453.4 | PASS | 448.5 | 448.3 | PASS |
| sf | 100 | -0.4 | 284.2 | 284.2 | PASS | 477.8 | 477.8 | PASS | 411.5 | 410.9 | PASS |
| sf | 100 | -0.5 | 289.2 | 289.2 | PASS | 481.7 | 481.7 | PASS | 402.5 | 402.5 | PASS |
| fs | -30 | 0 | 343.1 | 343.1 | PASS | 469.2 | 469.2 | PASS | 267.5 | 267.6 | PASS |
| fs | -30 | -0.4 | 350.7 | 350.7 | PASS | 432.9 | 432.9 | PASS | 230.5 | 230.5 | PASS |
| fs | -30 | -0.5 | 352.0 | 352.0 | PASS | 423.8 | 423.8 | PASS | 222.5 | 222.4 | PASS |
| fs | 27 | 0 | 330.7 | 330.7 | PASS | 459.2 | 459.2 | PASS | 271.5 | 271.8 | PASS |
| fs | 27 | -0.4 | 339.1 | 339.1 | PASS | 433.6 | 433.6 | PASS | 235.5 | 235.0 | PASS |
| fs | 27 | -0.5 | 340.3 | 340.3 | PASS | 425.8 | 425.8 | PASS | 226.5 | 226.9 | PASS |
| fs | 100 | 0 | 311.5 | 311.5 | PASS | 436.5 | 436.5 | PASS | 275.5 | 275.2 | PASS |
| fs | 100 | -0.4 | 322.8 | 322.8 | PASS | 423.0 | 423.0 | PASS | 239.5 | 239.1 | PASS |
| fs | 100 | -0.5 | 324.3 | 324.3 | PASS | 417.6 | 417.6 | PASS | 231.5 | 231.0 | PASS |

- worst read SNM: 257.3 mV (Seevinck) at sf_100C_vbb0, limit >= 100 mV: PASS; square there: 257.3 mV
- worst hold SNM: 417.6 mV (Seevinck) at fs_100C_vbb-0.5, limit >= 100 mV: PASS; square there: 417.6 mV
- worst write margin: 222.5 mV (DC sweep) at fs_-30C_vbb-0.5, limit >= 100 mV: PASS; lobes there: 222.4 mV

Read butterfly at the worst read-SNM point, sf_100C_vbb0 (hold curves grey, each lobe's largest square):

![butterfly](butterfly_sf_100C_vbb0.svg)
