use super::model::{self, Pump, Well};
use super::pump::{self, Kind};
use super::well;
use crate::blocks::array::{ArrayParams, layout};
use crate::blocks::bitcell::BitcellParams;
use crate::geom::Rect;
use crate::kit;
use crate::prim;

fn flat(v: f64) -> Vec<(f64, f64)> {
    vec![(0.0, v), (1.0, v)]
}

#[test]
fn pumpdown_by_half_cycles_is_the_exact_geometric_series_and_near_the_exponential() {
    // an ideal pump: each half-cycle a flying capacitor Cf holding Vr shares charge with the
    // well, Q_half = Cf (Vr - x); no leakage. Then x_n = Vr (1 - (1 - Cf/C)^n) exactly.
    let (cf, c, vr, f) = (20e-15, 6e-12, 1.1, 8e6);
    let p = Pump::single(vec![(0.0, 2.0 * cf * vr), (vr, 0.0)], f);
    let w = Well { c: flat(c), i: flat(0.0) };
    let tr = model::pumpdown(&p, &w, 0.4, 1.0);
    for (n, &(t, x)) in tr.iter().enumerate() {
        let exact = vr * (1.0 - (1.0 - cf / c).powi(n as i32));
        assert!((x - exact).abs() < 1e-12, "step {n}: {x} against {exact}");
        assert!((t - n as f64 / (2.0 * f)).abs() < 1e-15);
    }
    // the continuous limit: x = Vr (1 - exp(-t / tau)), tau = C / (2 f Cf); to 0.4 V
    let tau = c / (2.0 * f * cf);
    let t_exp = tau * (vr / (vr - 0.4)).ln();
    let t = model::crossing(&tr, 0.4).unwrap();
    assert!((t - t_exp).abs() / t_exp < 0.01, "{t} against {t_exp}");
    // a constant leakage lowers the reach to Vr - I / (2 f Cf) and is a stall when larger
    let i = 0.3 * 2.0 * f * cf;
    let wl = Well { c: flat(c), i: flat(i) };
    let r = model::reach(&p, &wl, 1.2);
    assert!((r - (vr - 0.3)).abs() < 1e-9, "{r}");
    let t_leak = model::crossing(&model::pumpdown(&p, &wl, 0.4, 1.0), 0.4).unwrap();
    let t_leak_exp = tau * ((vr - 0.3) / (vr - 0.3 - 0.4)).ln();
    assert!((t_leak - t_leak_exp).abs() / t_leak_exp < 0.01, "{t_leak} against {t_leak_exp}");
    let stall = Well { c: flat(c), i: flat(2.0 * f * cf * vr * 1.01) };
    assert_eq!(model::reach(&p, &stall, 1.2), 0.0);
    assert_eq!(model::crossing(&model::pumpdown(&p, &stall, 0.4, 1.0), 0.4), None);
    // a boost of 9x the keeper joining after n cycles: the keeper's geometric series for n
    // cycles, then a 10x pump's from there
    let n = 20;
    let pb = Pump { q: p.q.clone(), boost: p.q.iter().map(|&(x, q)| (x, 9.0 * q)).collect(), boost_after: n, f };
    let tr = model::pumpdown(&pb, &w, 0.4, 1.0);
    let x_n = vr * (1.0 - (1.0 - cf / c).powi(2 * n as i32));
    assert!((tr[2 * n].1 - x_n).abs() < 1e-12);
    let m = 5;
    let x_m = vr - (vr - x_n) * (1.0 - 10.0 * cf / c).powi(m);
    assert!((tr[2 * n + m as usize].1 - x_m).abs() < 1e-12);
}

#[test]
fn ripple_formula_bounds_a_brute_force_loop() {
    // step kQ/2C = 1 mV, f = 10 MHz, leakage 2 mV/us, several delays and hystereses
    let (c, f) = (5e-12, 10e6);
    let q = 2.0 * 1e-3 * c;
    let i = 2e-3 / 1e-6 * c;
    for (td, h) in [(0.0, 2e-3), (0.2e-6, 0.0), (0.5e-6, 2e-3), (1.0e-6, 5e-3)] {
        let formula = model::ripple(q, c, f, td, h);
        let brute = model::loop_ripple(q, c, f, i, td, h, 0.45);
        // the formula takes the last half-cycle step whole: the brute force lies within one step below it
        assert!(brute <= formula + 1e-4 && brute >= formula - q / 2.0 / c - 2e-4, "td {td} h {h}: brute {brute} formula {formula}");
    }
    // the overshoot grows with the delay at the pumping slope f Q / C
    let a = model::ripple(q, c, f, 0.0, 0.0);
    let b = model::ripple(q, c, f, 1e-6, 0.0);
    assert!(((b - a) - f * q / c * 1e-6).abs() < 1e-12);
}

