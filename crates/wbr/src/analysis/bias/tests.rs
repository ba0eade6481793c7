//! The part's extraction code on synthetic data.

use super::leak::{self, Currents};
use super::read;
use super::report::sig;
use super::write::{self, crossing};

fn currents(rails: &[(&str, f64)], am: &[(&str, &str, f64)]) -> Currents {
    Currents {
        rails: rails.iter().map(|(r, v)| (r.to_string(), *v)).collect(),
        am: am.iter().map(|(d, t, v)| ((d.to_string(), t.to_string()), *v)).collect(),
        state: (1.2, 0.0),
    }
}

#[test]
fn leakage_split_sums_to_the_total() {
    // VDD feeds both pull-ups' sources; the n-well rail their bodies; BLB leaks through MPG1
    let c = currents(
        &[("vdd", 52e-9), ("nw", 0.5e-12), ("bl", 1e-15), ("blb", 40e-12), ("wl", -1e-15), ("vss", -52.05e-9), ("vbb", -4e-12)],
        &[("MPU0", "s", 2e-12), ("MPU1", "s", 51.998e-9), ("MPU0", "b", 0.2e-12), ("MPU1", "b", 0.3e-12), ("MPG0", "d", 1e-15), ("MPG1", "d", 40e-12), ("MPD0", "s", -1.5e-12), ("MPD0", "b", -0.4e-12)],
    );
    let s = leak::split(&c);
    assert!((s.total - (52e-9 + 0.5e-12 + 1e-15 + 40e-12)).abs() < 1e-21);
    let sum: f64 = s.parts().iter().map(|p| p.1).sum();
    assert!((sum - s.total).abs() < 1e-21, "parts {sum} total {}", s.total);
    assert_eq!(s.pu_off, 51.998e-9);
    assert_eq!(s.pd_off, 2e-12);
    assert_eq!(s.pg, 40e-12 + 1e-15);
    assert!((s.nw - 0.5e-12).abs() < 1e-24);
    assert!(s.other.abs() < 1e-15, "the ammeters see everything here: {}", s.other);
    assert_eq!(s.pd_channel, 1.5e-12);
    assert_eq!(s.pwell, 4e-12);
    assert_eq!(s.pd_body, 0.4e-12);
}

#[test]
fn leak_results_parse_and_a_lost_state_is_an_error() {
    let words = |s: &str| s.split_whitespace().map(String::from).collect::<Vec<_>>();
    let mut lines: Vec<Vec<String>> = leak::RAILS.iter().map(|r| words(&format!("rail 0 {r} 1e-9"))).collect();
    lines.push(words("am 0 MPU1 s 1e-9"));
    lines.push(words("state 0 1.2 1e-6"));
    lines.push(words("done"));
    let c = leak::parse(&lines, 1).unwrap();
    assert_eq!(c[0].am[&("MPU1".to_string(), "s".to_string())], 1e-9);
    lines[leak::RAILS.len() + 1] = words("state 0 0.6 0.6");
    assert!(leak::parse(&lines, 1).unwrap_err().contains("does not hold"));
}

#[test]
fn a_write_time_is_found_from_a_crossing() {
    // Q falls linearly from 1.2 V at 300 ps to 0 at 900 ps, QB rises over the same span:
    // they cross at 600 ps, 375 ps after WL's 50 % point (225 ps)
    let t: Vec<f64> = (0..=100).map(|k| k as f64 * 10.0).collect();
    let q: Vec<f64> = t.iter().map(|&x| (1.2 * (900.0 - x) / 600.0).clamp(0.0, 1.2)).collect();
    let qb: Vec<f64> = q.iter().map(|v| 1.2 - v).collect();
    let d: Vec<f64> = q.iter().zip(&qb).map(|(a, b)| a - b).collect();
    let x = crossing(&t, &d, 0.0, false, 0.0).unwrap();
    assert!((x - 600.0).abs() < 1e-9, "{x}");
    // a rising crossing between samples, interpolated; none before `from` counts
    assert!((crossing(&t, &qb, 0.3, true, 0.0).unwrap() - 450.0).abs() < 1e-9);
    assert_eq!(crossing(&t, &qb, 0.3, true, 500.0), None);
    // the deck's table: time (s), then Q, QB of the held cells, then of the pulsed ones
    let rows: Vec<Vec<f64>> = t
        .iter()
        .enumerate()
        .map(|(k, &x)| {
            let mut r = vec![x * 1e-12];
            for _ in 0..write::VBBS.len() {
                r.extend([q[k], qb[k]]);
            }
            // pulsed twins: the first written, the others not
            for j in 0..write::VBBS.len() {
                r.extend(if j == 0 { [q[k], qb[k]] } else { [1.2, 0.0] });
            }
            r
        })
        .collect();
    let w = write::parse(&rows).unwrap();
    assert!((w[0].t_ps.unwrap() - (600.0 - write::wl50_ps())).abs() < 1e-6);
    assert_eq!(w.iter().map(|x| x.in_pulse).collect::<Vec<_>>(), [true, false, false]);
    // a cell that never flips has no write time
    let flat: Vec<Vec<f64>> = rows.iter().map(|r| r.iter().enumerate().map(|(i, v)| if i == 0 { *v } else if i % 2 == 1 { 1.2 } else { 0.0 }).collect()).collect();
    assert_eq!(write::parse(&flat).unwrap()[0].t_ps, None);
}

