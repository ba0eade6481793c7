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

Each die trimmed once at 27 °C (TC code 6, the LVL code nearest -0.4 V by the detector's DC trim; the same codes in both views). Pump-down: the loop at its deepest level, VBB 0 -> -0.4 V from the stopped pump. Ripple and level: VBB over 25..55 us after the same start, the trimmed codes. Line: from the same start, VDD 1.2 -> 1.3 -> 1.1 V in 1 us steps from 25 us after it, the mean over the last 4 us of each 8 us hold. Idle: VBB held 10 mV past the DC trip, OSC_ON low. Start-up: VDD from 0 in 1 us.


### pump-down, 0 -> -0.4 V, us (pumpdown, limit < 20 us)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 5.51 | 7.45 | PASS |
| ss_-30C | 8.65 | 17.59 | PASS |
| ff_100C | 4.20 | 4.92 | PASS |

### regulated ripple, mV p-p (ripple, limit < 20 mV p-p)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 7.21 | 8.11 | PASS |
| ss_-30C | 25.52 | 40.30 | FAIL |
| ff_100C | 6.71 | 4.86 | PASS |

### regulated VBB against its programmed line, mV (vbbgen.track, limit |x| <= 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 1.7 | 2.4 | PASS |
| ss_-30C | 3.2 | 2.4 | PASS |
| ff_100C | 13.9 | 13.4 | PASS |

### regulated VBB move, VDD 1.3 V against 1.1 V, mV (vbbgen.line, limit < 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 94.5 | 79.6 | FAIL |
| ss_-30C | 79.5 | 141.7 | FAIL |
| ff_100C | 80.6 | 70.8 | FAIL |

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
| tt_27C | -0.946 | -0.790 | PASS |
| ss_-30C | -0.917 | -0.743 | PASS |
| ff_100C | -0.894 | -0.839 | PASS |

### charge efficiency at -0.4 V, open loop (vbbgen.eff, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 0.168 | 0.093 | PASS |
| ss_-30C | 0.149 | 0.042 | PASS |
| ff_100C | 0.163 | 0.115 | PASS |

### ring frequency, OSC_ON high (schematic; the analysis' ring at L 3.6 um: 7.9-13.6 MHz over corners and temperatures), MHz (vbbgen.ring_f, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 20.93 | - | PASS |
| ss_-30C | 17.04 | - | PASS |
| ff_100C | 23.56 | - | PASS |

## Open loop: the pump's load line

The loop broken at OSC_ON (a bench source holds it high), the detector at its deepest level, VBB held by a source at each level for 2 us after the boost's enable has risen; the current the pump takes out of the well, averaged over the last 1 us of each hold, uA. The lowest VBB is where it changes sign.

| view | corner | 0 V | -0.2 V | -0.4 V | -0.6 V | -0.8 V | -1 V | -1.2 V |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| pre | tt 27 °C | 1.126 | 1.032 | 0.913 | 0.772 | 0.358 | -0.133 | -0.383 |
| pre | ss -30 °C | 0.635 | 0.562 | 0.494 | 0.284 | 0.198 | -0.140 | -0.256 |
| pre | ff 100 °C | 1.869 | 1.526 | 1.356 | 0.858 | 0.239 | -0.271 | -0.133 |
| post | tt 27 °C | 0.834 | 0.732 | 0.647 | 0.515 | -0.026 | -0.295 | -0.133 |
| post | ss -30 °C | 0.322 | 0.267 | 0.207 | 0.127 | -0.051 | -0.246 | -0.197 |
| post | ff 100 °C | 1.382 | 1.263 | 1.077 | 0.601 | 0.121 | -0.493 | -0.134 |

## Waveforms

![pump-down (deepest level)](vbbgen/pumpdown.svg)

![start-up from VDD = 0](vbbgen/startup.svg)

![pump-down and regulation from the stopped state at 3 us, the window 28..58 us](vbbgen/ripple.svg)

![line steps: VDD to 1.3 V at 28 us, to 1.1 V at 37 us](vbbgen/line.svg)


## Every figure, pre

| corner | temp | lvl | trip_V | prog_V | level_V | track_mV | pumpdown_us | ripple_mV | line_mV | idle_uA | startup_us | startup_peak_mV | iout_uA | eff | reach_V | ring_MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 83 | -0.3995 | -0.3995 | -0.3978 | 1.72 | 5.514 | 7.21 | 94.55 | 0.3169 | 32.12 | 467.0 | -1.126,-1.032,-0.913,-0.772,-0.358,0.133,0.383 | 0.168 | -0.946 | 20.93 |
| ss | -30 | 90 | -0.3595 | -0.3536 | -0.3504 | 3.24 | 8.649 | 25.52 | 79.51 | 0.1575 | 93.28 | 501.3 | -0.635,-0.562,-0.494,-0.284,-0.198,0.140,0.256 | 0.149 | -0.917 | 17.04 |
| ff | 100 | 76 | -0.4756 | -0.4603 | -0.4742 | 13.86 | 4.200 | 6.71 | 80.65 | 0.6910 | 22.62 | 335.4 | -1.869,-1.526,-1.356,-0.858,-0.239,0.271,0.133 | 0.163 | -0.894 | 23.56 |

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
| tt | 27 | 83 | -0.3995 | -0.3995 | -0.3971 | 2.36 | 7.449 | 8.11 | 79.62 | 0.3168 | nan | nan | -0.834,-0.732,-0.647,-0.515,0.026,0.295,0.133 | 0.093 | -0.790 | nan |
| ss | -30 | 90 | -0.3595 | -0.3536 | -0.3512 | 2.37 | 17.594 | 40.30 | 141.73 | 0.1575 | nan | nan | -0.322,-0.267,-0.207,-0.127,0.051,0.246,0.197 | 0.042 | -0.743 | nan |
| ff | 100 | 76 | -0.4756 | -0.4603 | -0.4737 | 13.38 | 4.923 | 4.85 | 70.75 | 0.6909 | nan | nan | -1.382,-1.263,-1.077,-0.601,-0.121,0.493,0.134 | 0.115 | -0.839 | nan |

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
| pumpdown | ff_100C | 4.1997 | 4.507824398338494 | ratio | 1.0734 | 0.75 | 1.33 | agree | primary 4.1997 us, second deck 4.5078 us |
| reach | ff_100C | -0.894 | -0.8729829385786199 | diff | 0.0210 | -0.17880000000000001 | 0.17880000000000001 | agree | primary -0.8940 V, second deck -0.8730 V |
| eff | ff_100C | 0.1629 | 0.1568938769446027 | ratio | 0.9631 | 0.8 | 1.25 | agree | primary 0.1629 , second deck 0.1569  |
| ring_f | ff_100C | 23.564 | 23.27902317542042 | ratio | 0.9879 | 0.95 | 1.05 | agree | primary 23.5640 MHz, second deck 23.2790 MHz |
| pumpdown | ss_-30C | 8.6485 | 9.252032502390648 | ratio | 1.0698 | 0.75 | 1.33 | agree | primary 8.6485 us, second deck 9.2520 us |
| reach | ss_-30C | -0.917 | -0.8984991299191515 | diff | 0.0185 | -0.1834 | 0.1834 | agree | primary -0.9170 V, second deck -0.8985 V |
| eff | ss_-30C | 0.149 | 0.11987311078168336 | ratio | 0.8045 | 0.8 | 1.25 | agree | primary 0.1490 , second deck 0.1199  |
| ring_f | ss_-30C | 17.039 | 16.79449901265324 | ratio | 0.9857 | 0.95 | 1.05 | agree | primary 17.0390 MHz, second deck 16.7945 MHz |
| pumpdown | tt_27C | 5.5144 | 5.917105218149466 | ratio | 1.0730 | 0.75 | 1.33 | agree | primary 5.5144 us, second deck 5.9171 us |
| reach | tt_27C | -0.946 | -0.8896363557762266 | diff | 0.0564 | -0.1892 | 0.1892 | agree | primary -0.9460 V, second deck -0.8896 V |
| eff | tt_27C | 0.1684 | 0.15816987121162893 | ratio | 0.9393 | 0.8 | 1.25 | agree | primary 0.1684 , second deck 0.1582  |
| ring_f | tt_27C | 20.931 | 20.803678660594887 | ratio | 0.9939 | 0.95 | 1.05 | agree | primary 20.9310 MHz, second deck 20.8037 MHz |
| startup | ff_100C | 22.624 | 22.661024754084202 | ratio | 1.0016 | 0.85 | 1.18 | agree | primary 22.6240 us, second deck 22.6610 us |
| startup_peak | ff_100C | 335.4 | 335.438756 | diff | 0.0388 | -33.54 | 33.54 | agree | primary 335.4000 mV, second deck 335.4388 mV |
| startup | ss_-30C | 93.283 | 93.30588339764375 | ratio | 1.0002 | 0.85 | 1.18 | agree | primary 93.2830 us, second deck 93.3059 us |
| startup_peak | ss_-30C | 501.3 | 501.313072 | diff | 0.0131 | -50.13 | 50.13 | agree | primary 501.3000 mV, second deck 501.3131 mV |
| startup | tt_27C | 32.122 | 32.61179567848912 | ratio | 1.0152 | 0.85 | 1.18 | agree | primary 32.1220 us, second deck 32.6118 us |
| startup_peak | tt_27C | 467 | 466.99541 | diff | -0.0046 | -46.7 | 46.7 | agree | primary 467.0000 mV, second deck 466.9954 mV |
| ripple | ff_100C | 6.714 | 5.475711999999966 | diff | -1.2383 | -2.0142 | 2.0142 | agree | primary 6.7140 mV, second deck 5.4757 mV |
| track | ff_100C | 13.861 | 13.846169580062961 | diff | -0.0148 | -3 | 3 | agree | primary 13.8610 mV, second deck 13.8462 mV |
| ripple | ss_-30C | 25.517 | 31.389769999999984 | diff | 5.8728 | -7.655099999999999 | 7.655099999999999 | agree | primary 25.5170 mV, second deck 31.3898 mV |
| track | ss_-30C | 3.237 | 3.3141262082062584 | diff | 0.0771 | -3 | 3 | agree | primary 3.2370 mV, second deck 3.3141 mV |
| ripple | tt_27C | 7.205 | 6.261533000000041 | diff | -0.9435 | -2.1614999999999998 | 2.1614999999999998 | agree | primary 7.2050 mV, second deck 6.2615 mV |
| track | tt_27C | 1.719 | 2.0714984968634997 | diff | 0.3525 | -3 | 3 | agree | primary 1.7190 mV, second deck 2.0715 mV |
| line | ff_100C | 80.649 | 79.13871567319863 | diff | -1.5103 | -16.1298 | 16.1298 | agree | primary 80.6490 mV, second deck 79.1387 mV |
| line | ss_-30C | 79.507 | 79.61097946449081 | diff | 0.1040 | -15.901400000000002 | 15.901400000000002 | agree | primary 79.5070 mV, second deck 79.6110 mV |
| line | tt_27C | 94.548 | 90.82837408637107 | diff | -3.7196 | -18.9096 | 18.9096 | agree | primary 94.5480 mV, second deck 90.8284 mV |
| idle | ff_100C | 0.691 | 0.6943661584502001 | ratio | 1.0049 | 0.9 | 1.1 | agree | primary 0.6910 uA, second deck 0.6944 uA |
| idle | ss_-30C | 0.1575 | 0.15752194262389146 | ratio | 1.0001 | 0.9 | 1.1 | agree | primary 0.1575 uA, second deck 0.1575 uA |
| idle | tt_27C | 0.3169 | 0.31690353039523955 | ratio | 1.0000 | 0.9 | 1.1 | agree | primary 0.3169 uA, second deck 0.3169 uA |
| pumpdown_pre worst | ss_-30C | 9.252032502390648 | 9.252032502390648 | diff | 0.0000 | -3.0531707257889145 | 0 | agree | checker's worst corner ss_-30C: second deck 9.2520 us there; its own worst is ss_-30C (9.2520 us) |
| ripple_pre worst | ss_-30C | 31.389769999999984 | 31.389769999999984 | diff | 0.0000 | -9.416930999999995 | 0 | agree | checker's worst corner ss_-30C: second deck 31.3898 mV there; its own worst is ss_-30C (31.3898 mV) |
| vbbgen.track_pre worst | ff_100C | 13.846169580062961 | 13.846169580062961 | diff | 0.0000 | -3 | 0 | agree | checker's worst corner ff_100C: second deck 13.8462 mV there; its own worst is ff_100C (13.8462 mV) |
| vbbgen.line_pre worst | tt_27C | 90.82837408637107 | 90.82837408637107 | diff | 0.0000 | -18.165674817274216 | 0 | agree | checker's worst corner tt_27C: second deck 90.8284 mV there; its own worst is tt_27C (90.8284 mV) |
| vbbgen.idle_pre worst | ff_100C | 0.6943661584502001 | 0.6943661584502001 | diff | 0.0000 | -0.06943661584502007 | 0 | agree | checker's worst corner ff_100C: second deck 0.6944 uA there; its own worst is ff_100C (0.6944 uA) |
| tc | tt code 0 | -0.0551 | -0.04230769230769192 | diff | 0.0128 | -0.15 | 0.15 | agree | primary -0.0551 mV/C, second deck -0.0423 mV/C |
| tc | tt code 15 | -1.533 | -1.5489230769230768 | diff | -0.0159 | -0.15 | 0.15 | agree | primary -1.5330 mV/C, second deck -1.5489 mV/C |
| tc_margin | tt | 0.33299999999999996 | 0.3489230769230769 | diff | 0.0159 | -0.12 | 0.12 | agree | primary 0.3330 mV/C, second deck 0.3489 mV/C |

| figure | corner | primary | second | metric | value | lo | hi | verdict | note |
|---|---|---|---|---|---|---|---|---|---|
| pumpdown | ff_100C | 4.9234 | 5.214999248555624 | ratio | 1.0592 | 0.75 | 1.33 | agree | primary 4.9234 us, second deck 5.2150 us |
| reach | ff_100C | -0.839 | -0.7869787163229719 | diff | 0.0520 | -0.1678 | 0.1678 | agree | primary -0.8390 V, second deck -0.7870 V |
| eff | ff_100C | 0.1154 | 0.10810001600978826 | ratio | 0.9367 | 0.8 | 1.25 | agree | primary 0.1154 , second deck 0.1081  |
| pumpdown | ss_-30C | 17.5938 | 18.282807069777615 | ratio | 1.0392 | 0.75 | 1.33 | agree | primary 17.5938 us, second deck 18.2828 us |
| reach | ss_-30C | -0.743 | -0.7377588169133087 | diff | 0.0052 | -0.1486 | 0.1486 | agree | primary -0.7430 V, second deck -0.7378 V |
| eff | ss_-30C | 0.0423 | 0.04261568395457597 | ratio | 1.0075 | 0.8 | 1.25 | agree | primary 0.0423 , second deck 0.0426  |
| pumpdown | tt_27C | 7.4489 | 7.764365656645161 | ratio | 1.0424 | 0.75 | 1.33 | agree | primary 7.4489 us, second deck 7.7644 us |
| reach | tt_27C | -0.79 | -0.7955519198904292 | diff | -0.0056 | -0.15800000000000003 | 0.15800000000000003 | agree | primary -0.7900 V, second deck -0.7956 V |
| eff | tt_27C | 0.0932 | 0.0923338047467207 | ratio | 0.9907 | 0.8 | 1.25 | agree | primary 0.0932 , second deck 0.0923  |
| ripple | ff_100C | 4.855 | 4.325020000000013 | diff | -0.5300 | -1.4565000000000001 | 1.4565000000000001 | agree | primary 4.8550 mV, second deck 4.3250 mV |
| track | ff_100C | 13.381 | 13.462061260531566 | diff | 0.0811 | -3 | 3 | agree | primary 13.3810 mV, second deck 13.4621 mV |
| ripple | ss_-30C | 40.298 | 43.11292099999997 | diff | 2.8149 | -12.0894 | 12.0894 | agree | primary 40.2980 mV, second deck 43.1129 mV |
| track | ss_-30C | 2.374 | 1.3602357520939856 | diff | -1.0138 | -3 | 3 | agree | primary 2.3740 mV, second deck 1.3602 mV |
| ripple | tt_27C | 8.108 | 9.220369000000005 | diff | 1.1124 | -2.4324 | 2.4324 | agree | primary 8.1080 mV, second deck 9.2204 mV |
| track | tt_27C | 2.358 | 1.9493958076176598 | diff | -0.4086 | -3 | 3 | agree | primary 2.3580 mV, second deck 1.9494 mV |
| line | ff_100C | 70.75 | 75.3412878706109 | diff | 4.5913 | -14.15 | 14.15 | agree | primary 70.7500 mV, second deck 75.3413 mV |
| line | ss_-30C | 141.731 | 138.29391420302107 | diff | -3.4371 | -28.3462 | 28.3462 | agree | primary 141.7310 mV, second deck 138.2939 mV |
| line | tt_27C | 79.625 | 79.4419038581866 | diff | -0.1831 | -15.925 | 15.925 | agree | primary 79.6250 mV, second deck 79.4419 mV |
| idle | ff_100C | 0.6909 | 0.6878914998683203 | ratio | 0.9956 | 0.9 | 1.1 | agree | primary 0.6909 uA, second deck 0.6879 uA |
| idle | ss_-30C | 0.1575 | 0.15747870542195166 | ratio | 0.9999 | 0.9 | 1.1 | agree | primary 0.1575 uA, second deck 0.1575 uA |
| idle | tt_27C | 0.3168 | 0.31684486419296654 | ratio | 1.0001 | 0.9 | 1.1 | agree | primary 0.3168 uA, second deck 0.3168 uA |
| pumpdown_post worst | ss_-30C | 18.282807069777615 | 18.282807069777615 | diff | 0.0000 | -6.033326333026614 | 0 | agree | checker's worst corner ss_-30C: second deck 18.2828 us there; its own worst is ss_-30C (18.2828 us) |
| ripple_post worst | ss_-30C | 43.11292099999997 | 43.11292099999997 | diff | 0.0000 | -12.93387629999999 | 0 | agree | checker's worst corner ss_-30C: second deck 43.1129 mV there; its own worst is ss_-30C (43.1129 mV) |
| vbbgen.track_post worst | ff_100C | 13.462061260531566 | 13.462061260531566 | diff | 0.0000 | -3 | 0 | agree | checker's worst corner ff_100C: second deck 13.4621 mV there; its own worst is ff_100C (13.4621 mV) |
| vbbgen.line_post worst | ss_-30C | 138.29391420302107 | 138.29391420302107 | diff | 0.0000 | -27.658782840604218 | 0 | agree | checker's worst corner ss_-30C: second deck 138.2939 mV there; its own worst is ss_-30C (138.2939 mV) |
| vbbgen.idle_post worst | ff_100C | 0.6878914998683203 | 0.6878914998683203 | diff | 0.0000 | -0.0687891499868321 | 0 | agree | checker's worst corner ff_100C: second deck 0.6879 uA there; its own worst is ff_100C (0.6879 uA) |
| tc | tt code 0 | -0.0558 | -0.04230769230769192 | diff | 0.0135 | -0.15 | 0.15 | agree | primary -0.0558 mV/C, second deck -0.0423 mV/C |
| tc | tt code 15 | -1.5549 | -1.5489230769230768 | diff | 0.0060 | -0.15 | 0.15 | agree | primary -1.5549 mV/C, second deck -1.5489 mV/C |
| tc_margin | tt | 0.34419999999999995 | 0.3489230769230769 | diff | 0.0047 | -0.12 | 0.12 | agree | primary 0.3442 mV/C, second deck 0.3489 mV/C |

