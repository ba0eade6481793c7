//! Unit tests of the margin methods on synthetic transfer curves, where the answer is known.
//!
//! An inverter curve here is `lo + (hi - lo) (1 - tanh(g (s - vm))) / 2` sampled every 1 mV from 0
//! to 1.2 V (as the deck sweeps). At a high gain g it is a step at vm, and each lobe of the
//! butterfly is a rectangle whose largest square is known in closed form:
//! Q-high lobe [vm1, hi0] x [lo1, vm0], Q-low lobe [lo0, vm1] x [vm0, hi1] (curve A of half-cell
//! 0 with lo0, hi0, vm0; curve B of half-cell 1 with lo1, hi1, vm1).

use super::curve::{Butterfly, Lobes, Vtc};
use super::*;

fn inverter(lo: f64, hi: f64, vm: f64, g: f64, step: f64) -> Vtc {
    let n = (1.2 / step).round() as usize + 1;
    let s: Vec<f64> = (0..n).map(|i| i as f64 * step).collect();
    let o = s.iter().map(|&x| lo + (hi - lo) * 0.5 * (1.0 - (g * (x - vm)).tanh())).collect();
    Vtc::new(s, o).unwrap()
}

/// Half-cells (lo, hi, vm) at gain g.
fn butterfly(a: (f64, f64, f64), b: (f64, f64, f64), g: f64) -> Butterfly {
    Butterfly { a: inverter(a.0, a.1, a.2, g, 0.001), b: inverter(b.0, b.1, b.2, g, 0.001) }
}

/// (Q-high, Q-low) squares of the step limit.
fn rectangles(a: (f64, f64, f64), b: (f64, f64, f64)) -> (f64, f64) {
    ((a.1 - b.2).min(a.2 - b.0), (b.2 - a.0).min(b.1 - a.2))
}

fn mv(l: &Lobes) -> f64 {
    1e3 * l.snm()
}

/// A read-like asymmetric butterfly: half-cell 0 with a 150 mV read bump and a low trip point.
const A: (f64, f64, f64) = (0.15, 1.2, 0.5);
const B: (f64, f64, f64) = (0.05, 1.2, 0.65);

#[test]
fn both_methods_find_the_known_squares_of_step_curves() {
    for (a, b) in [((0.0, 1.2, 0.6), (0.0, 1.2, 0.6)), (A, B), (B, A), ((0.0, 1.2, 0.4), (0.2, 1.1, 0.7))] {
        let (q1, q0) = rectangles(a, b);
        let bf = butterfly(a, b, 2000.0);
        for (name, l) in [("Seevinck", seevinck::lobes(&bf)), ("square", square::lobes(&bf))] {
            println!("{a:?} {b:?}: {name} lobes {:.1} / {:.1} mV, expected {:.1} / {:.1}", 1e3 * l.q1, 1e3 * l.q0, 1e3 * q1, 1e3 * q0);
            // the step is rounded over a few mV at this gain
            assert!((l.q1 - q1).abs() < 0.004 && (l.q0 - q0).abs() < 0.004, "{name}: {l:?}, expected {q1} / {q0}");
        }
    }
}

#[test]
fn both_methods_agree_within_the_tolerance_on_smooth_curves() {
    for g in [6.0, 15.0, 40.0] {
        for (a, b) in [(A, B), (B, A), ((0.0, 1.2, 0.6), (0.0, 1.2, 0.6)), ((0.1, 1.2, 0.55), (0.1, 1.2, 0.55))] {
            let bf = butterfly(a, b, g);
            let (p, s) = (seevinck::lobes(&bf), square::lobes(&bf));
            println!("g {g}: Seevinck {:.3} / {:.3}, square {:.3} / {:.3} mV", 1e3 * p.q1, 1e3 * p.q0, 1e3 * s.q1, 1e3 * s.q0);
            assert!(agree(0, mv(&p), mv(&s)), "g {g} {a:?} {b:?}: {p:?} against {s:?}");
            assert!((p.q1 - s.q1).abs() * 1e3 < SNM_TOL_MV && (p.q0 - s.q0).abs() * 1e3 < SNM_TOL_MV);
        }
    }
}

