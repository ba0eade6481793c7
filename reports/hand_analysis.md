# Hand analysis

Written by `wbr analyse` from its own ngspice runs; regenerate with `make -C flow analyse`.

## Devices

Long-channel PMOS for the NTD detector's pair: sky130_fd_pr__pfet_01v8_lvt and the standard-Vt sky130_fd_pr__pfet_01v8, W = 2 µm, L = 6 µm (W/L = 0.333), swept in ngspice at tt ss ff sf fs from -30 to 100 °C in 10 °C steps (`option temp` in a `.control` loop; one deck a corner, `devices/<corner>/deck.spice`), gate 0 to -1.8 V in 2 mV steps, source at 0 V.

Model bins ngspice chose (its `showmod`): pfet_01v8_lvt → `plowvt_model.23` (L 4–8 µm, W 1–3 µm); pfet_01v8 → `pshort_model.26` (L 4–8 µm, W 1–3 µm). L sits in the middle of the 4–8 µm bin, W in the middle of the 1–3 µm bin, so no bin edge is near either. L is long (the paper used 10 µm; the 4–8 µm bin is the detector's range) so that the pair obeys the long-channel square law of the paper's eq (2); W/L = 0.333 puts the pair at 0.33 µA at the design density of 1 µA per square (below).

Connections: `sat` diode-connected (|Vds| = |Vgs|), n-well at the source; `well` the same with the n-well 0.6 V above the source (MP1 sharing a well at VDD with Vo ≈ VDD/2); `lin` at |Vds| = 50 mV.

Methods. **cc**: |Vtp| is the |Vgs| at which the diode-connected device carries |Id| = J·W/L, J = 1 µA per square (the design's, `cc_sat_1uA`), and also 10 nA, 100 nA and 10 µA (`cc_sat_<J>`) to show how αP moves with density; log|Id| interpolated linearly between sweep points. **gm**: maximum-gm linear extrapolation at |Vds| = 50 mV (`gm_lin_50mV`): |Vtp| = |Vgs| - |Id|/gm - |Vds|/2 at the gm peak. αP = -d|Vtp|/dT from a least-squares line over -30..100 °C; its residual (rms, max) is the curvature. Mobility exponent m (µ ∝ T^-m): minus the slope of ln(gm max) against ln(T/K) at |Vds| = 50 mV, where gm max ∝ µ·Cox·(W/L)·|Vds|.

| device | corner | cc \|Vtp\| -30/100 °C (V) | cc αP (mV/°C) | rms / max (mV) | gm \|Vtp\| -30/100 °C (V) | gm αP (mV/°C) | rms / max (mV) | m |
|---|---|---|---|---|---|---|---|---|
| pfet_01v8_lvt | tt | 0.743 / 0.550 | 1.48 | 0.11 / 0.28 | 0.742 / 0.559 | 1.40 | 0.70 / 1.32 | 1.23 |
| pfet_01v8_lvt | ss | 0.822 / 0.630 | 1.48 | 0.10 / 0.26 | 0.769 / 0.579 | 1.46 | 0.67 / 1.23 | 1.20 |
| pfet_01v8_lvt | ff | 0.665 / 0.472 | 1.48 | 0.10 / 0.26 | 0.729 / 0.550 | 1.38 | 0.82 / 1.58 | 1.25 |
| pfet_01v8_lvt | sf | 0.872 / 0.678 | 1.50 | 0.08 / 0.20 | 0.796 / 0.600 | 1.51 | 0.69 / 1.27 | 1.19 |
| pfet_01v8_lvt | fs | 0.613 / 0.422 | 1.47 | 0.10 / 0.24 | 0.728 / 0.550 | 1.37 | 0.96 / 1.85 | 1.27 |
| pfet_01v8 | tt | 1.239 / 1.061 | 1.37 | 0.50 / 0.94 | 1.105 / 0.893 | 1.63 | 0.19 / 0.36 | 1.06 |
| pfet_01v8 | ss | 1.252 / 1.074 | 1.37 | 0.49 / 0.94 | 1.115 / 0.902 | 1.64 | 0.19 / 0.36 | 1.07 |
| pfet_01v8 | ff | 1.227 / 1.048 | 1.38 | 0.50 / 0.95 | 1.095 / 0.883 | 1.63 | 0.19 / 0.37 | 1.06 |
| pfet_01v8 | sf | 1.280 / 1.102 | 1.37 | 0.49 / 0.93 | 1.145 / 0.932 | 1.63 | 0.18 / 0.35 | 1.07 |
| pfet_01v8 | fs | 1.199 / 1.020 | 1.38 | 0.50 / 0.96 | 1.066 / 0.853 | 1.63 | 0.20 / 0.38 | 1.06 |

![|Vtp| of pfet_01v8_lvt, cc](hand_analysis/devices/vtp_lvt_cc_sat_1uA.svg)
![|Vtp| of pfet_01v8_lvt, gm](hand_analysis/devices/vtp_lvt_gm_lin_50mV.svg)

Beside the paper's αP = 1.61 mV/°C (Samsung 100 nm, L = 10 µm; a comparison, not a mark): pfet_01v8_lvt 1.47..1.50 (cc) and 1.37..1.51 (gm), pfet_01v8 1.37..1.38 (cc) and 1.63..1.64 (gm) mV/°C over the five corners. Like the paper's, αP hardly moves with corner though |Vtp| does. Mobility exponent m: lvt 1.19..1.27, standard 1.06..1.07 (the paper's 1.5); the gm peak lies at |Vgs| = 1.21..1.44 V, inside the sweep.

How αP depends on the definition: αP (mV/°C), with |Vtp| at 30 °C (V) in brackets.

| device | corner | cc 10 nA | cc 100 nA | cc 1 µA | cc 10 µA | gm |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt | tt | 2.08 (0.331) | 1.87 (0.459) | 1.48 (0.654) | 0.62 (1.083) | 1.40 (0.655) |
| pfet_01v8_lvt | ss | 2.07 (0.416) | 1.87 (0.544) | 1.48 (0.734) | 0.63 (1.157) | 1.46 (0.679) |
| pfet_01v8_lvt | ff | 2.07 (0.245) | 1.87 (0.375) | 1.48 (0.576) | 0.63 (1.015) | 1.38 (0.644) |
| pfet_01v8_lvt | sf | 2.08 (0.471) | 1.88 (0.598) | 1.50 (0.783) | 0.66 (1.198) | 1.51 (0.703) |
| pfet_01v8_lvt | fs | 2.01 (0.185) | 1.86 (0.317) | 1.47 (0.525) | 0.61 (0.980) | 1.37 (0.643) |
| pfet_01v8 | tt | 2.10 (0.853) | 1.78 (0.990) | 1.37 (1.159) | 0.65 (1.556) | 1.63 (1.008) |
| pfet_01v8 | ss | 2.10 (0.865) | 1.78 (1.001) | 1.37 (1.171) | 0.63 (1.574) | 1.64 (1.017) |
| pfet_01v8 | ff | 2.10 (0.842) | 1.78 (0.978) | 1.38 (1.146) | 0.67 (1.538) | 1.63 (0.998) |
| pfet_01v8 | sf | 2.10 (0.894) | 1.78 (1.030) | 1.37 (1.199) | 0.64 (1.599) | 1.63 (1.047) |
| pfet_01v8 | fs | 2.10 (0.813) | 1.78 (0.949) | 1.38 (1.118) | 0.66 (1.513) | 1.63 (0.968) |

At tt, 30 °C: the subthreshold swing (1 → 10 nA per square) is 108 mV/dec (lvt) and 125 mV/dec (standard). The gm-extrapolated |Vtp| lies 196 mV above the lvt's 100 nA point and 1 mV from its 1 µA point, but only 18 mV above the standard device's 100 nA point: the low-threshold device turns on gradually, so at 100 nA per square it is still in weak-to-moderate inversion, where |Vgs| at fixed current falls faster with T than the threshold itself (the n·kT/q·ln(J/J_spec) term, J below J_spec): lvt αP 2.08 at 10 nA, 1.87 at 100 nA. At high density the falling mobility raises the overdrive needed for the same current and pulls αP down: 1.48 at 1 µA, 0.62 at 10 µA. The gm method, a strong-inversion extrapolation at |Vds| = 50 mV, gives 1.40. So αP of a low-Vt device is not a property of the device alone: it is a property of the device at a current density.

**Which definition eq (4) sees.** The pair, built from the diode sweeps of one device (MP0 = β0 diode from VDD to Vo, MP1 = β0/r from Vo, wells at their sources, MP1 taken at |Vds| = |Vgs|): Vo is set so that it trips at VBB = -0.25 V at 30 °C, then held (the ladder holds it), and the trip VBB = Vo - Vsg1(r·J0(T)) is found at every temperature, J0(T) being the density at Vsg0 = VDD - Vo. To first order, with no square law, dVBB/dT = αP(r·J0) - αP(J0)·S(r·J0)/S(J0), where αP(J) is the constant-current slope in saturation at density J and S = d|Vsg|/d ln J (at 30 °C): only constant-current thresholds in saturation enter, at the pair's two densities. Eq (5) is its square-law form, S(r·J0)/S(J0) = √r and one αP (equal currents in eq (2) give Vsg1 - |Vtp| = √(β0/β1)·(Vsg0 - |Vtp|), so γ in eqs (4)-(5) must be read as √(β0/β1)); the last five columns read eq (5) with αP by each definition, and the paper's literal αP·(1 - γ), γ = r. Standard-Vt rows are in `pair.tsv` (verdict below).

| corner | r | Vo (V) | J0 (µA/sq) | pair dVBB/dT (mV/°C) | S ratio (√r) | first order | cc at J0 | cc 1 µA | cc 100 nA | gm | αP(1-r) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 0.525 | 1.189 | -0.623 (rms 0.14 mV) | 1.29 (1.41) | -0.624 | -0.596 | -0.614 | -0.775 | -0.581 | -1.439 |
| tt | 4 | 0.573 | 0.787 | -1.407 (rms 0.35 mV) | 1.66 (2.00) | -1.417 | -1.537 | -1.482 | -1.870 | -1.404 | -4.610 |
| ss | 2 | 0.513 | 0.640 | -0.591 (rms 0.73 mV) | 1.28 (1.41) | -0.598 | -0.655 | -0.615 | -0.775 | -0.604 | -1.583 |
| ss | 4 | 0.551 | 0.426 | -1.311 (rms 2.69 mV) | 1.61 (2.00) | -1.336 | -1.661 | -1.484 | -1.871 | -1.457 | -4.982 |
| ff | 2 | 0.536 | 1.895 | -0.611 (rms 0.34 mV) | 1.28 (1.41) | -0.611 | -0.542 | -0.614 | -0.774 | -0.570 | -1.309 |
| ff | 4 | 0.595 | 1.257 | -1.392 (rms 0.79 mV) | 1.65 (2.00) | -1.393 | -1.425 | -1.481 | -1.869 | -1.376 | -4.274 |
| sf | 2 | 0.507 | 0.391 | -0.528 (rms 1.64 mV) | 1.24 (1.41) | -0.537 | -0.697 | -0.620 | -0.777 | -0.624 | -1.684 |
| sf | 4 | 0.538 | 0.262 | -1.156 (rms 4.82 mV) | 1.52 (2.00) | -1.179 | -1.748 | -1.496 | -1.875 | -1.507 | -5.245 |
| fs | 2 | 0.544 | 2.393 | -0.594 (rms 0.35 mV) | 1.27 (1.41) | -0.593 | -0.507 | -0.610 | -0.770 | -0.567 | -1.224 |
| fs | 4 | 0.610 | 1.590 | -1.352 (rms 0.94 mV) | 1.62 (2.00) | -1.350 | -1.350 | -1.472 | -1.860 | -1.370 | -4.050 |

The lvt pair runs at J0 = 0.26..2.39 µA per square with a TC of -1.41..-0.53 mV/°C (residual of its line 0.14..4.82 mV rms, largest at sf, where J0 is lowest). The first-order form meets the pair within 2.0 % (mean 0.8 %): the constant-current threshold in saturation is what the pair sees. The single-αP readings of eq (5) err by (mean / max): cc at J0 16 / 51 %, cc 1 µA 9 / 29 %, cc 100 nA 37 / 62 %, gm 8 / 30 %; the literal αP·(1 - r) 201 %. The square law overstates the S ratio (moderate inversion, S ratio below √r) and takes one αP where the pair has two, αP(J0) > αP(r·J0); one αP from a density a little above J0 absorbs both (closest: gm, 8 %).

**The definition the design uses: `cc_sat_1uA`**, the constant-current |Vtp| of the diode-connected device at 1 µA per square. The pair subtracts Vsg at a fixed current density in saturation, and the first-order check above contains no other threshold; 1 µA per square lies inside the lvt pair's J0 range, and with eq (5)'s √r it predicts the pair's TC within 9 % on average. The gm threshold gives a like number for the lvt only because its extrapolated threshold sits at the lvt's 1 µA point (1 mV apart at tt, 30 °C); it is a linear-region extrapolation that cannot follow density, which moves the lvt's αP from 2.08 to 0.62 mV/°C between 10 nA and 10 µA per square, and its line over temperature is more curved (0.67..0.96 mV rms against 0.08..0.11 for `cc_sat_1uA`, lvt). For the trim (γ a step), take the first-order form with the `vtp.tsv`/sweep curves, or eq (5) with √(β0/β1) and `cc_sat_1uA` for hand numbers.

**Standard-Vt pair at 1.2 V: no.** Between them the pair's two Vsg must span VDD - VBB = 1.2..1.7 V (VBB 0..-0.5 V), 0.60..0.850 V each for a matched pair. |Vtp| is highest at -30 °C at corner sf (standard) and sf (lvt), the slow-pfet corner:

| device | corner, T | cc \|Vtp\| (V) | gm \|Vtp\| (V) | cc, n-well 0.6 V up (V) | matched pair at 1 µA/sq: highest VBB, own wells / shared well (V) | J at Vsg 0.60 V / 0.850 V (A/sq) |
|---|---|---|---|---|---|---|
| pfet_01v8 | sf, -30 °C | 1.280 | 1.145 | 1.408 | -1.360 / -1.488 | 1.93e-12 / 2.81e-10 |
| pfet_01v8 | sf, 100 °C | 1.102 | 0.932 | 1.244 | -1.004 / -1.146 | 6.23e-10 / 4.47e-8 |
| pfet_01v8_lvt | sf, -30 °C | 0.872 | 0.796 | 0.993 | -0.544 / -0.665 | 1.00e-8 / 7.84e-7 |
| pfet_01v8_lvt | sf, 100 °C | 0.678 | 0.600 | 0.806 | -0.156 / -0.283 | 4.98e-7 / 3.01e-6 |

A matched standard-Vt pair carries 1 µA per square only for VBB ≤ -1.36 V at sf, -30 °C, below the whole range, so at every target it runs in weak inversion (1.9e-10..1.5e-9 A per square in the pair check, 1.9e-12 A per square at Vsg 0.60 V at sf, -30 °C). There eq (2) does not hold: VBB ≈ 2Vo - VDD - n·kT/q·ln r, and the TC comes from kT/q, not from |Vtp|. The pair check gives it -0.32..-0.14 mV/°C for r = 2..4 (eq (5) with cc 1 µA would say -1.38..-0.57), short of the brief's tc_range (-1.2..-0.4 mV/°C); reaching -1.2 mV/°C would take β0/β1 ≈ 223.

The lvt pair, and the limits the detector must keep. At sf, -30 °C a matched lvt pair reaches 1 µA per square only for VBB ≤ -0.54 V (wells at the sources); at VBB = 0 each device carries 1.0e-8 A per square, weak inversion again, so the cold-end targets should sit well below 0 V (the sf rows above, J0 lowest, already show the largest curvature). Sharing MP0's n-well at VDD costs MP1 121 mV there (n-well 0.6 V up): put MP1 in its own n-well tied to Vo. MP1 is saturated while Vsd1 = Vo ≥ Vsg1 - |Vtp|, i.e. VBB ≥ -|Vtp|: the lowest lvt gm |Vtp| at 100 °C is 0.550 V (ff), so MP1 stays saturated down to VBB = -0.55 V; MP0 is diode-connected and always saturated. So the pair is pfet_01v8_lvt.

Files: `devices/vtp.tsv` (device corner temp method vtp_V), `devices/alpha.tsv`, `devices/pair.tsv`.

## NTD level detector

From 18 ngspice runs in 33 s (short form: -30..100 °C in 10 °C steps with 27 °C, VBB in 5 mV steps; `detector/<deck>/deck.spice`). Square law, equal currents, both n-wells on their sources: VBB = (1 + γ)·Vo − γ·VDD + (γ − 1)·|Vtp| with γ = sqrt(β0/β1), so with Vo held at the tap dVBB/dT = αP·(1 − γ).

### Architecture

- **Pair**: sky130_fd_pr__pfet_01v8_lvt (lvt) unit strings, each 5 devices of W/L = 0.5/16 µm in series (model bin W 0.42–0.55 µm, L 8–20.2 µm; L_eff 80 µm). MP1 = 5 strings in their own n-well tied to Vo (no body effect); MP0 = 5 strings always on, MP0′ = 15 strings in binary groups 1/2/4/8, so code c gives N0 = 5 + c and γ = sqrt(N0/5) from 1.000 to 2.000. All MP0 slices sit in MP0's n-well at VDD, each behind its own switch (sky130_fd_pr__pfet_01v8 W/L = 0.5/0.6 µm, standard Vt, bin W 0.42–0.55, L 0.5–1 µm) between VDD and the string's source; the base slices' switches are tied on, so every slice carries the same switch and the ratio stays the count ratio. MP0′ switch gate = the trim bit's complement (0 V on, VDD off).
- **Why a standard-Vt switch**: with Vo held at 0.5 V, fs 100 °C: slice on 25.0 nA, off with the standard-Vt switch 0.008 nA, off with an lvt switch 17.57 nA; ff 100 °C: slice on 22.9 nA, off with the standard-Vt switch 0.007 nA, off with an lvt switch 7.78 nA; tt 100 °C: slice on 15.0 nA, off with the standard-Vt switch 0.006 nA, off with an lvt switch 0.99 nA; an lvt switch would leak a fair part of a slice's current into Vo when hot at the fast-PMOS corners and bend the TC.
- **Why lvt**: the pair stacks two |Vtp| in VDD − VBB, and only what is left over is overdrive (the square law needs some). VDD − VBB − 2|Vtp| at −30 °C, mid code, at the design level / at −0.1 V (square-law |Vtp| of the unit string): tt lvt +0.222 / -0.071 V, standard -0.426 / -0.718 V; ss lvt +0.112 / -0.171 V, standard -0.397 / -0.680 V; ff lvt +0.322 / +0.024 V, standard -0.443 / -0.741 V; sf lvt +0.040 / -0.239 V, standard -0.491 / -0.769 V; fs lvt +0.391 / +0.094 V, standard -0.346 / -0.643 V; a standard-Vt pair has none at any corner and would sit in weak inversion, where the TC collapses (its αP, 1.541 mV/°C at tt, is not what stops it). The slow-PMOS corner is short even with lvt at shallow levels: that is where the TC falls below the square law.
- **Binary weights of identical slices**: code c switches in exactly c slices, so N0 = 5 + c is monotonic by construction (no weighting error); a thermometer decoder would buy nothing.
- **Level trim** (arrangement C, see Line): Vrout = k(code)·VDD − Voff. k is a tap of a 135-segment res_xhigh_po string across VDD chosen with the TC code; Voff = Ic·(R_Thevenin + j·r) from a current Ic = Vref/Rref drawn through an offset string hung from that tap; j is the level trim (the paper's fuse), set once per die at 27 °C.

### αP and the square law

| corner | αP lvt (mV/°C) | αP standard-Vt (mV/°C) | \|Vtp\| lvt at 27 °C (V) |
|---|---|---|---|
| tt | 1.647 | 1.541 | 0.565 |
| ss | 1.651 | 1.368 | 0.622 |
| ff | 1.642 | 1.685 | 0.515 |
| sf | 1.715 | 1.499 | 0.657 |
| fs | 1.605 | 1.561 | 0.482 |

|Vtp| is the square-law threshold of a diode-connected unit string (tangent of sqrt(Id) at its steepest, to zero), αP minus its least-squares slope over −30..100 °C; `vt.tsv`. The string's 5 devices share one n-well, so the lower ones carry body effect and the string's threshold sits above a single device's; it is the threshold the pair's strings see.

### TC per code (simulation / square law), VBB -0.4 V at 27 °C, VDD 1.2 V

| code | N0 | γ | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 0 | 5 | 1.000 | -0.039 / 0.000 | -0.005 / 0.000 | -0.141 / 0.000 | 0.001 / 0.000 | -0.241 / 0.000 |
| 1 | 6 | 1.095 | -0.197 / -0.157 | -0.156 / -0.158 | -0.298 / -0.157 | -0.149 / -0.164 | -0.389 / -0.153 |
| 2 | 7 | 1.183 | -0.339 / -0.302 | -0.292 / -0.303 | -0.439 / -0.301 | -0.282 / -0.314 | -0.523 / -0.294 |
| 3 | 8 | 1.265 | -0.469 / -0.436 | -0.416 / -0.437 | -0.568 / -0.435 | -0.404 / -0.454 | -0.645 / -0.425 |
| 4 | 9 | 1.342 | -0.589 / -0.563 | -0.529 / -0.564 | -0.688 / -0.561 | -0.515 / -0.586 | -0.758 / -0.548 |
| 5 | 10 | 1.414 | -0.700 / -0.682 | -0.635 / -0.684 | -0.799 / -0.680 | -0.617 / -0.710 | -0.863 / -0.665 |
| 6 | 11 | 1.483 | -0.804 / -0.796 | -0.733 / -0.798 | -0.903 / -0.793 | -0.713 / -0.829 | -0.962 / -0.775 |
| 7 | 12 | 1.549 | -0.902 / -0.905 | -0.825 / -0.907 | -1.001 / -0.902 | -0.803 / -0.942 | -1.055 / -0.881 |
| 8 | 13 | 1.612 | -0.995 / -1.009 | -0.913 / -1.011 | -1.094 / -1.005 | -0.887 / -1.050 | -1.144 / -0.983 |
| 9 | 14 | 1.673 | -1.084 / -1.109 | -0.995 / -1.112 | -1.183 / -1.105 | -0.967 / -1.155 | -1.228 / -1.080 |
| 10 | 15 | 1.732 | -1.168 / -1.206 | -1.074 / -1.209 | -1.267 / -1.202 | -1.043 / -1.255 | -1.308 / -1.175 |
| 11 | 16 | 1.789 | -1.249 / -1.299 | -1.149 / -1.303 | -1.348 / -1.295 | -1.115 / -1.353 | -1.385 / -1.266 |
| 12 | 17 | 1.844 | -1.326 / -1.390 | -1.221 / -1.394 | -1.426 / -1.385 | -1.184 / -1.447 | -1.459 / -1.354 |
| 13 | 18 | 1.897 | -1.401 / -1.478 | -1.290 / -1.482 | -1.501 / -1.473 | -1.250 / -1.539 | -1.530 / -1.440 |
| 14 | 19 | 1.949 | -1.472 / -1.564 | -1.357 / -1.568 | -1.573 / -1.558 | -1.314 / -1.628 | -1.599 / -1.523 |
| 15 | 20 | 2.000 | -1.542 / -1.647 | -1.421 / -1.651 | -1.643 / -1.642 | -1.375 / -1.715 | -1.666 / -1.605 |

mV/°C, simulation (least-squares slope of the trip VBB over −30..100 °C) / square law αP(1 − γ); `tc.tsv`. ![TC per code](hand_analysis/detector/tc_codes.svg)

Where they part: tt: sim/square law 0.94..1.25, 0.91..1.01 once code 0's TC is taken off (codes ≥ 1), MP0 overdrive at −30 °C down to 0.019 V, MP1 saturation margin |Vtp| + VBB at 100 °C down to -0.070 V; ss: sim/square law 0.86..0.99, 0.86..0.96 once code 0's TC is taken off (codes ≥ 1), MP0 overdrive at −30 °C down to -0.014 V, MP1 saturation margin |Vtp| + VBB at 100 °C down to -0.003 V; ff: sim/square law 1.00..1.90, 0.92..1.00 once code 0's TC is taken off (codes ≥ 1), MP0 overdrive at −30 °C down to 0.047 V, MP1 saturation margin |Vtp| + VBB at 100 °C down to -0.132 V; sf: sim/square law 0.80..0.91, 0.80..0.92 once code 0's TC is taken off (codes ≥ 1), MP0 overdrive at −30 °C down to -0.039 V, MP1 saturation margin |Vtp| + VBB at 100 °C down to 0.028 V; fs: sim/square law 1.04..2.54, 0.89..0.97 once code 0's TC is taken off (codes ≥ 1), MP0 overdrive at −30 °C down to 0.065 V, MP1 saturation margin |Vtp| + VBB at 100 °C down to -0.166 V; a small overdrive (moderate inversion, cold, slow PMOS) pulls the simulated TC below the square law's; a negative saturation margin (MP1 in triode, hot, fast PMOS, deep VBB) steepens it. Code 0 (γ = 1) is the pair's own offset from the square law: identical devices, the law says 0.

MP1 in MP0's n-well (on VDD) instead of its own: TC at codes 0 / 8 / 15 (`body.tsv`):
tt 0.099 / -0.762 / -1.255 (own well -0.039 / -0.995 / -1.542);
ss 0.106 / -0.671 / -1.105 (own well -0.005 / -0.913 / -1.421);
ff 0.072 / -0.822 / -1.340 (own well -0.141 / -1.094 / -1.643);
sf 0.116 / -0.601 / -0.996 (own well 0.001 / -0.887 / -1.375);
fs 0.024 / -0.856 / -1.364 (own well -0.241 / -1.144 / -1.666);
the body effect adds its own positive TC and takes overdrive, so MP1 gets its own n-well.

**Coverage** (−0.4..−1.2 mV/°C, margin 0.05 mV/°C at both ends, every corner): the shallowest code reaches -0.241 mV/°C at its worst corner (fs, code 0), 0.159 past −0.4; the steepest reaches -1.375 at its worst corner (sf, code 15), 0.175 past −1.2. The part stops with an error if either end falls short.

### Programmed line and tracking error

**Programmed line**: VBB_prog(T) = VBB_trim + TC_nom(code)·(T − 27 °C), where VBB_trim is the level a one-temperature trim sets per die at 27 °C (the offset tap nearest the target, the paper's fuse after test) and TC_nom(code) is the code's tt least-squares slope over −30..100 °C at that level (`tc.tsv`, `tc_levels.tsv`); vbb_track is the largest deviation of VBB(T) from it over −30..100 °C.

| code | TC_nom (mV/°C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 0 | -0.039 | 3.0 | 2.4 | 14.9 | 2.6 | 23.7 |
| 1 | -0.197 | 3.1 | 2.8 | 15.0 | 3.3 | 23.3 |
| 2 | -0.339 | 3.2 | 3.2 | 15.1 | 4.1 | 22.9 |
| 3 | -0.469 | 3.2 | 3.7 | 15.2 | 5.0 | 22.6 |
| 4 | -0.589 | 3.4 | 4.1 | 15.3 | 6.0 | 22.3 |
| 5 | -0.700 | 3.5 | 4.7 | 15.5 | 7.0 | 22.1 |
| 6 | -0.804 | 3.6 | 5.2 | 15.6 | 7.9 | 21.8 |
| 7 | -0.902 | 3.7 | 5.7 | 15.7 | 9.0 | 21.6 |
| 8 | -0.995 | 3.9 | 6.3 | 15.8 | 10.0 | 21.4 |
| 9 | -1.084 | 4.1 | 6.9 | 16.0 | 11.0 | 21.3 |
| 10 | -1.168 | 4.2 | 7.5 | 16.1 | 12.1 | 21.1 |
| 11 | -1.249 | 4.4 | 8.1 | 16.3 | 13.2 | 21.0 |
| 12 | -1.326 | 4.6 | 8.7 | 16.5 | 14.2 | 20.9 |
| 13 | -1.401 | 4.8 | 9.3 | 16.6 | 15.3 | 20.8 |
| 14 | -1.472 | 4.9 | 10.0 | 16.8 | 16.4 | 20.7 |
| 15 | -1.542 | 5.1 | 10.6 | 17.0 | 17.4 | 20.6 |

Tracking error in mV (ideal trim; the ladder adds up to half a step, 2.5 mV). Worst 23.7 mV (code 0 at fs), 26.2 mV with the half step. ![trip VBB at tt](hand_analysis/detector/trip_tt.svg)

Mismatch (the kit's tt_mm, 20 copies of code 8, seed 7): TC -0.995 ± 0.002 mV/°C (σ; tt without mismatch -0.995), Vo at the level σ 0.32 mV (the trim takes it out), tracking error up to 4.3 mV against 3.9 mV without mismatch: mismatch moves the level far more than the slope, which is what the one-temperature trim is for.

Envelope over the level trim (VDD 1.2 V; `tc_levels.tsv`):

| level at 27 °C (V) | coverage | worst tracking (mV) | worst line, C (mV) |
|---|---|---|---|
| -0.1 | **no**: trim codes miss the steep end at sf: the steepest code (15) gives -0.964 mV/°C, needed <= -1.250 (-1.2 less the 0.05 margin) | 39.5 (sf code 15) | 36.1 (sf code 14) |
| -0.2 | **no**: trim codes miss the steep end at sf: the steepest code (15) gives -1.121 mV/°C, needed <= -1.250 (-1.2 less the 0.05 margin) | 32.3 (sf code 15) | 33.8 (sf code 14) |
| -0.3 | ok (-0.076 .. -1.259) | 23.5 (sf code 15) | 28.5 (sf code 14) |
| -0.4 | ok (-0.241 .. -1.375) | 23.7 (fs code 0) | 21.2 (sf code 14) |
| -0.5 | **no**: trim codes miss the shallow end at fs: the shallowest code (0) gives -0.484 mV/°C, needed >= -0.350 (-0.4 plus the 0.05 margin) | 32.7 (fs code 0) | 31.3 (fs code 12) |

### Level trim: ladder

res_xhigh_po 0.35 µm: 7365 Ω/µm at 27 °C from the kit's model (one 20 µm segment, heads included), R(100 °C)/R(27 °C) = 1.000, R(−30 °C)/R(27 °C) = 1.000; res_high_po 0.35 µm: 1043 Ω/µm. The string's ratios do not care which; xhigh is 7.1x denser, so it is the one. ngspice applies no temperature coefficient to res_xhigh_po (its body is a voltage-dependent expression, the model card's negative tc1 is dropped), so the string's current is flat here and will rise when hot on silicon.

- Slope string: 135 segments of 0.059 Mohm (8.0 µm) across VDD, 8.00 Mohm, 150 nA at 27 °C. Segment count from the slope resolution: half a step × 0.2 V × the largest tap-to-level gain dVBB/dVrout (2.69) ≤ 2 mV of line. Taps per code in `slope.tsv` (k from 0.496 to 0.615).
- Offset: Voff needed 0.045..0.298 V over every corner, code and level −0.1..−0.5 V; Ic = 18.1 nA puts 80 % of the smallest across the largest tap Thevenin resistance; offset string 143 segments of 102.5 kohm (13.9 µm), 14.66 Mohm: one step moves VBB by at most 5.0 mV (gain × Ic × r), so a one-temperature trim lands within ±2.5 mV.
- The same taps also absorb the comparator's offset (σ 6.03 mV below) and the pair's (σ 0.32 mV of Vo at the level): 10 more offset segments at each end cover ±3σ of both. Total 24.70 Mohm in 298 segments; area 3909 µm² in res_xhigh_po (segments side by side at poly.9 spacing, heads and implant margin from `kit/sky130a.rs`; 3603 µm² without the offset's extra taps), 19066 µm² if it were res_high_po.

Taps at tt for the target levels, code 8 (all codes in `ladder.tsv`):

| level (V) | Vrout at 1.2 V (V) | Voff (V) | offset tap j | VBB error of the tap (mV) |
|---|---|---|---|---|
| -0.1 | 0.6086 | 0.0936 | 31 | 1.90 |
| -0.15 | 0.5875 | 0.1147 | 43 | -0.84 |
| -0.2 | 0.5664 | 0.1358 | 54 | 0.64 |
| -0.25 | 0.5455 | 0.1568 | 65 | 1.98 |
| -0.3 | 0.5245 | 0.1777 | 77 | -1.22 |
| -0.35 | 0.5036 | 0.1986 | 88 | -0.10 |
| -0.4 | 0.4828 | 0.2195 | 99 | 0.88 |
| -0.45 | 0.4620 | 0.2402 | 110 | 1.59 |
| -0.5 | 0.4416 | 0.2606 | 121 | 1.66 |

### Comparator (proposed) and idle budget

PMOS-input pair (lvt 4/4 µm) on a ×2 mirrored tail from a 50 nA bias, NMOS mirror load (4 µm), NMOS common-source second stage on a ×1 PMOS load, inverter; OSC_ON high while Vo > Vrout. Simulated at every corner, −30/27/100 °C, VDD 1.2 and 1.1 V, at the lowest and highest Vrout of the codes (`cmp.tsv`): delay at ±10 mV overdrive 0.57..2.15 µs. Offset under the kit's mismatch models (tt_mm, 20 copies, seed 11, Vrout 0.483 V): mean 0.01 mV, σ 6.03 mV, largest 9.86 mV; referred to VBB × the tap gain (2.69), and trimmed out at 27 °C with the level.

Common modes per corner (V): ff 0.401..0.543, fs 0.403..0.559, sf 0.400..0.482, ss 0.400..0.495, tt 0.400..0.519.

Idle (`budget.tsv`), tt 27 °C / fs 100 °C (where the sum is largest): pair 0.147 / 0.395 µA (the largest code, 15 / 15); slope string 0.150 / 0.150 µA; offset current 0.018 µA; comparator 0.200 / 0.314 µA; offset reference allotted 0.150 µA (not designed here). Detector total 0.665 / 1.027 µA of the generator's < 2 µA (paper: 0.83 µA for its whole generator, comparison only).

## Line

VBB(VDD 1.3 V) − VBB(VDD 1.1 V) at −30/27/100 °C, every code, VBB -0.4 V at 27 °C (`line.tsv`, `rails.tsv`):

| arrangement | worst line (mV) | tt | ss | ff | sf | fs | worst tracking (mV) | coverage |
|---|---|---|---|---|---|---|---|---|
| A: pair and ratio ladder on VDD | 121.0 | 105.5 | 116.3 | 89.9 | 121.0 | 78.4 | 23.7 | ok |
| C: pair on VDD, Vrout = k(code)·VDD − Voff | 21.2 | 7.1 | 12.1 | 15.4 | 21.2 | 20.4 | 23.7 | ok |
| B: pair and ladder on a 1 V rail | needs rail line regulation ≤ 0.208 V/V (|dVBB/dVrail| up to 0.72) | 0.66 V/V | 0.72 V/V | 0.57 V/V | 0.72 V/V | 0.49 V/V | 39.7 | **no**: trim codes miss the shallow end at fs: the shallowest code (0) gives -0.385 mV/°C, needed >= -0.350 (-0.4 plus the 0.05 margin) |
| B: pair and ladder on a 1.1 V rail | needs rail line regulation ≤ 0.231 V/V (|dVBB/dVrail| up to 0.65) | 0.59 V/V | 0.63 V/V | 0.50 V/V | 0.65 V/V | 0.44 V/V | 28.5 | ok |

The trip's supply sensitivity follows from the square law: with Vrout = k·VDD, dVBB/dVDD = (1 + γ)k − γ = (VBB − (γ − 1)|Vtp|)/VDD, negative for every level below 0 V — the ratio tap (A) cannot cancel it. A rail (B) cancels it only as well as it is regulated, and it takes headroom from the two stacked |Vtp|: tracking then grows to 1 V rail 39.7 mV (sf code 15; 42.2 mV with the half step), 1.1 V rail 28.5 mV (fs code 0; 31.0 mV with the half step) against 23.7 mV on VDD. **Chosen: C.** The pair keeps all of VDD; the tap's VDD slope k(code) = dVo/dVDD of the code (tt, 27 °C, quantised to the slope string) cancels the supply term, and the offset Voff, a reference quantity, sets the level. Worst line 21.2 mV (code 14 at sf, -30 °C) with Voff ideal; the reference must hold Voff within (30 mV − that)/gain 2.69 = 3.3 mV over VDD 1.1..1.3 V, i.e. Vref's line regulation better than 5.5 %/V. Its TC spread over corners adds gain × Voff × TC to VBB's slope: the 3.8 mV left of vbb_track's 30 mV over the 73 °C from 27 °C allow 89 ppm/°C at Voff 0.219 V (tt, code 8, the design level). Start-up: the reference must start before OSC_ON is trusted; a start-up that holds OSC_ON low until Vref is up keeps the pump off (VBB stays at 0 V, the safe side). The paper's −25.5 mV/V is a comparison only: C's worst is 106.0 mV/V.

![line](hand_analysis/detector/line.svg)

Comparisons only, never pass marks: the paper's -0.85 mV/°C is inside the codes' span at every corner; its static current 0.83 µA; its line -25.5 mV/V.


## Well load

The pumped node is the isolated p-well of the 16x16 array: the deep n-well's inside less every n-well shape the array draws (the n-well ring over the deep n-well's edge, and each row's n-well, which runs out to the ring and so cuts the p-well into one strip a row). It is measured on the generated layout (`array::layout::layout`, flattened); its junction to the deep n-well (on VDD) is the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` with that area and perimeter. The nfets' source/drain junctions in it are the bit cell's, with the AD/AS/PD/PS its schematic writes, simulated in hold (WL low, BL = BLB = VDD, Q = 1) with the body on its own source. The tile's well adds 2 columns (the replica column and one dummy column; an assumption until the periphery is drawn: the brief puts the replica cells in this well, decoders, sense amplifiers and write drivers sit outside it); the pump's transfer nfets sit in it too, their junctions counted with the pump.

| well | p-well area (um²) | perimeter (um) | strips | cells | nfets on VBB | their S/D area (um²) | S/D perimeter (um) |
|---|---|---|---|---|---|---|---|
| array 16x16 | 3158 | 2280 | 16 | 256 | 1024 | 288 | 3108 |
| tile (+2 columns of 188 um² and 131 um each) | 3535 | 2541 | 16 | 288 | 1152 | 324 | 3496 |

C(V) = C_pw2dn(area, perimeter, V) + N_cells · C_cell(V) and I(V) = I_pw2dn + N_cells · I_cell(V), each term from the `well_<corner>` runs (C from the 1 MHz AC current, I from the operating point with gmin = 1e-18 S; I is the current into the well, which the pump must take out). `well.tsv` has every term at every corner and temperature.

| corner | T (°C) | C array 0 V (pF) | C array -0.4 V (pF) | C tile -0.4 V (pF) | pw2dn share | I array -0.4 V (nA) | I tile -0.4 V (nA) | pw2dn share |
|---|---|---|---|---|---|---|---|---|
| tt | -30 | 2.32 | 2.10 | 2.35 | 64 % | 0.00000800 | 0.00000900 | 0 % |
| tt | 27 | 2.38 | 2.14 | 2.40 | 65 % | 0.00140 | 0.00157 | 3 % |
| tt | 100 | 2.42 | 2.17 | 2.43 | 65 % | 2.47 | 2.78 | 14 % |
| ss | -30 | 2.71 | 2.45 | 2.74 | 66 % | 0.00000800 | 0.00000900 | 0 % |
| ss | 27 | 2.78 | 2.51 | 2.81 | 67 % | 0.00139 | 0.00157 | 3 % |
| ss | 100 | 2.82 | 2.53 | 2.84 | 67 % | 2.47 | 2.78 | 14 % |
| ff | -30 | 1.94 | 1.74 | 1.95 | 61 % | 0.00000800 | 0.00000900 | 0 % |
| ff | 27 | 1.98 | 1.78 | 1.99 | 62 % | 0.00140 | 0.00157 | 3 % |
| ff | 100 | 2.01 | 1.79 | 2.01 | 62 % | 2.47 | 2.78 | 14 % |
| sf | -30 | 1.78 | 1.59 | 1.78 | 59 % | 0.00000800 | 0.00000900 | 0 % |
| sf | 27 | 1.82 | 1.63 | 1.82 | 60 % | 0.00139 | 0.00157 | 3 % |
| sf | 100 | 1.84 | 1.64 | 1.84 | 60 % | 2.47 | 2.78 | 14 % |
| fs | -30 | 2.88 | 2.60 | 2.91 | 67 % | 0.00000800 | 0.00000900 | 0 % |
| fs | 27 | 2.95 | 2.67 | 2.99 | 68 % | 0.00139 | 0.00157 | 3 % |
| fs | 100 | 2.99 | 2.69 | 3.02 | 68 % | 2.47 | 2.78 | 14 % |

The tile's well is 1.78..3.35 pF over 0..-0.4 V and leaks at most 2.78 nA at -0.4 V and 100 °C. Its own capacitance is small against what the array's activity couples into it, which sizes a decap:

- a bit line falling 1.2 V to 0 puts 0.196 fC into the well through each cell's pass-gate drain junction; a word line rising, 0.524 fC per cell (`kick`, tt 27 °C, VBB -0.4 V);
- a full-row write: Q = cols · (rows · Q_bl + Q_wl) = 58.5 fC, which moves the bare tile well by Q / C_tile,min = 32.8 mV;
- the decap keeps that to 10.0 mV: C_d ≥ Q / 10.0 mV - C_tile,min, drawn as one cap_mim_m3_1 plate of 45.0 x 45.0 um, 4.08 pF by the kit's model (C = ca (w + dw)(l + dw), ca = 2.00 fF/um² and dw = 0.150 um fitted to the two plates of `kick`). It fits over the array if the tile leaves met3/met4 free there (the array draws up to met2); else a MOS capacitor, about 4x denser.

## Pump and loop

Topology: a cross-coupled negative charge pump, two branches on complementary clocks. Each branch: a cap_mim_m3_1 flying capacitor (met3 plate on the clock, capm plate on the pump node), a pfet_01v8_lvt ground switch (n-well on VDD, so the pump node's rise above ground never forward-biases it; 0.840 x 0.700 um at k = 1, long against its leakage into the well when stopped) and an nfet_01v8_lvt transfer switch (0.420 x 0.150 um) in the VBB p-well; each switch's gate is the other branch's node, so it sees a full VDD of drive. Clocks: a NOR latch makes CLK and CLKB that are never high together (both high, the node just pre-charged turns its neighbour's transfer switch on and hands its charge back to the well); its logic is standard-Vt, against leakage when stopped. Oscillator: a gated ring of 5 lvt stages (NAND with OSC_ON, then inverters, L = 3.60 um for a slow ring from few stages). Two stages share it: a keeper (unit Cf 3.00 x 1.00 um) that runs whenever OSC_ON is high, and a boost (unit Cf 3.00 x 3.00 um = 19.8 fF) whose clock is held until OSC_ON has stayed high for 32 ring cycles (a 5-bit counter): the boost pumps down from 0 V, the keeper alone regulates.

Each unit stage is simulated at every corner and temperature with the well held at fixed levels, clocked at 10 MHz from an ideal source through its own clock logic: Q(VBB), the charge it takes out of the well per cycle, and Q_dd, the charge it draws from VDD (`stage_<corner>`, `pump.tsv`). A stage scaled by k has k times the unit's Q (Cf's length and the last drivers' and switches' widths times k).

Why not a diode pump: with the boost's capacitors and clocks, pfet lvt diodes lose a threshold at each end (the ideal reach is 2|Vtp| - VDD). Simulated beside the cross stage, at VBB = -0.4 V it moves only 1.37 % (ff -30 °C) to 43.3 % (fs 100 °C) of the cross stage's charge per cycle; at the boost's size alone it pumps the well to -0.4 V in 7.30 us at best and never in 4 of 15 cases (ss -30 °C, ss 27 °C, sf -30 °C, sf 27 °C; slowest otherwise 184 us).

Sizing, in order:

1. Decap, above: C = C_tile(V) + 4.08 pF.
2. Keeper, from the ripple (below): ripple = h + k_k·(Q_k/C)·(f·td + 1/2), linear in its scale k_k; solved for 14.0 mV p-p at the worst case with the assumed loop (td 0.500 us, h 2.00 mV; the unit's (Q/C)(f·td + 1/2) is at most 10.1 mV), never below its unit: k_k = 1.20, Cf 3.00 x 1.20 um = 8.50 fF per branch.
3. Boost, from the pump-down. The charge model, one half-cycle a step: x' = x + (Q(x)/2 - I(x)/2f) / C(x) from x = -VBB = 0, Q = k_k·Q_k + (after 32 cycles) k_b·Q_b, Q and I interpolated between the measured levels, f the ring's frequency at that corner and temperature (`ring_<corner>`). k_b is solved so that the slowest case takes 12.0 us (0.6 of the 20.0 us row), Cf's length rounded up on a 50 nm step: k_b = 1.78, Cf 3.00 x 5.35 um = 34.6 fF per branch.

MiM area: 39.3 um² of flying capacitors (four plates) and 2025 um² of decap.

| corner | T (°C) | f ring (MHz) | keeper Q(-0.4 V) (fC) | boost Q(0) (fC) | boost Q(-0.4 V) (fC) | Q/Q_dd keeper, boost | pump-down (us) | ripple (mV p-p) | td for 20 mV (us) | open-loop reach (V) | boost cap open: pump-down (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 11.0 | 7.59 | 41.4 | 35.9 | 0.174, 0.401 | 7.48 | 9.07 | 1.34 | -0.909 | 16.8 |
| tt | 27 | 10.3 | 9.50 | 48.6 | 42.7 | 0.208, 0.442 | 7.11 | 10.3 | 1.15 | -0.884 | 12.3 |
| tt | 100 | 9.71 | 11.1 | 57.3 | 49.6 | 0.211, 0.446 | 6.79 | 11.1 | 1.04 | -0.841 | 10.3 |
| ss | -30 | 8.36 | 5.69 | 34.7 | 29.2 | 0.136, 0.352 | 11.9 | 5.90 | 2.52 | -0.950 | 45.7 |
| ss | 27 | 8.11 | 7.88 | 42.3 | 36.5 | 0.173, 0.394 | 10.4 | 7.21 | 1.88 | -0.897 | 23.3 |
| ss | 100 | 7.91 | 10.1 | 51.0 | 44.7 | 0.205, 0.433 | 9.37 | 8.53 | 1.49 | -0.883 | 16.1 |
| ff | -30 | 13.6 | 9.38 | 47.9 | 42.3 | 0.212, 0.449 | 5.20 | 13.3 | 0.816 | -0.933 | 8.79 |
| ff | 27 | 12.4 | 11.0 | 55.1 | 48.6 | 0.229, 0.469 | 5.18 | 14.2 | 0.759 | -0.884 | 7.79 |
| ff | 100 | 11.5 | 11.2 | 64.0 | 52.2 | 0.193, 0.429 | 5.19 | 13.5 | 0.810 | -0.843 | 7.29 |
| sf | -30 | 8.34 | 4.34 | 30.4 | 24.9 | 0.111, 0.327 | 12.0 | 5.46 | 2.86 | -0.967 | 53.3 |
| sf | 27 | 8.41 | 6.49 | 38.0 | 32.3 | 0.148, 0.367 | 9.89 | 7.18 | 1.89 | -0.940 | 23.4 |
| sf | 100 | 8.50 | 8.99 | 46.8 | 40.8 | 0.183, 0.405 | 8.38 | 9.22 | 1.33 | -0.903 | 13.2 |
| fs | -30 | 12.5 | 9.34 | 48.7 | 44.7 | 0.198, 0.444 | 6.08 | 11.0 | 1.04 | -0.889 | 12.6 |
| fs | 27 | 11.3 | 9.24 | 55.1 | 46.3 | 0.189, 0.441 | 6.42 | 10.1 | 1.17 | -0.874 | 10.9 |
| fs | 100 | 10.3 | 8.97 | 58.6 | 45.7 | 0.160, 0.393 | 7.07 | 9.14 | 1.33 | -0.783 | 10.8 |

Q are the scaled stages' (k times the unit's); Q/Q_dd the charge efficiency at -0.4 V (the clock logic's own charge included). Beyond the start the boost unit's charge falls linearly with depth, as a switched capacitor's should: Q = 2·C_eff·(V_r - x) fitted over 0.2..0.7 V gives C_eff = 9.54 fF (its Cf 19.8 fF) and V_r = 1.61 V at tt 27 °C (`pump.tsv`: fit_*).

![pump-down](hand_analysis/supply_pump/pumpdown.svg)

Check at transistor level (`pumpdown_<corner>_<T>`): the ring clocking the keeper and, from 32 ring cycles on (a step standing for the counter), the boost, into the tile's well made linear (the pw2dn junction's and the cells' mean capacitance over 0..-0.4 V, the first to the deep n-well on VDD, and the leakage at -0.4 V; the kit's pw2dn model stalls a transient) and the decap plate; from the stopped state at VBB = 0, OSC_ON rising at t = 5.00 ns.

| case | charge model (us) | ngspice (us) | highest VBB (mV) | VDD charge to -0.4 V (pC) |
|---|---|---|---|---|
| tt 27 °C | 7.11 | 7.22 | 0.0000387 | 20.6 |
| sf -30 °C | 12.0 | 12.0 | 0.0000344 | 23.3 |

Start-up from 0 V: the pump starts at every corner and temperature (the smallest unit charge per cycle at VBB = 0 is 4.87 fC, sf -30 °C), and the transistor runs start from the stopped state. While |VBB| is below the transfer nfet's threshold the node it serves stops that much short of the well, and for the clocks' non-overlap gap (about a nanosecond, both transfer switches off) a node that has just dropped sits below the well: the transfer nfets' drain junctions see at most 0.866 V of forward bias (0.489..0.866 V at VBB = 0). Through those junctions rather than the channels leaves up to 45.0 % of a stage's charge per cycle at VBB = 0 (fs 100 °C), at most 13.1 % from -0.2 to -0.5 V (`pump.tsv`: fwd_bias, junction_share). SPICE has no vertical npn into the deep n-well: on silicon most of that start-up share would come from VDD rather than from the well, a slower start at fast-nfet hot corners than the model's. The pump nodes rise at most 0.882 V, below the ground switches' n-well at VDD. Powering up, the VDD ramp couples the deep n-well into the well: VBB rises by about VDD · C_pw2dn(0) / C(0) = 353 mV at most before the pump starts, a forward bias of the cells' grounded sources until the pump pulls the well back: a case for the start-up bench (a VDD ramp).

Pump-down prediction: **12.0 us**, worst at sf -30 °C (f = 8.34 MHz); 7.11 us at tt 27 °C.

Ripple, the regulated loop: the comparator stops the pump td after VBB passes its low level and starts it td after VBB leaks back past its high level (hysteresis h). Bottom = V_lo - td·(fQ - I)/C - Q/2C, top = V_hi + td·I/C, so **ripple p-p = h + (Q/C)·(f·td + 1/2)**, Q the keeper's at the set level (taken at -0.4 V, where Q is largest; the leakage cancels); checked against a brute-force loop simulation in the unit tests. With td = 0.500 us and h = 2.00 mV assumed (the detector part owns both): worst **14.2 mV p-p** at ff 27 °C (step Q/2C 0.908 mV, slope fQ/C 22.5 mV/us while pumping). The largest td for 20.0 mV there is 0.759 us. One pump of keeper and boost together would ripple 67.9 mV p-p (ff 27 °C): the reason for the split.

The boost must stay out of regulation: OSC_ON's pulse there lasts td + (h + td·I/C)/(fQ/C - I/C) + 1/2f, at most 0.632 us (ff -30 °C) against the counter's 32 cycles = 2.36 us; the keeper carries the worst load (18.8 nA, the tile's junctions and the stopped pump's leakage, at ff 100 °C) at a duty of 0.147.

![ripple](hand_analysis/supply_pump/ripple.svg)

Lowest VBB. Open loop (OSC_ON stuck high, the boost running) the pump settles where f·Q(x) = I(x): -0.783 V (fs 100 °C) .. -0.967 V (sf -30 °C), Q interpolated between the measured levels, which reach -1 V. Nothing in the pump limits VBB near -0.5 V: the loop does, holding VBB within h/2 + td·(fQ - I)/C + Q/2C below its set level: at most 13.1 mV (worst case, assumed td and h). So the deepest set level that keeps VBB above -0.500 V is -0.487 V; a stuck OSC_ON would take the well to the open-loop level, and a clamp that caps VBB without the loop is not in this design.

Planted fault "a pump capacitor opened" (one of the boost's two Cf removed, simulated beside the good stage): pump-down 12.3 us at tt 27 °C, 7.29 us at its fastest; beyond the 20.0 us row in 4 of 15 cases.

Idle share, regulating at -0.4 V (the keeper runs a fraction duty = I_load / (f·Q_k) of the time):

| corner | T (°C) | well junctions (uA) | pump refill (uA) | pump stopped (uA) | ring gated off (uA) | ring at duty (uA) | duty | sum (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0.00278 | 0.0241 | 0.0233 | 0.000129 | 0.0785 | 0.0475 | 0.129 |
| ss | 100 | 0.00278 | 0.0149 | 0.00517 | 0.0000207 | 0.0487 | 0.0381 | 0.0716 |
| ff | 100 | 0.00278 | 0.0973 | 0.104 | 0.000963 | 0.302 | 0.147 | 0.507 |
| sf | 100 | 0.00278 | 0.0212 | 0.00436 | 0.0000332 | 0.0700 | 0.0509 | 0.0984 |
| fs | 100 | 0.00278 | 0.0436 | 0.0962 | 0.00257 | 0.140 | 0.0754 | 0.285 |
| tt | 27 | 0.00000157 | 0.000247 | 0.000379 | 0.00000162 | 0.000861 | 0.000526 | 0.00149 |

The pump's and the well's share of the 2 uA idle row is at most 0.507 uA (ff 100 °C); `budget.tsv` has every line. Not counted: the boost's counter (not drawn yet; standard-Vt flops, stopped with OSC_ON low).


## The array under bias

The brief's cell (and four options for its pull-ups) simulated in plain ngspice decks under `bias/`: hold leakage split by device at 100 °C, the write time under reverse bias, the cell margins of each option (the bit cell's own margins bench), and a read cycle at tt built from its parts (short form).

### Which device leaks: the brief's cell in hold at 100 °C

One DC operating point per corner (`bias/leak_<corner>/deck.spice`, `gmin` 1e-18): the cell holds Q = 1, WL = 0, BL = BLB = VDD, and a 0 V ammeter on every transistor terminal that meets a rail splits what the supplies deliver (VDD, the pull-ups' n-well, BL, BLB) by the device that carries it. pA per cell (`bias/leak.tsv`); `other` is the total less the parts; the p-well column is what the cell returns into VBB (the pump's load), not part of the total.

| corner | VBB (V) | total | pull-up off (MPU1) | pull-down off (MPD0, via MPU0) | pass gates (from BL, BLB) | n-well junctions | other | pull-up share | p-well |
|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt | 0 | 51983 | 51943 | 25.2 | 14.4 | 0.174 | 0.0103 | 99.9 % | 4.60 |
| tt | -0.4 | 51952 | 51942 | 5.54 | 3.59 | 0.174 | -0.0401 | 100.0 % | 8.33 |
| tt | -0.5 | 51950 | 51942 | 4.49 | 3.02 | 0.174 | 0.00761 | 100.0 % | 8.33 |
| ss | 0 | 4012 | 3993 | 12.5 | 6.55 | 0.174 | 0.00460 | 99.5 % | 4.59 |
| ss | -0.4 | 4000 | 3993 | 3.83 | 2.56 | 0.174 | 0.00375 | 99.8 % | 8.33 |
| ss | -0.5 | 3999 | 3993 | 3.38 | 2.36 | 0.174 | -0.00186 | 99.9 % | 8.33 |
| ff | 0 | 335937 | 335844 | 54.3 | 37.6 | 0.176 | 0.735 | 100.0 % | 4.65 |
| ff | -0.4 | 335838 | 335822 | 9.67 | 6.82 | 0.176 | -0.669 | 100.0 % | 8.33 |
| ff | -0.5 | 335829 | 335817 | 7.20 | 5.13 | 0.176 | -0.196 | 100.0 % | 8.33 |
| sf | 0 | 1145 | 1019 | 70.0 | 56.1 | 0.174 | -0.00500 | 89.0 % | 4.59 |
| sf | -0.4 | 1041 | 1019 | 11.9 | 9.49 | 0.174 | 0.000800 | 97.9 % | 8.33 |
| sf | -0.5 | 1035 | 1019 | 8.66 | 6.89 | 0.174 | -0.00371 | 98.5 % | 8.33 |
| fs | 0 | 564479 | 564464 | 10.4 | 4.65 | 0.177 | -0.448 | 100.0 % | 4.72 |
| fs | -0.4 | 564404 | 564398 | 3.57 | 2.31 | 0.177 | 0.432 | 100.0 % | 8.33 |
| fs | -0.5 | 564387 | 564382 | 3.22 | 2.19 | 0.177 | -0.217 | 100.0 % | 8.33 |

At VBB = 0 the off pull-up MPU1 (pfet_01v8_lvt, L 0.35 um, in the n-well at VDD) carries 89.0 to 100.0 % of the cell's hold current over the 5 corners. The p-well bias reaches only the nfets: from VBB = 0 to -0.4 V their part (off pull-down and pass gates) falls 2.57 to 5.89 times (the pass gates alone 2.02 to 5.91 times), while the pull-up's current moves by a factor 0.9999 to 1.0000. hold_leak (total at VBB -0.4 V over VBB 0): 0.999 at tt, 1.000 at the worst corner (fs). Even a bias that removed every nfet's leakage would leave the ratio at 0.890 to 1.000: with this cell the stretch row hold_leak (<= 0.5 ratio) cannot be met by p-well bias at any corner; it needs the pull-up's leakage cut (below). What the pump sinks from the p-well rises with the bias: 4.60 pA per cell at VBB 0, 8.33 pA at -0.4 V, 8.33 pA at -0.5 V (tt; junctions into the pumped well).

![hold leakage by device against corner](hand_analysis/bias/leak_by_device.svg)

### Options against the pull-up's leakage

Each option changes only the two pull-ups of the schematic cell. Leakage at 100 °C as above (pA per cell; ratio = VBB -0.4 V over VBB 0; the worst corner is the one of the largest ratio); margins (mV) are the least over the points the bit cell's margins bench ran on each option's netlist (`bias/margins/<option>/`: sf at -30 and 100 °C, VBB 0, and fs at -30 and 100 °C, VBB -0.5 V: where the long form finds every option's least read SNM and write margin), with the point; write time at fs, -30 °C, VBB -0.5 V from the write transients below (`bias/options.tsv`).

| option | tt: VBB 0 | VBB -0.4 | ratio | worst corner | VBB 0 | VBB -0.4 | ratio | ratio, worst of tt ss ff (the row's corners) | read SNM | hold SNM | write margin | write time fs -30 °C, -0.5 V (ps) |
|---|--:|--:|--:|---|--:|--:|--:|--:|--:|--:|--:|--:|
| brief's cell: pfet_01v8_lvt pull-ups, L 0.35 um | 51983 | 51952 | 0.999 | fs | 564479 | 564404 | 1.000 | 1.000 (ff) | 257.3 (sf_100C_vbb0) | 417.6 (fs_100C_vbb-0.5) | 222.5 (fs_-30C_vbb-0.5) | 186 |
| standard-Vt pull-ups (pfet_01v8), L 0.35 um | 41.9 | 11.5 | 0.274 | fs | 26.9 | 17.8 | 0.663 | 0.389 (ss) | 183.2 (sf_-30C_vbb0) | 344.1 (sf_-30C_vbb0) | 347.5 (fs_100C_vbb-0.5) | 135 |
| longer lvt pull-ups, L 0.5 um | 2821 | 2790 | 0.989 | fs | 73623 | 73613 | 1.000 | 0.998 (ff) | 241.1 (sf_100C_vbb0) | 452.5 (sf_100C_vbb0) | 262.5 (fs_-30C_vbb-0.5) | 180 |
| longer lvt pull-ups, L 0.8 um | 586 | 555 | 0.948 | fs | 16258 | 16249 | 0.999 | 0.987 (ff) | 226.0 (sf_100C_vbb0) | 440.9 (sf_100C_vbb0) | 303.5 (fs_-30C_vbb-0.5) | 189 |
| n-well bias: lvt pull-ups' body at VDD + 0.3 V | 16254 | 16223 | 0.998 | fs | 327133 | 327099 | 1.000 | 0.999 (ff) | 251.9 (sf_100C_vbb0) | 425.2 (fs_100C_vbb-0.5) | 224.5 (fs_-30C_vbb-0.5) | 181 |

The least worst-corner ratio: standard-Vt pull-ups (pfet_01v8), L 0.35 um, 0.663 at fs (0.274 at tt). There, of 17.8 pA per cell at VBB -0.4 V, the pull-up still carries 11.0, the n-well junctions 0.957, the off pull-down 3.51 (its channel 0.343, its body into the p-well 2.18), the pass gates 2.33; at VBB 0 the pull-up carried 41.0 % of 26.9 pA.


N-well bias (option nw03): the pull-ups' body at 1.5 V. What it needs: a rail 0.3 V above VDD (a positive charge pump or a separate supply), loaded by the n-well's junction current (0.451 pA per cell at tt, 0.453 pA at fs from the pfets' body junctions in this deck; the deep n-well's own junctions come on top); and a pin of its own for the array's n-wells, which run out to the n-well ring over the deep n-well that isolates the p-well, all tied to VDD today: ring and deep n-well move with it, the p-well to deep n-well junction then at up to 2.0 V reverse (VBB -0.5 V). At +0.3 V it cuts the pull-up's leakage 3.20 times at tt, and the cell stays pull-up dominated.

### Cold write under reverse bias

One cell holding Q = 1, BL already driven to 0 and BLB to VDD (ideal sources behind the array bench's 100 ohm switch, 20 fF each), then WL rises in 50 ps (`bias/write_<corner>/deck.spice`). Write time: WL at 50 % to Q = QB, ps; beside each cell a twin whose WL is the array bench's 1.5 ns pulse, written or not at the end (`bias/write.tsv`). The brief's cell:

| corner | T (°C) | VBB 0 | VBB -0.4 | VBB -0.5 | slower at -0.4 | slower at -0.5 | written in the 1.5 ns pulse (0 / -0.4 / -0.5) |
|---|--:|--:|--:|--:|--:|--:|---|
| tt | -30 | 114 | 128 | 131 | 1.12x | 1.15x | yes / yes / yes |
| tt | 27 | 132 | 148 | 153 | 1.12x | 1.15x | yes / yes / yes |
| ss | -30 | 139 | 156 | 161 | 1.13x | 1.16x | yes / yes / yes |
| fs | -30 | 152 | 179 | 186 | 1.17x | 1.22x | yes / yes / yes |

The slowest write of the brief's cell in the table: 186 ps at fs -30 °C (1.40x tt 27 °C at VBB 0, 132 ps), 12 % of the 1.5 ns word-line pulse. Every write, at every VBB, completes within the array bench's pulse.

![write time against VBB](hand_analysis/bias/write_vs_vbb.svg)

For the DC picture: the least write margin (the margins bench's DC write trip) of the brief's cell over the points run is 222.5 mV at fs_-30C_vbb-0.5.

### Read cycle at tt, 27 °C

Assumed periphery (all L 0.35 um; `bias/read_a`, `bias/read_b`): the word line driven by an inverter (pfet_01v8_lvt W 4 um, nfet_01v8_lvt W 2 um) from an ideal 50 ps edge, loaded by the row's 16 cells and 14.2 fF of wire (0.2 fF/um over the drawn cell's width); bit lines 20 fF each, precharged by two pfet_01v8_lvt W 1 um and an equaliser; a latch sense amplifier (nfet W 1, pfet W 0.84, footer W 2 um, pfet isolation W 1 um, each output buffered into 5 fF) on the bit lines; ideal self-timing: SAE fires and the word line is turned off when the differential reaches the amplifier's offset plus margin (50 or 100 mV), precharge starts when the amplifier has resolved and the word line is at 10 % of VDD. Deck A measures the parts with fixed timing (the sense time with ideal inputs at the target differential); deck B runs the read at A's timings and measures the precharge (from its enable until both bit lines are back, and stay, within 10 mV of VDD). Cycle = WL rise + bit line + max(sense, WL fall) + precharge; address decoding before the driver is not included. ps:

| VBB (V) | SAE at (mV) | WL rise | bit line | sense | WL fall | precharge | cycle | differential at SAE (mV) | BL above VDD at WL on (mV) | BL swing (mV) | read right |
|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|---|
| 0 | 50 | 108 | 109 | 270 | 202 | 216 | 703 | 54.1 | 76.2 | 61.3 | yes |
| 0 | 100 | 108 | 162 | 232 | 202 | 358 | 859 | 107.2 | 76.2 | 145.5 | yes |
| -0.4 | 50 | 104 | 126 | 270 | 196 | 204 | 703 | 53.9 | 76.2 | 55.6 | yes |
| -0.4 | 100 | 104 | 184 | 232 | 196 | 344 | 863 | 107.1 | 76.2 | 134.9 | yes |
| -0.5 | 50 | 103 | 129 | 270 | 194 | 201 | 704 | 53.9 | 76.2 | 54.5 | yes |
| -0.5 | 100 | 103 | 189 | 232 | 194 | 340 | 864 | 106.7 | 76.2 | 132.0 | yes |

As the precharge gates turn off, the charge of their channels lifts both bit lines 76 mV above VDD before the word line rises (common to both lines; the read is differential); the latch's isolation gates kick them again as SAE rises, which the differential at SAE includes. Precharge time counts until both lines are back within 10 mV of VDD, from above or below.

![bit-line differential while reading](hand_analysis/bias/read_dv.svg)

Read cycle estimate at tt, 27 °C, SAE at 100 mV: 0.86 ns at worst (VBB -0.5 V), against the stretch row read_cycle <= 5 ns. In deck B every column read its cell right and no cell flipped.

Predictions: hold_leak 1.000 (ratio; the brief's cell, worst corner fs); read_cycle 0.86 ns (tt).


## Idle budget

Every item at the worst corner, fs 100 °C (all items at every point: `budget/budget_all.tsv`):

| part | item | current (uA) | note |
|---|---|--:|---|
| detector | detector comparator | 0.3137 | bias 50 nA, tail x2, second stage x1, inverter; simulated, the larger state and common mode |
| detector | detector ladder: offset current Ic | 0.0181 | Vref/Rref of the same resistor, constant by design |
| detector | detector ladder: slope string | 0.1500 | res_xhigh_po, 8.00 Mohm at 27 °C (the fet corners share the resistor model) |
| detector | detector offset reference (Vref + V-to-I) | 0.1500 | allotment, not simulated: the reference block to be designed |
| detector | detector pair | 0.3949 | MP0+MP0'+MP1 at the trip, the largest over the codes (code 15); VBB -0.4 V at 27 °C, VDD 1.2 V |
| supply_pump | osc_gated_off | 0.0026 | gated ring (5 lvt stages, L 3.60 um), OSC_ON low |
| supply_pump | osc_refill_duty | 0.1396 | ring running (1.85 uA) x duty 0.0754 |
| supply_pump | pump_refill | 0.0436 | VDD charge to pump the load out: I_load 6.96 nA (incl. the stopped pump's 4.18 nA) / keeper Q/Q_dd 0.160 |
| supply_pump | pump_stopped | 0.0962 | keeper (k 1.20) and boost (k 1.78) stopped, clock logic included, from VDD at VBB -0.4 V |
| supply_pump | well_junction_leak | 0.0028 | tile well at VBB -0.4 V: pw2dn 379 pA + 288 cells x 8.33 pA, from VDD into the well (the array's current; the load the pump carries) |
| **sum** | | **1.3114** | against idle < 2 uA; the paper's static current 0.83 uA (a comparison) |

| corner | temp (°C) | sum (uA) |
|---|--:|--:|
| fs | 100 | 1.3114 |
| tt | 27 | 0.6666 |
