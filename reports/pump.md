# vbbgen (defaults): sign-off report

The back-bias generator in closed loop (the paper's Fig. 5): the NTD level detector drives OSC_ON, which starts and stops a gated ring of 5 lvt stages; NOR-latch clocks drive two cross-coupled negative pump stages into the pumped p-well VBB, a keeper (flying capacitors 3 x 1.2 um) that runs whenever OSC_ON is high and a boost (3 x 5.35 um) that joins once OSC_ON has stayed high for a few microseconds (an RC delay reset by OSC_ON low), with a 45 x 45 um MiM decap on the well. CFF (48 x 33.4 um MiM, VBB to VO) makes the detector fast: the pair's output VO answers VBB through its strings' time constant of several microseconds, and without CFF the pump ran 100-170 mV past the trip before OSC_ON fell. The load is the 16x16 array's p-well as extracted (its pw2dn junction and its cells' junctions in hold, `bench::well_load`).

![layout](vbbgen/layout.png)

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| vbbgen: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| vbbgen: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| vbbgen: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| vbbgen: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| vbbgen: deep n-well ringed by n-well all round (1 = yes) | layout | 1 | == 1 bool | PASS |
| vbbgen: OSC_ON routed between grounded shield wires on both sides (1 = yes) | layout | 1 | == 1 bool | PASS |
| vbbgen: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| vbbgen: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| vbbgen: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |

Area: 239.685 x 46.14 um = 11059 um² (detector, pump and CFF: the generator's area, the stretch row gen_area).

## Closed loop

Each die trimmed once at 27 °C (TC code 6, the LVL code nearest -0.4 V by the detector's DC trim; the same codes in both views). Pump-down: the loop at its deepest level, VBB 0 -> -0.4 V. Ripple and level: VBB over 25..55 us after the start from 0 V. Line: VDD 1.2 -> 1.3 -> 1.1 V in 1 us steps, the mean over the last 4 us of each 8 us hold. Idle: VBB held 10 mV past the DC trip, OSC_ON low. Start-up: VDD from 0 in 1 us.


### pump-down, 0 -> -0.4 V, us (pumpdown, limit < 20 us)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 5.55 | 7.40 | PASS |
| ss_-30C | 8.73 | 17.79 | PASS |
| ff_100C | 4.24 | 4.97 | PASS |

### regulated ripple, mV p-p (ripple, limit < 20 mV p-p)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 8.55 | 9.16 | PASS |
| ss_-30C | 29.75 | 40.68 | FAIL |
| ff_100C | 5.05 | 4.58 | PASS |

### regulated VBB against its programmed line, mV (vbbgen.track, limit |x| <= 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 2.0 | 2.0 | PASS |
| ss_-30C | 3.3 | 2.3 | PASS |
| ff_100C | 13.7 | 13.5 | PASS |

### regulated VBB move, VDD 1.3 V against 1.1 V, mV (vbbgen.line, limit < 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 90.8 | 79.6 | FAIL |
| ss_-30C | 81.5 | 116.9 | FAIL |
| ff_100C | 78.7 | 75.7 | FAIL |

### idle current, oscillator gated off, uA (vbbgen.idle, limit < 2 uA)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 0.317 | 0.317 | PASS |
| ss_-30C | 0.158 | 0.158 | PASS |
| ff_100C | 0.691 | 0.691 | PASS |

### start-up from VDD = 0, us (vbbgen.startup, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 32.1 | - | PASS |
| ss_-30C | 93.3 | - | PASS |
| ff_100C | 22.6 | - | PASS |

### highest VBB while VDD comes up, mV (vbbgen.startup_peak, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 467 | - | PASS |
| ss_-30C | 501 | - | PASS |
| ff_100C | 335 | - | PASS |

### lowest VBB open loop, V (vbbgen.reach, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | -0.975 | -0.813 | PASS |
| ss_-30C | -0.902 | -0.813 | PASS |
| ff_100C | -0.938 | -0.792 | PASS |

### charge efficiency at -0.4 V, open loop (vbbgen.eff, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 0.171 | 0.100 | PASS |
| ss_-30C | 0.130 | 0.041 | PASS |
| ff_100C | 0.189 | 0.116 | PASS |

### ring frequency, OSC_ON high (schematic; the analysis' ring at L 3.6 um: 7.9-13.6 MHz over corners and temperatures), MHz (vbbgen.ring_f, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 21.19 | - | PASS |
| ss_-30C | 17.44 | - | PASS |
| ff_100C | 23.75 | - | PASS |

## Open loop: the pump's load line

The loop broken at OSC_ON (a bench source holds it high), the detector at its deepest level, VBB held by a source at each level for 3 us after the boost's enable has risen; the current the pump takes out of the well, averaged over the last 1.5 us of each hold, uA. The lowest VBB is where it changes sign.

| view | corner | 0 V | -0.2 V | -0.4 V | -0.6 V | -0.8 V | -1 V | -1.2 V |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| pre | tt 27 °C | 1.119 | 1.042 | 0.934 | 0.794 | 0.458 | -0.065 | -0.344 |
| pre | ss -30 °C | 0.640 | 0.573 | 0.490 | 0.389 | 0.216 | -0.209 | -0.205 |
| pre | ff 100 °C | 1.687 | 1.569 | 1.386 | 0.885 | 0.308 | -0.139 | -0.078 |
| post | tt 27 °C | 0.823 | 0.741 | 0.657 | 0.522 | 0.038 | -0.537 | -0.076 |
| post | ss -30 °C | 0.318 | 0.263 | 0.208 | 0.146 | 0.026 | -0.368 | -0.084 |
| post | ff 100 °C | 1.397 | 1.271 | 1.093 | 0.624 | -0.025 | -0.267 | -0.056 |

## Waveforms

![pump-down (deepest level)](vbbgen/pumpdown.svg)

![start-up from VDD = 0](vbbgen/startup.svg)

![regulation, then the line steps at 58 and 67 us](vbbgen/loop.svg)


## Every figure, pre

| corner | temp | lvl | trip_V | prog_V | level_V | track_mV | pumpdown_us | ripple_mV | line_mV | idle_uA | startup_us | startup_peak_mV | iout_uA | eff | reach_V | ring_MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 83 | -0.3995 | -0.3995 | -0.3975 | 2.05 | 5.551 | 8.55 | 90.83 | 0.3169 | 32.12 | 467.0 | -1.119,-1.042,-0.934,-0.794,-0.458,0.065,0.344 | 0.171 | -0.975 | 21.19 |
| ss | -30 | 90 | -0.3595 | -0.3536 | -0.3503 | 3.30 | 8.726 | 29.75 | 81.48 | 0.1575 | 93.28 | 501.3 | -0.640,-0.573,-0.490,-0.389,-0.216,0.209,0.205 | 0.130 | -0.902 | 17.44 |
| ff | 100 | 76 | -0.4756 | -0.4603 | -0.4740 | 13.70 | 4.240 | 5.05 | 78.74 | 0.6910 | 22.62 | 335.4 | -1.687,-1.569,-1.386,-0.885,-0.308,0.139,0.078 | 0.189 | -0.938 | 23.75 |

Trims (corner, LVL code, DC trip at -30, 27, 100 °C):

```
# corner, TC code, LVL code, DC trip (V) at [-30, 27, 100] C
ff	6	76	-0.35655	-0.40150	-0.47557
ss	6	90	-0.35955	-0.39950	-0.45316
tt	0	116	-0.40150	-0.40150	-0.40700
tt	6	83	-0.35655	-0.39950	-0.46101
tt	15	55	-0.31550	-0.40050	-0.51686
```

## Every figure, post

| corner | temp | lvl | trip_V | prog_V | level_V | track_mV | pumpdown_us | ripple_mV | line_mV | idle_uA | startup_us | startup_peak_mV | iout_uA | eff | reach_V | ring_MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 83 | -0.3995 | -0.3995 | -0.3975 | 1.99 | 7.399 | 9.16 | 79.62 | 0.3168 | nan | nan | -0.823,-0.741,-0.657,-0.522,-0.038,0.537,0.076 | 0.100 | -0.813 | nan |
| ss | -30 | 90 | -0.3595 | -0.3536 | -0.3513 | 2.28 | 17.789 | 40.68 | 116.85 | 0.1575 | nan | nan | -0.318,-0.263,-0.208,-0.146,-0.026,0.368,0.084 | 0.041 | -0.813 | nan |
| ff | 100 | 76 | -0.4756 | -0.4603 | -0.4738 | 13.48 | 4.971 | 4.58 | 75.73 | 0.6909 | nan | nan | -1.397,-1.271,-1.093,-0.624,0.025,0.267,0.056 | 0.116 | -0.792 | nan |

Trims (corner, LVL code, DC trip at -30, 27, 100 °C):

```
# corner, TC code, LVL code, DC trip (V) at [-30, 27, 100] C
ff	6	76	-0.35655	-0.40150	-0.47557
ss	6	90	-0.35955	-0.39950	-0.45316
tt	0	116	-0.40150	-0.40150	-0.40700
tt	6	83	-0.35655	-0.39950	-0.46101
tt	15	55	-0.31550	-0.40050	-0.51686
```

## Cross-checks

Second decks written another way (`wbr xcheck vbbgen`, see `blocks/vbbgen/xcheck.rs`): the pump-down from a charge model (the pump's output current at held levels, the well's capacitance from fast steps, the enable's delay), the loop's figures from Gear-integrated waveforms read in Rust, the idle current from a transient hold.

| figure | corner | primary | second | metric | value | lo | hi | verdict | note |
|---|---|---|---|---|---|---|---|---|---|
| ripple | ff_100C | 5.046 | 5.486074999999979 | diff | 0.4401 | -1.5138 | 1.5138 | agree | primary 5.0460 mV, second deck 5.4861 mV |
| line | ff_100C | 78.741 | 77.94961451773419 | diff | -0.7914 | -15.7482 | 15.7482 | agree | primary 78.7410 mV, second deck 77.9496 mV |
| track | ff_100C | 13.704 | 13.889910476556022 | diff | 0.1859 | -3 | 3 | agree | primary 13.7040 mV, second deck 13.8899 mV |
| ripple | ss_-30C | 29.747 | 31.772964999999985 | diff | 2.0260 | -8.9241 | 8.9241 | agree | primary 29.7470 mV, second deck 31.7730 mV |
| line | ss_-30C | 81.476 | 81.06552831668229 | diff | -0.4105 | -16.2952 | 16.2952 | agree | primary 81.4760 mV, second deck 81.0655 mV |
| track | ss_-30C | 3.297 | 3.311028188734244 | diff | 0.0140 | -3 | 3 | agree | primary 3.2970 mV, second deck 3.3110 mV |
| ripple | tt_27C | 8.551 | 8.498471999999978 | diff | -0.0525 | -2.5653 | 2.5653 | agree | primary 8.5510 mV, second deck 8.4985 mV |
| line | tt_27C | 90.826 | 91.99308938029537 | diff | 1.1671 | -18.1652 | 18.1652 | agree | primary 90.8260 mV, second deck 91.9931 mV |
| track | tt_27C | 2.048 | 0.8272612113530697 | diff | -1.2207 | -3 | 3 | agree | primary 2.0480 mV, second deck 0.8273 mV |
| startup | ff_100C | 22.624 | 22.661024754084202 | ratio | 1.0016 | 0.85 | 1.18 | agree | primary 22.6240 us, second deck 22.6610 us |
| startup_peak | ff_100C | 335.4 | 335.438756 | diff | 0.0388 | -33.54 | 33.54 | agree | primary 335.4000 mV, second deck 335.4388 mV |
| startup | ss_-30C | 93.283 | 93.30588339764375 | ratio | 1.0002 | 0.85 | 1.18 | agree | primary 93.2830 us, second deck 93.3059 us |
| startup_peak | ss_-30C | 501.3 | 501.313072 | diff | 0.0131 | -50.13 | 50.13 | agree | primary 501.3000 mV, second deck 501.3131 mV |
| startup | tt_27C | 32.122 | 32.61179567848912 | ratio | 1.0152 | 0.85 | 1.18 | agree | primary 32.1220 us, second deck 32.6118 us |
| startup_peak | tt_27C | 467 | 466.99541 | diff | -0.0046 | -46.7 | 46.7 | agree | primary 467.0000 mV, second deck 466.9954 mV |
| pumpdown | ff_100C | 4.2398 | 4.482801342347994 | ratio | 1.0573 | 0.75 | 1.33 | agree | primary 4.2398 us, second deck 4.4828 us |
| reach | ff_100C | -0.938 | -0.9230497416195674 | diff | 0.0150 | -0.1876 | 0.1876 | agree | primary -0.9380 V, second deck -0.9230 V |
| eff | ff_100C | 0.1892 | 0.16320336948419203 | ratio | 0.8626 | 0.8 | 1.25 | agree | primary 0.1892 , second deck 0.1632  |
| ring_f | ff_100C | 23.746 | 23.249963614189358 | ratio | 0.9791 | 0.95 | 1.05 | agree | primary 23.7460 MHz, second deck 23.2500 MHz |
| pumpdown | ss_-30C | 8.726 | 9.307146234265513 | ratio | 1.0666 | 0.75 | 1.33 | agree | primary 8.7260 us, second deck 9.3071 us |
| reach | ss_-30C | -0.902 | -0.9376170025272841 | diff | -0.0356 | -0.1804 | 0.1804 | agree | primary -0.9020 V, second deck -0.9376 V |
| eff | ss_-30C | 0.1295 | 0.11836215181032654 | ratio | 0.9140 | 0.8 | 1.25 | agree | primary 0.1295 , second deck 0.1184  |
| ring_f | ss_-30C | 17.437 | 16.993589298561545 | ratio | 0.9746 | 0.95 | 1.05 | agree | primary 17.4370 MHz, second deck 16.9936 MHz |
| pumpdown | tt_27C | 5.5507 | 5.864206688176372 | ratio | 1.0565 | 0.75 | 1.33 | agree | primary 5.5507 us, second deck 5.8642 us |
| reach | tt_27C | -0.975 | -0.9348737183845253 | diff | 0.0401 | -0.195 | 0.195 | agree | primary -0.9750 V, second deck -0.9349 V |
| eff | tt_27C | 0.1714 | 0.16239804145188 | ratio | 0.9475 | 0.8 | 1.25 | agree | primary 0.1714 , second deck 0.1624  |
| ring_f | tt_27C | 21.192 | 20.988304741112476 | ratio | 0.9904 | 0.95 | 1.05 | agree | primary 21.1920 MHz, second deck 20.9883 MHz |
| idle | ff_100C | 0.691 | 0.6943729666278122 | ratio | 1.0049 | 0.9 | 1.1 | agree | primary 0.6910 uA, second deck 0.6944 uA |
| idle | ss_-30C | 0.1575 | 0.157521939390644 | ratio | 1.0001 | 0.9 | 1.1 | agree | primary 0.1575 uA, second deck 0.1575 uA |
| idle | tt_27C | 0.3169 | 0.3169035595524044 | ratio | 1.0000 | 0.9 | 1.1 | agree | primary 0.3169 uA, second deck 0.3169 uA |
| pumpdown_pre worst | ss_-30C | 9.307146234265513 | 9.307146234265513 | diff | 0.0000 | -3.07135825730762 | 0 | agree | checker's worst corner ss_-30C: second deck 9.3071 us there; its own worst is ss_-30C (9.3071 us) |
| ripple_pre worst | ss_-30C | 31.772964999999985 | 31.772964999999985 | diff | 0.0000 | -9.531889499999995 | 0 | agree | checker's worst corner ss_-30C: second deck 31.7730 mV there; its own worst is ss_-30C (31.7730 mV) |
| vbbgen.track_pre worst | ff_100C | 13.889910476556022 | 13.889910476556022 | diff | 0.0000 | -3 | 0 | agree | checker's worst corner ff_100C: second deck 13.8899 mV there; its own worst is ff_100C (13.8899 mV) |
| vbbgen.line_pre worst | tt_27C | 91.99308938029537 | 91.99308938029537 | diff | 0.0000 | -18.398617876059074 | 0 | agree | checker's worst corner tt_27C: second deck 91.9931 mV there; its own worst is tt_27C (91.9931 mV) |
| vbbgen.idle_pre worst | ff_100C | 0.6943729666278122 | 0.6943729666278122 | diff | 0.0000 | -0.06943729666278128 | 0 | agree | checker's worst corner ff_100C: second deck 0.6944 uA there; its own worst is ff_100C (0.6944 uA) |
| tc | tt code 0 | -0.0546 | -0.04230769230769192 | diff | 0.0123 | -0.15 | 0.15 | agree | primary -0.0546 mV/C, second deck -0.0423 mV/C |
| tc | tt code 15 | -1.5196 | -1.5489230769230768 | diff | -0.0293 | -0.15 | 0.15 | agree | primary -1.5196 mV/C, second deck -1.5489 mV/C |
| tc_margin | tt | 0.3196 | 0.3489230769230769 | diff | 0.0293 | -0.12 | 0.12 | agree | primary 0.3196 mV/C, second deck 0.3489 mV/C |

| figure | corner | primary | second | metric | value | lo | hi | verdict | note |
|---|---|---|---|---|---|---|---|---|---|
| ripple | ff_100C | 4.58 | 5.375455000000029 | diff | 0.7955 | -1.3739999999999999 | 1.3739999999999999 | agree | primary 4.5800 mV, second deck 5.3755 mV |
| line | ff_100C | 75.729 | 77.03320074928477 | diff | 1.3042 | -15.145800000000001 | 15.145800000000001 | agree | primary 75.7290 mV, second deck 77.0332 mV |
| track | ff_100C | 13.482 | 13.532904306233162 | diff | 0.0509 | -3 | 3 | agree | primary 13.4820 mV, second deck 13.5329 mV |
| ripple | ss_-30C | 40.683 | 40.86951700000002 | diff | 0.1865 | -12.2049 | 12.2049 | agree | primary 40.6830 mV, second deck 40.8695 mV |
| line | ss_-30C | 116.853 | 115.73003056510551 | diff | -1.1230 | -23.3706 | 23.3706 | agree | primary 116.8530 mV, second deck 115.7300 mV |
| track | ss_-30C | 2.282 | 2.332338913378307 | diff | 0.0503 | -3 | 3 | agree | primary 2.2820 mV, second deck 2.3323 mV |
| ripple | tt_27C | 9.161 | 9.386592000000027 | diff | 0.2256 | -2.7483 | 2.7483 | agree | primary 9.1610 mV, second deck 9.3866 mV |
| line | tt_27C | 79.62 | 79.62537193165109 | diff | 0.0054 | -15.924000000000001 | 15.924000000000001 | agree | primary 79.6200 mV, second deck 79.6254 mV |
| track | tt_27C | 1.985 | 2.314330916225238 | diff | 0.3293 | -3 | 3 | agree | primary 1.9850 mV, second deck 2.3143 mV |
| pumpdown | ff_100C | 4.9712 | 5.261309802498889 | ratio | 1.0584 | 0.75 | 1.33 | agree | primary 4.9712 us, second deck 5.2613 us |
| reach | ff_100C | -0.792 | -0.7766948690791234 | diff | 0.0153 | -0.1584 | 0.1584 | agree | primary -0.7920 V, second deck -0.7767 V |
| eff | ff_100C | 0.1157 | 0.11220591164533318 | ratio | 0.9698 | 0.8 | 1.25 | agree | primary 0.1157 , second deck 0.1122  |
| pumpdown | ss_-30C | 17.7893 | 18.286461061364168 | ratio | 1.0279 | 0.75 | 1.33 | agree | primary 17.7893 us, second deck 18.2865 us |
| reach | ss_-30C | -0.813 | -0.7529870355887333 | diff | 0.0600 | -0.1626 | 0.1626 | agree | primary -0.8130 V, second deck -0.7530 V |
| eff | ss_-30C | 0.0412 | 0.04156279208589342 | ratio | 1.0088 | 0.8 | 1.25 | agree | primary 0.0412 , second deck 0.0416  |
| pumpdown | tt_27C | 7.3987 | 7.593829287771275 | ratio | 1.0264 | 0.75 | 1.33 | agree | primary 7.3987 us, second deck 7.5938 us |
| reach | tt_27C | -0.813 | -0.7814150139821483 | diff | 0.0316 | -0.1626 | 0.1626 | agree | primary -0.8130 V, second deck -0.7814 V |
| eff | tt_27C | 0.0999 | 0.09906005378124887 | ratio | 0.9916 | 0.8 | 1.25 | agree | primary 0.0999 , second deck 0.0991  |
| idle | ff_100C | 0.6909 | 0.6883749191560433 | ratio | 0.9963 | 0.9 | 1.1 | agree | primary 0.6909 uA, second deck 0.6884 uA |
| idle | ss_-30C | 0.1575 | 0.1574785924372413 | ratio | 0.9999 | 0.9 | 1.1 | agree | primary 0.1575 uA, second deck 0.1575 uA |
| idle | tt_27C | 0.3168 | 0.3168449047658402 | ratio | 1.0001 | 0.9 | 1.1 | agree | primary 0.3168 uA, second deck 0.3168 uA |
| pumpdown_post worst | ss_-30C | 18.286461061364168 | 18.286461061364168 | diff | 0.0000 | -6.034532150250177 | 0 | agree | checker's worst corner ss_-30C: second deck 18.2865 us there; its own worst is ss_-30C (18.2865 us) |
| ripple_post worst | ss_-30C | 40.86951700000002 | 40.86951700000002 | diff | 0.0000 | -12.260855100000006 | 0 | agree | checker's worst corner ss_-30C: second deck 40.8695 mV there; its own worst is ss_-30C (40.8695 mV) |
| vbbgen.track_post worst | ff_100C | 13.532904306233162 | 13.532904306233162 | diff | 0.0000 | -3 | 0 | agree | checker's worst corner ff_100C: second deck 13.5329 mV there; its own worst is ff_100C (13.5329 mV) |
| vbbgen.line_post worst | ss_-30C | 115.73003056510551 | 115.73003056510551 | diff | 0.0000 | -23.1460061130211 | 0 | agree | checker's worst corner ss_-30C: second deck 115.7300 mV there; its own worst is ss_-30C (115.7300 mV) |
| vbbgen.idle_post worst | ff_100C | 0.6883749191560433 | 0.6883749191560433 | diff | 0.0000 | -0.0688374919156044 | 0 | agree | checker's worst corner ff_100C: second deck 0.6884 uA there; its own worst is ff_100C (0.6884 uA) |
| tc | tt code 0 | -0.0568 | -0.04230769230769192 | diff | 0.0145 | -0.15 | 0.15 | agree | primary -0.0568 mV/C, second deck -0.0423 mV/C |
| tc | tt code 15 | -1.607 | -1.5489230769230768 | diff | 0.0581 | -0.15 | 0.15 | agree | primary -1.6070 mV/C, second deck -1.5489 mV/C |
| tc_margin | tt | 0.34319999999999995 | 0.3489230769230769 | diff | 0.0057 | -0.12 | 0.12 | agree | primary 0.3432 mV/C, second deck 0.3489 mV/C |