/// Curve A as if it were not mirrored: drawn QB = f0(Q), like curve B.
fn unmirrored(a: &Vtc) -> Vtc {
    let mut input = a.output.clone();
    let mut output = a.input.clone();
    input.reverse();
    output.reverse();
    Vtc::new(input, output).expect("a smooth falling curve inverts")
}

#[test]
fn the_agreement_check_catches_2x_swapped_curves_and_the_wrong_extreme() {
    let bf = butterfly(A, B, 15.0);
    let second = mv(&square::lobes(&bf));
    let p = seevinck::lobes(&bf);
    let d = seevinck::difference(&bf);
    // the smallest diagonal of the smaller lobe instead of its largest
    let low = if p.q1 < p.q0 { 1.0 } else { -1.0 };
    let least_in_lobe = d.iter().map(|x| low * x.1).filter(|&v| v > 0.0).fold(f64::MAX, f64::min) / std::f64::consts::SQRT_2;
    let mutants = [
        ("reported 2x", 2.0 * mv(&p)),
        ("reported 0.5x", 0.5 * mv(&p)),
        ("reported sqrt2 x (diagonal for side)", std::f64::consts::SQRT_2 * mv(&p)),
        ("curve A not mirrored", mv(&seevinck::lobes(&Butterfly { a: unmirrored(&bf.a), b: bf.b.clone() }))),
        ("larger lobe reported (max for min)", 1e3 * p.q1.max(p.q0)),
        ("smallest diagonal of the lobe (min for max)", 1e3 * least_in_lobe),
    ];
    assert!(agree(0, mv(&p), second), "the true figures agree: {} against {second}", mv(&p));
    for (what, v) in mutants {
        assert!(!agree(0, v, second), "read SNM {what} ({v:.1} mV) slipped through against {second:.1} mV");
        println!("planted method fault 'read SNM {what}' ({v:.1} mV against the second method's {second:.1} mV): CAUGHT");
    }
    // and the same faults in the second method are caught against the primary
    let s = square::lobes(&bf);
    for (what, v) in [("2x", 2.0 * mv(&s)), ("max for min", 1e3 * s.q1.max(s.q0))] {
        assert!(!agree(0, mv(&p), v), "second method {what} slipped through");
    }
}

/// Half-cell 0 on BL = v: its high level falls with v (the pass gate fights the pull-up).
fn write_levels(g: f64) -> (Vec<(f64, Vtc)>, Vtc) {
    let levels = (0..=60).map(|k| k as f64 * 0.02).map(|v| (v, inverter(0.05, 0.3 + 0.75 * v, 0.55, g, 0.01))).collect();
    (levels, inverter(0.1, 1.2, 0.6, g, 0.001))
}

#[test]
fn write_second_method_finds_the_known_trip() {
    // step limit: the Q-high lobe [0.6, 0.3 + 0.75 v] x [0.1, 0.55] closes at 0.3 + 0.75 v = 0.6
    let (levels, b) = write_levels(2000.0);
    let t = write::trip_second(&levels, &b).unwrap();
    println!("write trip of the step curves: {:.1} mV, expected 400", 1e3 * t);
    assert!((t - 0.4).abs() < 0.005, "{t}");
    // a write figure off by 2x either way, or read off the wrong end of the flip, is caught
    assert!(agree(2, 400.0, 1e3 * t));
    for (what, v) in [("2x", 800.0), ("0.5x", 200.0), ("VDD - trip", 800.0)] {
        assert!(!agree(2, v, 1e3 * t), "write margin {what} slipped through");
    }
    // smooth curves: the trip moves but stays bracketed by the levels with and without the lobe
    let (levels, b) = write_levels(15.0);
    let t = write::trip_second(&levels, &b).unwrap();
    let has = |v: f64| write::q_high_signed(&Butterfly { a: inverter(0.05, 0.3 + 0.75 * v, 0.55, 15.0, 0.01), b: b.clone() }) > 0.0;
    assert!(has(t + 0.002) && !has(t - 0.002), "trip {t} is not where the lobe closes");
}

