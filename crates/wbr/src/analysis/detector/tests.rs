//! Unit tests of the detector part's fits, on synthetic curves and on data shaped like its
//! committed result (16 codes x 5 corners, `tc.tsv`).

use super::fit::{self, CodeTc};
use super::{COVER_MARGIN, TC_SHALLOW, TC_STEEP};

const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

fn grid(a: f64, b: f64, h: f64) -> Vec<f64> {
    let n = ((b - a) / h).round() as usize;
    (0..=n).map(|i| a + h * i as f64).collect()
}

/// TCs shaped like the part's result: per corner, the square law aP·(1 - sqrt(N0/5)) with
/// N0 = 5 + code, aP a little different per corner.
fn shaped(alpha: [f64; 5]) -> Vec<CodeTc> {
    let mut v = vec![];
    for (corner, a) in CORNERS.iter().zip(alpha) {
        for code in 0..16 {
            let g = ((5 + code) as f64 / 5.0).sqrt();
            v.push(CodeTc {
                corner: corner.to_string(),
                code,
                tc: a * (1.0 - g),
            });
        }
    }
    v
}

#[test]
fn coverage_of_the_result_shape_passes_and_names_its_ends() {
    let tcs = shaped([1.50, 1.40, 1.55, 1.30, 1.60]);
    let c = fit::coverage(&tcs, TC_STEEP, TC_SHALLOW, COVER_MARGIN).expect("covered");
    // code 0 is gamma = 1: TC 0 at every corner, the shallow end
    assert_eq!(c.shallow.code, 0);
    assert!((c.shallow.tc - 0.0).abs() < 1e-12);
    // the steep end is the corner with the smallest aP, at the last code
    assert_eq!((c.steep.corner.as_str(), c.steep.code), ("sf", 15));
    let expect = 1.30 * (1.0 - (20.0f64 / 5.0).sqrt());
    assert!((c.steep.tc - expect).abs() < 1e-12);
    assert!((c.steep_margin - (TC_STEEP - expect)).abs() < 1e-12);
    assert!((c.shallow_margin - (0.0 - TC_SHALLOW)).abs() < 1e-12);
    // the worst end is the one with the smaller margin
    let (w, m) = c.worst();
    assert_eq!(m, c.shallow_margin.min(c.steep_margin));
    assert!(w == &c.shallow || w == &c.steep);
}

#[test]
fn coverage_fails_when_one_corner_cannot_reach_the_steep_end() {
    let mut tcs = shaped([1.50, 1.40, 1.55, 1.30, 1.60]);
    // sf loses its steep codes (MP0' stuck off above code 9)
    for t in tcs.iter_mut().filter(|t| t.corner == "sf" && t.code > 9) {
        t.tc = 1.30 * (1.0 - (14.0f64 / 5.0).sqrt());
    }
    let e = fit::coverage(&tcs, TC_STEEP, TC_SHALLOW, COVER_MARGIN).unwrap_err();
    assert!(e.contains("steep") && e.contains("sf"), "{e}");
}

#[test]
fn coverage_fails_when_the_shallow_end_is_missed_or_only_just_reached() {
    // MP0' welded on: every code gets 8 more slices, code 0 is already steep
    let mut tcs = vec![];
    for corner in CORNERS {
        for code in 0..16 {
            let g = ((13 + code) as f64 / 5.0).sqrt();
            tcs.push(CodeTc {
                corner: corner.into(),
                code,
                tc: 1.5 * (1.0 - g),
            });
        }
    }
    let e = fit::coverage(&tcs, TC_STEEP, TC_SHALLOW, COVER_MARGIN).unwrap_err();
    assert!(e.contains("shallow"), "{e}");
    // reached, but inside the margin
    let mut tcs = shaped([1.50, 1.40, 1.55, 1.30, 1.60]);
    for t in tcs.iter_mut().filter(|t| t.corner == "fs" && t.code == 0) {
        t.tc = TC_SHALLOW + COVER_MARGIN / 2.0;
    }
    for t in tcs.iter_mut().filter(|t| t.corner == "fs" && t.code > 0) {
        t.tc = t.tc.min(TC_SHALLOW - 0.01);
    }
    assert!(fit::coverage(&tcs, TC_STEEP, TC_SHALLOW, COVER_MARGIN).is_err());
    assert!(fit::coverage(&tcs, TC_STEEP, TC_SHALLOW, 0.0).is_ok());
}