#[test]
fn the_self_timed_schedule_adds_the_parts() {
    let a = read::PartsA { wl_rise: vec![100.0; 3], bitline: vec![vec![50.0, 100.0]; 3], wl_fall: vec![80.0; 3], sense: vec![120.0, 60.0], dv: vec![vec![]; 3] };
    let tb = read::timing(&a);
    assert_eq!(tb.len(), read::VBBS.len() * read::TARGETS_MV.len());
    // 100 mV: SAE's 50 % point at 425 + 100 + 100 = 625 ps (its edge starts 25 ps earlier),
    // precharge after max(60, 80) = 80 ps more
    let x = tb.iter().find(|x| x.vbb == 0 && x.target == 1).unwrap();
    assert_eq!((x.sae, x.pre), (600.0, 680.0));
    let x = tb.iter().find(|x| x.vbb == 0 && x.target == 0).unwrap();
    assert_eq!((x.sae, x.pre), (550.0, 670.0));
}

#[test]
fn three_significant_digits() {
    assert_eq!(sig(51983.2), "51983");
    assert_eq!(sig(4.0123), "4.01");
    assert_eq!(sig(0.012345), "0.0123");
    assert_eq!(sig(123.4), "123");
}

#[test]
fn the_rows_corners_come_from_the_table() {
    assert_eq!(super::report::row_corners().unwrap(), ["tt", "ss", "ff"]);
}

#[test]
fn precharge_settles_when_both_lines_stay_in_the_band() {
    // BL recovers from 100 mV below VDD as exp(-t/50 ps) from t = 0; BLB kicked 30 mV above
    // VDD, recovering with 20 ps: BL enters the 10 mV band at 50 ln 10 = 115.1 ps
    let t: Vec<f64> = (0..=400).map(|k| k as f64).collect();
    let bl: Vec<f64> = t.iter().map(|x| 1.2 - 0.1 * (-x / 50.0).exp()).collect();
    let blb: Vec<f64> = t.iter().map(|x| 1.2 + 0.03 * (-x / 20.0).exp()).collect();
    let s = read::settle(&t, &[&bl, &blb], 1.2, 0.01, 0.0).unwrap();
    assert!((s - 50.0 * 10f64.ln()).abs() < 0.1, "{s}");
    // in the band from the start: settled at `from`; out of it at the end: never
    assert_eq!(read::settle(&t, &[&blb], 1.2, 0.05, 3.0), Some(3.0));
    assert_eq!(read::settle(&t, &[&bl], 1.2, 1e-9, 0.0), None);
}

#[test]
fn margins_fold_to_the_least_and_keep_disagreements() {
    let tsv = "corner\tfigure\tprimary_mV\tsecond_mV\tlimit\tverdict\tmethods\n\
sf_100C_vbb0\tread SNM\t257.3\t257.3\t>= 100 mV\tPASS\tagree\n\
sf_100C_vbb0\twrite margin\t448.5\t448.3\t>= 100 mV\tPASS\tagree\n\
ff_100C_vbb0\tread SNM\t270.7\t270.7\t>= 100 mV\tPASS\tagree\n\
ff_100C_vbb0\twrite margin\t552.5\t550.2\t>= 100 mV\tPASS\tDISAGREE\n";
    let mut w = super::margins::Worst::default();
    super::margins::fold(&mut w, tsv).unwrap();
    assert_eq!(w.read, Some((257.3, "sf_100C_vbb0".to_string())));
    assert_eq!(w.write, Some((448.5, "sf_100C_vbb0".to_string())));
    assert_eq!(w.hold, None);
    assert_eq!(w.points, 2);
    assert_eq!(w.disagree, [("ff_100C_vbb0".to_string(), "write margin".to_string(), 552.5, 550.2)]);
}

#[test]
fn a_read_cycle_needs_every_column_read_right() {
    use super::report::reads_right;
    let tb = vec![read::TimingB { vbb: 0, target: 0, sae: 500.0, pre: 700.0 }, read::TimingB { vbb: 2, target: 1, sae: 600.0, pre: 800.0 }];
    let good = read::PartsB { dv_at_sae: 0.05, lift: 0.01, swing: 0.1, pre: 200.0, ok: true };
    assert!(reads_right(&tb, &[good, good]).is_ok());
    let e = reads_right(&tb, &[good, read::PartsB { ok: false, ..good }]).unwrap_err();
    assert!(e.contains("VBB -0.5 V, SAE at 100 mV") && !e.contains("VBB 0 V"), "{e}");
}
