# detector (defaults): sign-off report

The NTD level detector (the paper's Fig. 7): MP0, 5 pfet_01v8_lvt strings of 5 x W/L 0.5/16 um in series, always on, and MP0' in binary groups [1, 2, 4, 8] switched in by TC[3:0] (standard-Vt switches), diode-connected from VDD to VO; MP1, 5 strings from VO to VSS, gates on VBB, in its own n-well on VO. The level ladder (res_xhigh_po) puts VR on a tap of VDD; LVL[6:0] shorts binary segments under it (code up, VR down, VBB deeper), and OSC_ON shorts a small hysteresis segment while the pump runs. The comparator (PMOS input pair, biased from VO like MP0) drives OSC_ON high while VO > VR, i.e. while VBB is above its trip. Each die (corner) is trimmed once at 27 °C per TC code to -0.4 V; the design codes are TC 6, LVL 83.

![layout](detector/layout.png)

Written by `wbr report` from the sign-off run; regenerate with `make -C flow signoff`.

## Layout

| check | corner | result | limit | pass |
|---|---|---|---|---|
| detector: Magic DRC error boxes | layout | 0 | == 0 count | PASS |
| detector: KLayout sky130 DRC items | layout | 0 | == 0 count | PASS |
| detector: LVS, netgen final result 'Circuits match uniquely.', no property errors (1 = yes) | layout | 1 | == 1 bool | PASS |
| detector: LVS pins matched (1 = yes) | layout | 1 | == 1 bool | PASS |
| detector: OSC_ON routed between grounded shield wires on both sides (1 = yes) | layout | 1 | == 1 bool | PASS |
| detector: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_hrhc | 1 | == 1 bool | PASS |
| detector: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_lrlc | 1 | == 1 bool | PASS |
| detector: parasitic extraction produced in the style asked, for each RC corner (1 = yes) | rc_nom | 1 | == 1 bool | PASS |

Area: 172.435 x 43.18 um = 7446 um² (the stretch row gen_area counts it with the pump's).

## The brief's rows on this block


### trim covers TC: coverage point, mV/°C (tc_range, limit -1.2..-0.4 mV/°C)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt | -0.865 | -0.868 | PASS |
| ss | -0.989 | -0.988 | PASS |
| ff | -0.671 | -0.670 | PASS |
| sf | -1.033 | -1.033 | PASS |
| fs | -0.565 | -0.570 | PASS |

### largest deviation from the programmed line, mV (vbb_track, limit |x| <= 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt | 5.12 | 5.42 | PASS |
| ss | 10.81 | 9.64 | PASS |
| ff | 17.33 | 17.54 | PASS |
| sf | 17.24 | 18.21 | PASS |
| fs | 24.00 | 23.98 | PASS |

### trip move for VDD 1.1 → 1.3 V, worst code, mV (line, limit < 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 92.0 | 93.0 | FAIL |
| tt_27C | 98.0 | 98.0 | FAIL |
| tt_100C | 107.0 | 106.0 | FAIL |
| ss_-30C | 88.0 | 89.0 | FAIL |
| ss_27C | 105.0 | 105.0 | FAIL |
| ss_100C | 116.0 | 116.0 | FAIL |
| ff_-30C | 85.0 | 85.0 | FAIL |
| ff_27C | 86.0 | 86.0 | FAIL |
| ff_100C | 90.0 | 90.0 | FAIL |
| sf_-30C | 80.0 | 80.0 | FAIL |
| sf_27C | 107.0 | 107.0 | FAIL |
| sf_100C | 121.0 | 122.0 | FAIL |
| fs_-30C | 78.0 | 78.0 | FAIL |
| fs_27C | 78.0 | 78.0 | FAIL |
| fs_100C | 80.0 | 80.0 | FAIL |

### generator idle current (detector + the pump's allotment), uA (idle, limit < 2 uA)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 0.762 | 0.762 | PASS |
| tt_27C | 0.844 | 0.844 | PASS |
| tt_100C | 1.001 | 1.001 | PASS |
| ss_-30C | 0.688 | 0.688 | PASS |
| ss_27C | 0.753 | 0.753 | PASS |
| ss_100C | 0.878 | 0.877 | PASS |
| ff_-30C | 0.862 | 0.862 | PASS |
| ff_27C | 0.955 | 0.955 | PASS |
| ff_100C | 1.142 | 1.142 | PASS |
| sf_-30C | 0.660 | 0.660 | PASS |
| sf_27C | 0.718 | 0.718 | PASS |
| sf_100C | 0.848 | 0.848 | PASS |
| fs_-30C | 0.918 | 0.918 | PASS |
| fs_27C | 1.005 | 1.005 | PASS |
| fs_100C | 1.171 | 1.171 | PASS |

## The detector's own rows


### untrimmed trip at the design codes vs -0.4 V, tt 27 °C, mV (detector.level_tt, limit <= 30 mV)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_27C | 0.5 | 0.2 | PASS |

### the detector's own idle current, uA (detector.idle, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 0.255 | 0.255 | PASS |
| tt_27C | 0.337 | 0.337 | PASS |
| tt_100C | 0.494 | 0.494 | PASS |
| ss_-30C | 0.181 | 0.181 | PASS |
| ss_27C | 0.246 | 0.246 | PASS |
| ss_100C | 0.371 | 0.370 | PASS |
| ff_-30C | 0.355 | 0.355 | PASS |
| ff_27C | 0.448 | 0.448 | PASS |
| ff_100C | 0.635 | 0.635 | PASS |
| sf_-30C | 0.153 | 0.153 | PASS |
| sf_27C | 0.211 | 0.211 | PASS |
| sf_100C | 0.341 | 0.341 | PASS |
| fs_-30C | 0.411 | 0.411 | PASS |
| fs_27C | 0.498 | 0.498 | PASS |
| fs_100C | 0.664 | 0.664 | PASS |

### hysteresis, mV of VBB (detector.hyst, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 1.80 | 1.80 | PASS |
| tt_27C | 1.70 | 1.70 | PASS |
| tt_100C | 1.80 | 1.80 | PASS |
| ss_-30C | 1.70 | 1.80 | PASS |
| ss_27C | 1.70 | 1.70 | PASS |
| ss_100C | 1.70 | 1.70 | PASS |
| ff_-30C | 1.70 | 1.70 | PASS |
| ff_27C | 1.70 | 1.60 | PASS |
| ff_100C | 1.80 | 1.90 | PASS |
| sf_-30C | 1.80 | 1.80 | PASS |
| sf_27C | 1.80 | 1.90 | PASS |
| sf_100C | 1.70 | 1.80 | PASS |
| fs_-30C | 1.59 | 1.59 | PASS |
| fs_27C | 1.50 | 1.60 | PASS |
| fs_100C | 1.80 | 1.80 | PASS |

### VBB 10 mV below the trip to OSC_ON falling, us (detector.delay_fall, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 3.87 | 4.29 | PASS |
| tt_27C | 2.81 | 3.12 | PASS |
| tt_100C | 1.97 | 2.28 | PASS |
| ss_-30C | 7.51 | 8.62 | PASS |
| ss_27C | 4.07 | 4.82 | PASS |
| ss_100C | 2.75 | 3.35 | PASS |
| ff_-30C | 2.38 | 2.72 | PASS |
| ff_27C | 2.04 | 2.23 | PASS |
| ff_100C | 1.39 | 1.58 | PASS |
| sf_-30C | 12.18 | 14.37 | PASS |
| sf_27C | 4.95 | 5.69 | PASS |
| sf_100C | 3.33 | 3.53 | PASS |
| fs_-30C | 2.13 | 2.48 | PASS |
| fs_27C | 1.74 | 2.04 | PASS |
| fs_100C | 1.13 | 1.34 | PASS |

### VBB 10 mV above the trip to OSC_ON rising, us (detector.delay_rise, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 3.48 | 4.48 | PASS |
| tt_27C | 2.48 | 3.17 | PASS |
| tt_100C | 2.08 | 2.51 | PASS |
| ss_-30C | 6.40 | 8.65 | PASS |
| ss_27C | 3.60 | 4.70 | PASS |
| ss_100C | 2.58 | 3.20 | PASS |
| ff_-30C | 2.48 | 2.89 | PASS |
| ff_27C | 1.92 | 2.34 | PASS |
| ff_100C | 1.84 | 2.18 | PASS |
| sf_-30C | 10.76 | 13.01 | PASS |
| sf_27C | 4.65 | 5.73 | PASS |
| sf_100C | 2.69 | 3.56 | PASS |
| fs_-30C | 2.07 | 2.53 | PASS |
| fs_27C | 1.76 | 2.14 | PASS |
| fs_100C | 1.78 | 2.10 | PASS |

### comparator VO - VR at the trip, mV (detector.cmp_offset, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 0.01 | 0.02 | PASS |
| tt_27C | 0.04 | 0.04 | PASS |
| tt_100C | 0.03 | 0.04 | PASS |
| ss_-30C | -0.05 | -0.08 | PASS |
| ss_27C | -0.04 | -0.03 | PASS |
| ss_100C | -0.04 | -0.03 | PASS |
| ff_-30C | 0.07 | 0.07 | PASS |
| ff_27C | 0.07 | 0.09 | PASS |
| ff_100C | 0.09 | 0.07 | PASS |
| sf_-30C | -0.03 | -0.05 | PASS |
| sf_27C | 0.02 | -0.01 | PASS |
| sf_100C | 0.05 | 0.04 | PASS |
| fs_-30C | 0.02 | 0.04 | PASS |
| fs_27C | 0.05 | 0.03 | PASS |
| fs_100C | 0.02 | 0.02 | PASS |

### comparator supply current, uA (detector.cmp_current, limit measured)

| corner | schematic | extracted | pass |
|---|---|---|---|
| tt_-30C | 0.047 | - | PASS |
| tt_27C | 0.090 | - | PASS |
| tt_100C | 0.150 | - | PASS |
| ss_-30C | 0.021 | - | PASS |
| ss_27C | 0.054 | - | PASS |
| ss_100C | 0.107 | - | PASS |
| ff_-30C | 0.085 | - | PASS |
| ff_27C | 0.134 | - | PASS |
| ff_100C | 0.201 | - | PASS |
| sf_-30C | 0.011 | - | PASS |
| sf_27C | 0.038 | - | PASS |
| sf_100C | 0.088 | - | PASS |
| fs_-30C | 0.107 | - | PASS |
| fs_27C | 0.157 | - | PASS |
| fs_100C | 0.222 | - | PASS |

## TC of every code (mV/°C, least-squares over -30..100 °C; schematic / extracted)

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | -0.032 / -0.032 | 0.004 / 0.008 | -0.129 / -0.130 | 0.009 / 0.009 | -0.235 / -0.230 |
| 1 | -0.187 / -0.188 | -0.145 / -0.142 | -0.290 / -0.290 | -0.137 / -0.137 | -0.379 / -0.379 |
| 2 | -0.329 / -0.329 | -0.283 / -0.285 | -0.430 / -0.430 | -0.273 / -0.275 | -0.516 / -0.524 |
| 3 | -0.462 / -0.462 | -0.405 / -0.405 | -0.562 / -0.564 | -0.392 / -0.389 | -0.634 / -0.634 |
| 4 | -0.581 / -0.578 | -0.520 / -0.524 | -0.680 / -0.680 | -0.501 / -0.504 | -0.744 / -0.755 |
| 5 | -0.688 / -0.687 | -0.622 / -0.624 | -0.792 / -0.794 | -0.612 / -0.611 | -0.853 / -0.851 |
| 6 | -0.798 / -0.792 | -0.724 / -0.720 | -0.899 / -0.900 | -0.704 / -0.701 | -0.956 / -0.956 |
| 7 | -0.891 / -0.890 | -0.812 / -0.811 | -0.997 / -0.994 | -0.790 / -0.789 | -1.057 / -1.057 |
| 8 | -0.986 / -0.983 | -0.902 / -0.906 | -1.089 / -1.089 | -0.879 / -0.877 | -1.144 / -1.144 |
| 9 | -1.082 / -1.083 | -0.987 / -0.989 | -1.176 / -1.176 | -0.960 / -0.957 | -1.222 / -1.224 |
| 10 | -1.165 / -1.163 | -1.060 / -1.060 | -1.262 / -1.261 | -1.035 / -1.031 | -1.307 / -1.300 |
| 11 | -1.242 / -1.245 | -1.141 / -1.141 | -1.342 / -1.342 | -1.108 / -1.105 | -1.377 / -1.385 |
| 12 | -1.314 / -1.314 | -1.214 / -1.211 | -1.420 / -1.422 | -1.177 / -1.176 | -1.452 / -1.452 |
| 13 | -1.391 / -1.395 | -1.284 / -1.283 | -1.496 / -1.496 | -1.242 / -1.238 | -1.520 / -1.525 |
| 14 | -1.462 / -1.460 | -1.345 / -1.347 | -1.564 / -1.564 | -1.300 / -1.300 | -1.596 / -1.597 |
| 15 | -1.535 / -1.532 | -1.411 / -1.413 | -1.641 / -1.641 | -1.367 / -1.367 | -1.664 / -1.664 |

LVL code of each die's 27 °C trim (extracted): 
- tt: 116 109 102 97 92 87 83 79 75 72 69 65 63 60 57 55
- ss: 116 110 105 101 97 93 90 87 84 82 79 77 75 72 71 68
- ff: 115 107 99 93 87 81 76 71 66 62 58 54 50 47 43 40
- sf: 116 111 107 103 99 96 94 91 89 87 85 83 81 79 77 76
- fs: 115 105 97 89 83 76 70 65 60 55 50 46 41 37 33 30

Trip VBB against temperature, every code (extracted; code 0 shallowest):

![trip tt](detector/trip_tt.svg)
![trip ss](detector/trip_ss.svg)
![trip ff](detector/trip_ff.svg)
![trip sf](detector/trip_sf.svg)
![trip fs](detector/trip_fs.svg)

## Line: |trip(VDD 1.3 V) - trip(VDD 1.1 V)| (mV), worst code

| corner | T (°C) | schematic (code) | extracted (code) |
|---|---|---|---|
| tt | -30 | 92.0 (15) | 93.0 (15) |
| tt | 27 | 98.0 (15) | 98.0 (15) |
| tt | 100 | 107.0 (15) | 106.0 (15) |
| ss | -30 | 88.0 (15) | 89.0 (14) |
| ss | 27 | 105.0 (15) | 105.0 (15) |
| ss | 100 | 116.0 (15) | 116.0 (15) |
| ff | -30 | 85.0 (15) | 85.0 (15) |
| ff | 27 | 86.0 (15) | 86.0 (15) |
| ff | 100 | 90.0 (15) | 90.0 (15) |
| sf | -30 | 80.0 (15) | 80.0 (15) |
| sf | 27 | 107.0 (15) | 107.0 (15) |
| sf | 100 | 121.0 (15) | 122.0 (15) |
| fs | -30 | 78.0 (15) | 78.0 (15) |
| fs | 27 | 78.0 (15) | 78.0 (15) |
| fs | 100 | 80.0 (15) | 80.0 (15) |

## Monte Carlo: 40 fixed-seed runs of the kit's mismatch (tt_mm, pair, ladder and comparator), TC code 6

sigma of the untrimmed level 14.07 mV, sigma of TC 0.0068 mV/°C, worst vbb_track after each run's own 27 °C trim 5.07 mV (limit ±30 mV).

| untrimmed trip (mV) | runs |
|---|---|
| -434.5 .. -426.5 | # |
| -426.5 .. -418.5 | ##### |
| -418.5 .. -410.5 | ##### |
| -410.5 .. -402.5 | ####### |
| -402.5 .. -394.5 | ############ |
| -394.5 .. -386.5 | #### |
| -386.5 .. -378.5 | #### |
| -378.5 .. -370.5 | ## |

TC over the runs: -0.815 .. -0.785 mV/°C; vbb_track after trim: up to 5.07 mV.

## Cross-checks: every figure against a second deck written another way

| view | figure | comparisons | metric | smallest | largest | band | verdict |
|---|---|---|---|---|---|---|---|
| pre | osc_sense | 106 | check | 1.000 | 1.000 | 1..1 | agree |
| pre | vr_in_rails | 106 | check | 1.000 | 1.000 | 1..1 | agree |
| pre | trip | 45 | diff | -0.497 | 0.630 | -2..2 | agree |
| pre | trim | 15 | check | 0.228 | 1.855 | 0..5.5 | agree |
| pre | tc_range_pre (trip.tsv) | 5 | diff | -0.000 | 0.000 | -0.005..0.005 | agree |
| pre | vbb_track_pre (trip.tsv) | 5 | diff | -0.050 | 0.031 | -0.5..0.5 | agree |
| pre | tc | 15 | diff | -0.028 | 0.009 | -0.05..0.05 | agree |
| pre | tc_range_pre | 5 | diff | -0.009 | 0.017 | -0.05..0.05 | agree |
| pre | vbb_track_pre | 5 | diff | -1.623 | 1.166 | -4..4 | agree |
| pre | line_pre | 15 | diff | -0.441 | 1.130 | -2..2 | agree |
| pre | detector.idle_pre | 15 | ratio | 1.000 | 1.000 | 0.92..1.08 | agree |
| pre | idle_pre | 15 | ratio | 1.000 | 1.000 | 0.92..1.08 | agree |
| pre | idle_point | 30 | check | 0.000 | 0.000 | 0..0.02 | agree |
| pre | detector.level_tt_pre | 1 | diff | -0.272 | -0.272 | -2..2 | agree |
| pre | detector.hyst_pre | 5 | diff | 0.318 | 0.422 | -1.5..1.5 | agree |
| pre | detector.delay_fall_pre | 5 | ratio | 0.957 | 1.053 | 0.7..1.3 | agree |
| pre | detector.delay_rise_pre | 5 | ratio | 1.018 | 1.121 | 0.7..1.3 | agree |
| pre | detector.cmp_offset_pre | 15 | diff | -0.222 | 0.003 | -1.5..1.5 | agree |
| pre | tc_range_pre worst | 1 | diff | -0.001 | -0.001 | -0.05..0 | agree |
| pre | vbb_track_pre worst | 1 | diff | 0.000 | 0.000 | -4..0 | agree |
| pre | line_pre worst | 1 | diff | 0.000 | 0.000 | -2..0 | agree |
| pre | idle_pre worst | 1 | diff | 0.000 | 0.000 | -0.09367752..0 | agree |
| post | osc_sense | 106 | check | 1.000 | 1.000 | 1..1 | agree |
| post | vr_in_rails | 106 | check | 1.000 | 1.000 | 1..1 | agree |
| post | trip | 45 | diff | -0.750 | 0.716 | -2..2 | agree |
| post | trim | 15 | check | 0.222 | 2.083 | 0..5.5 | agree |
| post | tc_range_post (trip.tsv) | 5 | diff | -0.000 | 0.000 | -0.005..0.005 | agree |
| post | vbb_track_post (trip.tsv) | 5 | diff | -0.042 | 0.031 | -0.5..0.5 | agree |
| post | tc | 15 | diff | -0.028 | 0.009 | -0.05..0.05 | agree |
| post | tc_range_post | 5 | diff | -0.009 | 0.022 | -0.05..0.05 | agree |
| post | vbb_track_post | 5 | diff | -1.780 | 2.019 | -4..4 | agree |
| post | line_post | 15 | diff | -1.329 | 0.992 | -2..2 | agree |
| post | detector.idle_post | 15 | ratio | 1.000 | 1.000 | 0.92..1.08 | agree |
| post | idle_post | 15 | ratio | 1.000 | 1.000 | 0.92..1.08 | agree |
| post | idle_point | 30 | check | 0.000 | 0.000 | 0..0.02 | agree |
| post | detector.level_tt_post | 1 | diff | 0.022 | 0.022 | -2..2 | agree |
| post | detector.hyst_post | 5 | diff | 0.441 | 0.569 | -1.5..1.5 | agree |
| post | detector.delay_fall_post | 5 | ratio | 0.949 | 1.028 | 0.7..1.3 | agree |
| post | detector.delay_rise_post | 5 | ratio | 0.960 | 1.105 | 0.7..1.3 | agree |
| post | detector.cmp_offset_post | 15 | diff | -0.173 | -0.003 | -1.5..1.5 | agree |
| post | tc_range_post worst | 1 | diff | 0.000 | 0.000 | -0.05..0 | agree |
| post | vbb_track_post worst | 1 | diff | 0.000 | 0.000 | -4..0 | agree |
| post | line_post worst | 1 | diff | 0.000 | 0.000 | -2..0 | agree |
| post | idle_post worst | 1 | diff | 0.000 | 0.000 | -0.09366640000000001..0 | agree |

Trip, TC and line: the second deck's trips from slow VBB ramps with the comparator switching (lag corrected from two ramp speeds), against the primary's DC sweeps. Idle: the supply current averaged over a hold at the regulating point. Hysteresis and delays: one step-and-triangle transient. A `worst` line holds the corner the checker reports as worst against the second deck's own.

## Not met: line

The worst trip move for VDD 1.1 → 1.3 V is 122.0 mV (extracted, sf_100C), against < 30 mV. The trip sits where VO = VR; VO follows VDD through MP0 with the gain gamma/(1+gamma), VR through the ratio tap with its own, and no tap of VDD matches every code. The hand analysis' arrangement C (VR = k(code) VDD - Voff) cancels it, but needs an offset reference holding Voff within 3.3 mV over 1.1-1.3 V and about 90 ppm/°C over temperature at every corner, which no MOS-only circuit of this kit gives (a PTAT or CTAT Voff moves every code's TC by 1-2 mV/°C). The row stands in spec/not_yet_met.tsv until a reference (a bandgap on the kit's parasitic pnp) is designed.