#[test]
fn coverage_of_nothing_is_an_error() {
    assert!(fit::coverage(&[], TC_STEEP, TC_SHALLOW, COVER_MARGIN).is_err());
}

#[test]
fn trip_inverts_the_square_law_pair() {
    // Vo(VBB) of the square law with gamma = 1.5, |Vtp| = 0.45, VDD = 1.2
    let (g, vt, vdd) = (1.5, 0.45, 1.2);
    let vbb = grid(-0.9, 0.2, 0.005);
    let vo: Vec<f64> = vbb.iter().map(|v| (v + g * vdd - (g - 1.0) * vt) / (1.0 + g)).collect();
    for target in [-0.5, -0.4, -0.123, 0.0] {
        let tap = (target + g * vdd - (g - 1.0) * vt) / (1.0 + g);
        let got = fit::trip(&vbb, &vo, tap).unwrap();
        assert!((got - target).abs() < 1e-9, "{got} vs {target}");
    }
    // the sweep's order does not matter
    let (rv, ro): (Vec<f64>, Vec<f64>) = (vbb.iter().rev().copied().collect(), vo.iter().rev().copied().collect());
    assert!((fit::trip(&rv, &ro, vo[40]).unwrap() - vbb[40]).abs() < 1e-12);
    // outside the sweep
    assert!(fit::trip(&vbb, &vo, 2.0).is_none());
}

#[test]
fn interp_is_linear_between_samples_either_way() {
    let x = [0.0, 1.0, 2.0];
    let y = [0.0, 10.0, 30.0];
    assert_eq!(fit::interp(&x, &y, 1.5), Some(20.0));
    let xr = [2.0, 1.0, 0.0];
    let yr = [30.0, 10.0, 0.0];
    assert_eq!(fit::interp(&xr, &yr, 0.5), Some(5.0));
    assert_eq!(fit::interp(&x, &y, 3.0), None);
}

#[test]
fn line_recovers_slope_and_intercept() {
    let t = grid(-30.0, 100.0, 10.0);
    let v: Vec<f64> = t.iter().map(|t| -0.4 - 0.85e-3 * (t - 27.0)).collect();
    let (s, b) = fit::line(&t, &v).unwrap();
    assert!((s + 0.85e-3).abs() < 1e-12);
    assert!((b - (-0.4 + 0.85e-3 * 27.0)).abs() < 1e-12);
    assert!(fit::line(&[1.0, 1.0], &[0.0, 1.0]).is_none());
}

#[test]
fn vt_sqrt_finds_the_square_law_threshold() {
    // Id = K (Vsg - Vt)^2 above Vt, a weak-inversion tail below it
    let (k, vt) = (2e-6, 0.47);
    let vsg = grid(0.0, 1.2, 0.005);
    let id: Vec<f64> = vsg.iter().map(|v| if *v > vt { k * (v - vt).powi(2) } else { 1e-12 * ((v - vt) / 0.04).exp() }).collect();
    let got = fit::vt_sqrt(&vsg, &id).unwrap();
    assert!((got - vt).abs() < 1e-6, "{got}");
    // mobility degradation (the slope of sqrt(Id) falls at high overdrive) leaves the
    // threshold within a few mV, taken where the slope is steepest
    let id2: Vec<f64> = vsg.iter().map(|v| if *v > vt { k * (v - vt).powi(2) / (1.0 + 0.3 * (v - vt)) } else { 0.0 }).collect();
    let got2 = fit::vt_sqrt(&vsg, &id2).unwrap();
    assert!((got2 - vt).abs() < 0.01, "{got2}");
    // a leakage step at the bottom of the sweep (a jump from 0 to 1 pA) does not set the slope
    let mut id3 = id.clone();
    id3[1] = 1e-12;
    id3[0] = -1e-12;
    assert!((fit::vt_sqrt(&vsg, &id3).unwrap() - vt).abs() < 1e-6);
}

