//! A small SPICE netlist writer: subcircuits of kit devices (transistors, precision poly
//! resistors, MiM capacitors) and instances. Device parameters are written lowercase, with
//! the names the kit's subcircuits and Magic's extraction use: netgen compares a property
//! only when both netlists name it alike (sky130A_setup.tcl: w and l; ad/as/pd/ps and mult
//! it deletes before comparing).

use std::fmt::Write;

/// Source and drain junction geometry of a transistor: areas in nm^2, perimeters in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct SdGeom {
    pub ad: i64,
    pub pd: i64,
    pub as_: i64,
    pub ps: i64,
}

/// One side of a transistor's diffusion, as Magic extracts it (a diffusion of width W).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Junction {
    /// A diffusion end `e` long beyond the gate: area W e, perimeter 2 (W + e).
    End(i64),
    /// A diffusion `m` long shared with the next gate: half of it, W m / 2 and W + m.
    Shared(i64),
}

impl Junction {
    /// (area nm^2, perimeter nm) for a device of width `w`.
    pub fn area_perim(self, w: i64) -> (i64, i64) {
        match self {
            Junction::End(e) => (w * e, 2 * (w + e)),
            Junction::Shared(m) => (w * m / 2, w + m),
        }
    }
}

impl SdGeom {
    /// Drain and source junctions of a device of width `w`.
    pub fn of(w: i64, drain: Junction, source: Junction) -> SdGeom {
        let (ad, pd) = drain.area_perim(w);
        let (as_, ps) = source.area_perim(w);
        SdGeom { ad, pd, as_, ps }
    }
}

#[derive(Clone, Debug)]
pub enum Device {
    /// Transistor, a kit subcircuit: name, model, d, g, s, b, W and L in nm, and the source
    /// and drain geometry when it is drawn.
    Mos { name: String, model: String, d: String, g: String, s: String, b: String, w: i64, l: i64, sd: Option<SdGeom> },
    /// Precision poly resistor, a fixed-width kit subcircuit (its name carries W, e.g.
    /// sky130_fd_pr__res_high_po_0p35): terminals r0, r1, body b; L in nm.
    Res { name: String, model: String, r0: String, r1: String, b: String, l: i64 },
    /// MiM capacitor, a kit subcircuit: top plate c0, bottom plate c1; W and L in nm.
    Cap { name: String, model: String, c0: String, c1: String, w: i64, l: i64 },
    /// Instance of another subcircuit.
    Inst { name: String, cell: String, conns: Vec<String> },
}

impl Device {
    pub fn mos(name: &str, model: &str, d: &str, g: &str, s: &str, b: &str, w: i64, l: i64) -> Device {
        Device::Mos { name: name.into(), model: model.into(), d: d.into(), g: g.into(), s: s.into(), b: b.into(), w, l, sd: None }
    }
    /// The same transistor with its drawn source and drain geometry.
    pub fn with_sd(self, geom: SdGeom) -> Device {
        match self {
            Device::Mos { name, model, d, g, s, b, w, l, .. } => Device::Mos { name, model, d, g, s, b, w, l, sd: Some(geom) },
            other => panic!("source/drain geometry on a device that is not a transistor: {other:?}"),
        }
    }
    pub fn res(name: &str, model: &str, r0: &str, r1: &str, b: &str, l: i64) -> Device {
        Device::Res { name: name.into(), model: model.into(), r0: r0.into(), r1: r1.into(), b: b.into(), l }
    }
    pub fn cap(name: &str, model: &str, c0: &str, c1: &str, w: i64, l: i64) -> Device {
        Device::Cap { name: name.into(), model: model.into(), c0: c0.into(), c1: c1.into(), w, l }
    }
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Comment lines written after the .subckt line (design values of the devices).
    pub notes: Vec<String>,
}

/// nm as um, exactly (the grid is 1 nm or coarser), without trailing zeros.
fn um(nm: i64) -> String {
    trim(format!("{:.3}", nm as f64 / 1000.0))
}

/// nm^2 as um^2, exactly.
fn um2(nm2: i64) -> String {
    trim(format!("{:.6}", nm2 as f64 / 1e6))
}

fn trim(s: String) -> String {
    if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s }
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.into(), ports: ports.iter().map(|s| s.to_string()).collect(), devices: vec![], notes: vec![] }
    }
    /// A comment line in the subcircuit (`* text`).
    pub fn note(&mut self, text: &str) {
        self.notes.push(text.to_string());
    }
    pub fn dev(&mut self, d: Device) {
        self.devices.push(d);
    }
    /// SPICE text. Transistors are kit subcircuits (X prefix), sizes in microns (the kit's
    /// library sets scale=1e-6).
    pub fn to_spice(&self) -> String {
        let mut o = String::new();
        writeln!(o, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for n in &self.notes {
            writeln!(o, "* {n}").unwrap();
        }
        for d in &self.devices {
            match d {
                Device::Mos { name, model, d, g, s, b, w, l, sd } => {
                    write!(o, "X{name} {d} {g} {s} {b} {model} w={} l={}", um(*w), um(*l)).unwrap();
                    if let Some(j) = sd {
                        write!(o, " ad={} as={} pd={} ps={}", um2(j.ad), um2(j.as_), um(j.pd), um(j.ps)).unwrap();
                    }
                    writeln!(o).unwrap();
                }
                Device::Res { name, model, r0, r1, b, l } => {
                    writeln!(o, "X{name} {r0} {r1} {b} {model} l={}", um(*l)).unwrap();
                }
                Device::Cap { name, model, c0, c1, w, l } => {
                    writeln!(o, "X{name} {c0} {c1} {model} w={} l={}", um(*w), um(*l)).unwrap();
                }
                Device::Inst { name, cell, conns } => {
                    writeln!(o, "X{name} {} {cell}", conns.join(" ")).unwrap();
                }
            }
        }
        writeln!(o, ".ends {}", self.name).unwrap();
        o
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn devices_are_written_with_the_kit_parameters() {
        let mut s = Subckt::new("t", &["A", "B", "VSS"]);
        let sd = SdGeom::of(840, Junction::End(265), Junction::Shared(280));
        assert_eq!(sd, SdGeom { ad: 222_600, pd: 2210, as_: 117_600, ps: 1120 });
        s.dev(Device::mos("M0", "nfet", "A", "B", "VSS", "VSS", 840, 350).with_sd(sd));
        s.dev(Device::res("R0", "sky130_fd_pr__res_high_po_0p35", "A", "B", "VSS", 5005));
        s.dev(Device::cap("C0", "sky130_fd_pr__cap_mim_m3_1", "A", "B", 6000, 4000));
        let t = s.to_spice();
        assert!(t.contains("XM0 A B VSS VSS nfet w=0.84 l=0.35 ad=0.2226 as=0.1176 pd=2.21 ps=1.12\n"), "{t}");
        assert!(t.contains("XR0 A B VSS sky130_fd_pr__res_high_po_0p35 l=5.005\n"), "{t}");
        assert!(t.contains("XC0 A B sky130_fd_pr__cap_mim_m3_1 w=6 l=4\n"), "{t}");
    }
}