#[test]
fn interpolation_extends_the_end_segments() {
    let t = vec![(0.0, 1.0), (1.0, 3.0), (2.0, 4.0)];
    assert_eq!(model::interp(&t, 0.5), 2.0);
    assert_eq!(model::interp(&t, 1.5), 3.5);
    assert_eq!(model::interp(&t, -1.0), -1.0);
    assert_eq!(model::interp(&t, 3.0), 5.0);
    let (a, b) = model::fit_line(&[(0.0, 1.0), (1.0, 3.0), (2.0, 5.0)]);
    assert!((a - 1.0).abs() < 1e-12 && (b - 2.0).abs() < 1e-12);
}

#[test]
fn uncovered_region_by_hand() {
    // a 10 x 10 um square less a 2 um stripe across it and a 1 x 1 um bite at a corner:
    // two pieces; area 100 - 20 - 1; perimeter 2 x (10 + 4) for the lower piece, 2 x (10 + 4) for
    // the upper, the bite moves no edge length at a corner
    let within = Rect::new(0, 0, 10_000, 10_000);
    let r = well::uncovered(within, &[Rect::new(-500, 4000, 10_500, 6000), Rect::new(9000, 9000, 12_000, 12_000)]);
    assert_eq!(r.pieces, 2);
    assert!((r.area - 79.0).abs() < 1e-9, "{}", r.area);
    assert!((r.perim - 56.0).abs() < 1e-9, "{}", r.perim);
    // nothing covered: the square itself
    let r = well::uncovered(within, &[]);
    assert_eq!((r.area, r.perim, r.pieces), (100.0, 40.0, 1));
}

#[test]
fn array_pwell_matches_a_hand_count_of_its_row_strips() {
    let k = &kit::sky130a::KIT;
    for (rows, cols) in [(1, 1), (2, 3), (16, 16)] {
        let p = ArrayParams::new(rows, cols).unwrap();
        let lay = layout::layout(k, &p, &p.cell);
        let f = &lay.frame;
        // the n-well hole is framed by the ring: the p-well is one strip a row, the hole's full
        // width, from the row below's n-well top (or the hole's bottom) to this row's n-well bottom
        let (x0, x1) = (f.ring[2].x1, f.ring[3].x0);
        let mut below = f.ring[0].y1;
        let (mut area, mut perim) = (0i64, 0i64);
        for w in &f.row_wells_left {
            let h = w.y0 - below;
            area += (x1 - x0) * h;
            perim += 2 * ((x1 - x0) + h);
            below = w.y1;
        }
        assert_eq!(below, f.ring[1].y0, "the top row's n-well meets the ring");
        let r = well::pwell(k, rows, cols).unwrap();
        assert_eq!(r.pieces, rows);
        assert!((r.area - area as f64 / 1e6).abs() < 1e-9, "{rows}x{cols}: {} against {}", r.area, area as f64 / 1e6);
        assert!((r.perim - perim as f64 / 1e3).abs() < 1e-9, "{rows}x{cols}: {} against {}", r.perim, perim as f64 / 1e3);
    }
}

#[test]
fn nfet_junctions_of_one_cell_by_hand() {
    // two pull-downs (drain at the strip's end, shared source) and two pass gates (both ends)
    let k = &kit::sky130a::KIT;
    let b = BitcellParams::default();
    let (e, m) = (prim::sd_end(k), prim::sd_mid(k));
    let area = 2 * (b.w_pd * e + b.w_pd * m / 2) + 2 * (2 * b.w_pg * e);
    let perim = 2 * (2 * (b.w_pd + e) + (b.w_pd + m)) + 2 * (4 * (b.w_pg + e));
    let (n, a, p) = well::nfet_junctions(k, 1, 1).unwrap();
    assert_eq!(n, 4);
    assert!((a - area as f64 / 1e6).abs() < 1e-12 && (p - perim as f64 / 1e3).abs() < 1e-12, "{a} {p}");
    let (n, a16, _) = well::nfet_junctions(k, 16, 16).unwrap();
    assert_eq!(n, 1024);
    assert!((a16 - 256.0 * a).abs() < 1e-9);
}