#[test]
fn tracking_error_is_the_largest_deviation_from_the_line() {
    let t = grid(-30.0, 100.0, 10.0);
    // a line of -1.0 mV/°C through (27, -0.4) plus a bow of 5 mV at the ends
    let v: Vec<f64> = t.iter().map(|t| -0.4 - 1.0e-3 * (t - 27.0) + 5e-3 * ((t - 35.0) / 65.0).powi(2)).collect();
    let e = fit::track_err(&t, &v, 27.0, -0.4, -1.0e-3);
    let bow = |t: f64| 5e-3 * ((t - 35.0) / 65.0).powi(2);
    let expect = t.iter().map(|t| (bow(*t)).abs()).fold(0.0, f64::max);
    assert!((e - expect).abs() < 1e-12);
    // the wrong slope adds dTC x (T - 27 °C) to the bow
    let e2 = fit::track_err(&t, &v, 27.0, -0.4, -0.9e-3);
    let expect2 = t.iter().map(|t| (-0.1e-3 * (t - 27.0) + bow(*t)).abs()).fold(0.0, f64::max);
    assert!((e2 - expect2).abs() < 1e-12);
    assert!(e2 > e);
}

#[test]
fn nearest_ratio_rounds_to_the_string() {
    assert_eq!(fit::nearest_ratio(0.5749, 100), (57, 0.57));
    assert_eq!(fit::nearest_ratio(0.5751, 100), (58, 0.58));
    assert_eq!(fit::nearest_ratio(1.7, 10), (10, 1.0));
}

#[test]
fn design_gamma_is_the_root_of_the_count_ratio() {
    let d = super::design(&crate::kit::lookup("sky130A").unwrap().models);
    assert_eq!(d.codes(), 16);
    assert_eq!(d.gamma(0), 1.0);
    assert_eq!(d.n0(15), 20);
    assert!((d.gamma(15) - 2.0).abs() < 1e-12);
    assert!((d.gamma(4) - (9.0f64 / 5.0).sqrt()).abs() < 1e-12);
}

#[test]
fn nearest_inside_is_the_finest_step_at_each_end() {
    let t = |corner: &str, code: usize, tc: f64| fit::CodeTc { corner: corner.into(), code, tc };
    let tcs = [t("tt", 0, -0.1), t("tt", 1, -0.45), t("tt", 2, -1.15), t("tt", 3, -1.5), t("ss", 0, -0.3), t("ss", 1, -0.42), t("ss", 2, -1.0), t("ss", 3, -1.3)];
    let (near, d) = fit::nearest_inside(&tcs, -1.2, -0.4).unwrap();
    // ss reaches only -1.0 from inside the steep end: 0.2 mV/°C, the farthest of the four
    assert_eq!((near.corner.as_str(), near.code), ("ss", 2));
    assert!((d - 0.2).abs() < 1e-12);
    // a corner with no code inside the range gives none
    assert!(fit::nearest_inside(&[t("tt", 0, -0.1), t("tt", 1, -1.5)], -1.2, -0.4).is_none());
}

#[test]
fn mean_sd_is_the_sample_deviation() {
    let (m, sd) = fit::mean_sd(&[1.0, 2.0, 3.0, 4.0]);
    assert_eq!(m, 2.5);
    assert!((sd - (5.0f64 / 3.0).sqrt()).abs() < 1e-15);
    assert_eq!(fit::mean_sd(&[2.0]), (2.0, 0.0));
}
