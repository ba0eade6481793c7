//! A small SPICE netlist writer: subcircuits of transistors and instances.

use std::fmt::Write;

#[derive(Clone, Debug)]
pub enum Device {
    /// Transistor, a kit subcircuit: name, model, d, g, s, b, W and L in nm.
    Mos { name: String, model: String, d: String, g: String, s: String, b: String, w: i64, l: i64 },
    /// Instance of another subcircuit.
    Inst { name: String, cell: String, conns: Vec<String> },
}

impl Device {
    pub fn mos(name: &str, model: &str, d: &str, g: &str, s: &str, b: &str, w: i64, l: i64) -> Device {
        Device::Mos { name: name.into(), model: model.into(), d: d.into(), g: g.into(), s: s.into(), b: b.into(), w, l }
    }
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.into(), ports: ports.iter().map(|s| s.to_string()).collect(), devices: vec![] }
    }
    pub fn dev(&mut self, d: Device) {
        self.devices.push(d);
    }
    /// SPICE text. Transistors are kit subcircuits (X prefix), sizes in microns (the kit's
    /// library sets scale=1e-6).
    pub fn to_spice(&self) -> String {
        let mut o = String::new();
        writeln!(o, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for d in &self.devices {
            match d {
                Device::Mos { name, model, d, g, s, b, w, l } => {
                    writeln!(o, "X{name} {d} {g} {s} {b} {model} w={} l={}", um(*w), um(*l)).unwrap();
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