#[test]
fn decks_carry_the_drawn_well_and_the_three_stages() {
    let k = &kit::sky130a::KIT;
    let g = well::geometry(k, 2, 2).unwrap();
    assert_eq!(g.tile_cells, 2 * (2 + well::TILE_EXTRA_COLS));
    let d = well::deck(k, ".lib /lib.spice ss", "ss", &g, 1.2);
    assert!(d.contains(".lib /lib.spice ss\n") && d.contains(".option gmin=1e-18"));
    assert!(d.contains(&format!("{} area={:.6} perim={:.6}", k.models.diode_pw2dn, g.array.area, g.array.perim)));
    assert!(d.contains(".subckt bitcell ") && d.contains("foreach t -30 27 100"));
    let s = pump::stage_deck(k, ".lib /lib.spice tt", "tt", 1.2, false);
    for (name, _, _) in pump::STAGES {
        assert!(s.contains(&format!(".subckt {name} IN VBB PW VDD")), "{name}");
    }
    // the open stage lacks CLKB's capacitor and nothing else
    let open = pump::stage(k, "p", Kind::CapOpen, pump::CF_L_BOOST, 1.0).to_spice();
    let cross = pump::stage(k, "p", Kind::Cross, pump::CF_L_BOOST, 1.0).to_spice();
    assert_eq!(cross.lines().count(), open.lines().count() + 1);
    assert!(cross.contains("XCB B CLKB ") && !open.contains("XCB "));
    // scaling: Cf's length (rounded up on 50 nm) and the last drivers' and switches' widths
    assert_eq!(pump::cf_len(3000, 2.0), 6000);
    assert_eq!(pump::cf_len(1000, 1.234), 1250);
    assert_eq!(pump::scaled(420, 2.5), 1050);
    let big = pump::stage(k, "p", Kind::Cross, pump::CF_L_BOOST, 2.0).to_spice();
    assert!(big.contains("XCA A CLK sky130_fd_pr__cap_mim_m3_1 w=3 l=6\n"), "{big}");
    assert!(big.contains("XMNA A B VBB PW sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 "), "{big}");
    assert!(big.contains("XD4N CLK Q2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 "), "{big}");
    assert!(big.contains("XD3N Q2 P2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "), "{big}");
}

#[test]
fn the_ngspice_pump_down_must_agree_with_the_charge_model() {
    use super::{MODEL_TOL, model_agrees};
    let m = 10e-6;
    assert!(model_agrees("tt 27 °C", Some(m), Some(m)).is_ok());
    // just inside the tolerance either way, and just past it
    assert!(model_agrees("x", Some(m), Some(m * (1.0 + MODEL_TOL) * 0.999)).is_ok());
    assert!(model_agrees("x", Some(m), Some(m * (1.0 - MODEL_TOL) * 1.001)).is_ok());
    assert!(model_agrees("x", Some(m), Some(m * (1.0 + MODEL_TOL) * 1.001)).unwrap_err().contains("beyond 10"));
    assert!(model_agrees("x", Some(m), Some(m * (1.0 - MODEL_TOL) * 0.999)).is_err());
    // either one never reaching -0.4 V fails
    assert!(model_agrees("x", Some(m), None).unwrap_err().contains("never"));
    assert!(model_agrees("x", None, Some(m)).is_err());
}

#[test]
fn the_boost_must_stay_out_of_regulation() {
    use super::boost_stays_out;
    let window = 2.0e-6;
    assert!(boost_stays_out("ff -30 °C", 0.999 * window, window).is_ok());
    assert!(boost_stays_out("ff -30 °C", window, window).unwrap_err().contains("boost joins"));
    assert!(boost_stays_out("ff -30 °C", 1.001 * window, window).is_err());
}