#[test]
fn write_primary_is_the_midpoint_of_the_flip() {
    let bl: Vec<f64> = (0..=1200).rev().map(|i| i as f64 * 0.001).collect();
    let q: Vec<f64> = bl.iter().map(|&v| if v > 0.3535 { 1.0 } else { 0.05 }).collect();
    let qb: Vec<f64> = q.iter().map(|&x| 1.2 - x).collect();
    assert!((write::trip_primary(&bl, &q, &qb).unwrap() - 0.3535).abs() < 1e-9);
    // never written: 0; not holding at the start: VDD
    assert_eq!(write::trip_primary(&bl, &vec![1.0; bl.len()], &vec![0.1; bl.len()]).unwrap(), 0.0);
    assert_eq!(write::trip_primary(&bl, &vec![0.1; bl.len()], &vec![1.0; bl.len()]).unwrap(), 1.2);
    assert!(write::trip_primary(&[0.0, 1.0], &[1.0, 1.0], &[0.0, 0.0]).is_err(), "BL must fall");
}

#[test]
fn limits_are_the_tables_rows() {
    let l = limits().unwrap();
    for (k, (id, _)) in FIGURES.iter().enumerate() {
        assert_eq!(l[k], crate::spec::table::Op::Ge(100.0), "{id}");
    }
}

#[test]
fn the_deck_copies_every_device_and_breaks_the_loop() {
    let net = ".subckt bitcell BL BLB WL VDD VSS VBB\n\
XMPU0 Q QB VDD VDD pf w=0.42 l=0.35\nXMPD0 Q QB VSS VBB nf w=0.84 l=0.35 ad=0.2\n\
XMPU1 QB Q VDD VDD pf w=0.42 l=0.35\nXMPD1 QB Q VSS VBB nf w=0.84 l=0.35\n\
XMPG0 BL WL Q VBB nf w=0.42 l=0.35\nXMPG1 BLB WL QB VBB nf w=0.42 l=0.35\n.ends\n";
    let c = cell::read(net, "bitcell").unwrap();
    let p = Point { pvt: crate::corners::find("sf", -30).unwrap(), vbb_label: "-0.5".into(), vbb: -0.5 };
    assert_eq!(p.label(), "sf_-30C_vbb-0.5");
    let d = deck::deck(&c, &p, std::path::Path::new("/lib.spice"), std::path::Path::new("/net.spice"));
    assert!(d.contains(".lib /lib.spice sf\n") && d.contains(".temp -30\n") && d.contains("Vbb vbb 0 -0.5\n"));
    // half-cell 0 appears in hold, read, write and levels; half-cell 1 in hold, read, write
    let devices: Vec<&str> = d.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(devices.iter().filter(|l| l.ends_with(" nf w=0.84 l=0.35 ad=0.2")).count(), 4);
    assert_eq!(devices.len(), 3 + 3 + 3 + 3 + 6 + 3);
    assert_eq!(d.lines().filter(|l| l.starts_with("XMPD1_")).count(), 3);
    assert!(d.contains("XMPD0_hold0 hold_q in vss vbb nf") && d.contains("XMPD1_hold1 hold_qb in vss vbb nf"));
    assert!(d.contains("XMPG0_hold0 pre wloff hold_q vbb") && d.contains("XMPG0_read0 pre wlon read_q vbb"));
    assert!(d.contains("XMPU0_w w_q w_qb vdd vdd pf") && d.contains("XMPG0_w blw wlon w_q vbb"));
    assert!(d.contains("XMPG0_x blx wlon x_q vbb") && d.contains(".nodeset v(w_q)=1.2 v(w_qb)=0"));
    assert!(d.contains("dc Vblw 1.2 0 -0.001"));
}
