//! Process kits. A kit is looked up by name; an unknown name is the error `nokit`.

pub mod sky130a;

use std::fmt;

/// A GDS layer with its purpose (datatype).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(name: &'static str, gds: i16, datatype: i16) -> Self {
        Layer { name, gds, datatype }
    }
}

/// The kit's layers (via2 is not drawn yet: it is here for the blocks to come).
#[derive(Debug)]
#[allow(dead_code)]
pub struct Layers {
    pub dnwell: Layer,
    pub nwell: Layer,
    pub diff: Layer,
    pub tap: Layer,
    pub poly: Layer,
    pub licon: Layer,
    pub npc: Layer,
    pub nsdm: Layer,
    pub psdm: Layer,
    pub lvtn: Layer,
    /// Precision-resistor implants: rpm (res_high_po) and urpm (res_xhigh_po).
    pub rpm: Layer,
    pub urpm: Layer,
    /// poly.res marker over the body of a poly resistor (66/13).
    pub poly_res: Layer,
    pub li: Layer,
    pub li_label: Layer,
    pub li_pin: Layer,
    pub mcon: Layer,
    pub met1: Layer,
    pub met1_label: Layer,
    pub met1_pin: Layer,
    pub via: Layer,
    pub met2: Layer,
    pub met2_label: Layer,
    pub met2_pin: Layer,
    pub via2: Layer,
    pub met3: Layer,
    pub met3_label: Layer,
    pub met3_pin: Layer,
    /// MiM capacitor top plate (capm) over met3.
    pub capm: Layer,
    pub via3: Layer,
    pub met4: Layer,
    pub met4_label: Layer,
    pub met4_pin: Layer,
    pub boundary: Layer,
}

/// Design rules, named as in the kit's rule manual. Lengths in nm, areas in nm^2.
/// Some are not drawn to yet (widths and areas the drawing meets by construction); they
/// stay here so that the blocks to come take them from the same place.
#[derive(Debug)]
#[allow(dead_code)]
pub struct Rules {
    /// dnwell.2: deep n-well width.
    pub dnwell_2: i64,
    /// nwell.5a: n-well overlap of deep n-well, outside its edge.
    pub nwell_5a: i64,
    /// nwell.6: deep n-well enclosure of an n-well hole (the isolated p-well), inside its edge.
    pub nwell_6: i64,
    /// nwell.1: n-well width.
    pub nwell_1: i64,
    /// nwell.2a: n-well spacing.
    pub nwell_2a: i64,
    /// diff/tap.1: diffusion width.
    pub difftap_1: i64,
    /// diff/tap.3: diffusion spacing.
    pub difftap_3: i64,
    /// diff/tap.8: n-well enclosure of p-diffusion.
    pub difftap_8: i64,
    /// diff/tap.9: n-diffusion spacing to n-well.
    pub difftap_9: i64,
    /// diff/tap.10: n-well enclosure of n-tap.
    pub difftap_10: i64,
    /// diff/tap.11: p-tap spacing to n-well.
    pub difftap_11: i64,
    /// poly.1a: poly width.
    pub poly_1a: i64,
    /// poly.1b: lvt pfet gate length (minimum).
    pub poly_1b: i64,
    /// poly.2: poly spacing.
    pub poly_2: i64,
    /// poly.4: poly spacing to diffusion.
    pub poly_4: i64,
    /// poly.5: poly spacing to tap.
    pub poly_5: i64,
    /// poly.7: diffusion extension beyond a gate.
    pub poly_7: i64,
    /// poly.8: poly extension beyond a gate.
    pub poly_8: i64,
    /// licon.1: contact size.
    pub licon_1: i64,
    /// licon.2: contact spacing.
    pub licon_2: i64,
    /// licon.5a: diffusion enclosure of a contact.
    pub licon_5a: i64,
    /// licon.5c: diffusion enclosure of a contact in one direction.
    pub licon_5c: i64,
    /// licon.7: tap enclosure of a contact in one direction.
    pub licon_7: i64,
    /// licon.8: poly enclosure of a poly contact.
    pub licon_8: i64,
    /// licon.8a: poly enclosure of a poly contact in one direction.
    pub licon_8a: i64,
    /// licon.9: poly contact spacing to psdm.
    pub licon_9: i64,
    /// licon.11: diffusion contact spacing to gate.
    pub licon_11: i64,
    /// licon.14: poly contact spacing to diffusion.
    pub licon_14: i64,
    /// licon.15: npc enclosure of a poly contact.
    pub licon_15: i64,
    /// npc.1: npc width.
    pub npc_1: i64,
    /// npc.2: npc spacing.
    pub npc_2: i64,
    /// nsd.1 / psd.1: implant width (and nsd.2 spacing).
    pub nsd_1: i64,
    /// nsd.5a / psd.5a: implant enclosure of diffusion.
    pub nsd_5a: i64,
    /// psd.5b / nsd.5b: implant spacing to opposite-type diffusion.
    pub psd_5b: i64,
    /// lvtn.3a: lvtn spacing to a gate outside it.
    pub lvtn_3a: i64,
    /// lvtn.3b: lvtn spacing to a pfet gate outside it, in its source/drain direction.
    pub lvtn_3b: i64,
    /// lvtn.4b: lvtn enclosure of a gate.
    pub lvtn_4b: i64,
    /// li.1: local interconnect width.
    pub li_1: i64,
    /// li.3: local interconnect spacing.
    pub li_3: i64,
    /// li.5: li enclosure of a licon in one direction.
    pub li_5: i64,
    /// li.6: li minimum area.
    pub li_6: i64,
    /// ct.1: mcon size.
    pub ct_1: i64,
    /// ct.2: mcon spacing.
    pub ct_2: i64,
    /// m1.4: met1 enclosure of mcon.
    pub m1_4: i64,
    /// m1.5: met1 enclosure of mcon in one direction.
    pub m1_5: i64,
    /// m1.1: met1 width.
    pub m1_1: i64,
    /// m1.2: met1 spacing.
    pub m1_2: i64,
    /// m1.6: met1 minimum area.
    pub m1_6: i64,
    /// via.1a: via size.
    pub via_1a: i64,
    /// via.2: via spacing.
    pub via_2: i64,
    /// via.4a: met1 enclosure of via.
    pub via_4a: i64,
    /// via.5a: met1 enclosure of via in one direction.
    pub via_5a: i64,
    /// m2.1: met2 width.
    pub m2_1: i64,
    /// m2.2: met2 spacing.
    pub m2_2: i64,
    /// m2.4: met2 enclosure of via.
    pub m2_4: i64,
    /// m2.5: met2 enclosure of via in one direction.
    pub m2_5: i64,
    /// m2.6: met2 minimum area.
    pub m2_6: i64,
    /// poly.9: poly resistor spacing to poly, and to diffusion or tap (no overlap).
    pub poly_9: i64,
    /// rpm.1a (and urpm.1a): rpm width.
    pub rpm_1a: i64,
    /// rpm.1b..rpm.1f: the only widths of a precision resistor, each with the number of
    /// licon slots its terminal holds (rpm.1g..rpm.1k): (width, slots).
    pub rpm_1b_1k: &'static [(i64, usize)],
    /// rpm.2 (and urpm.2): rpm spacing.
    pub rpm_2: i64,
    /// rpm.3: rpm enclosure of the precision resistor.
    pub rpm_3: i64,
    /// rpm.4: psdm enclosure of the precision resistor.
    pub rpm_4: i64,
    /// rpm.5: npc enclosure of the precision resistor (npc.5: also at most this much).
    pub rpm_5: i64,
    /// rpm.6: rpm spacing to nsdm.
    pub rpm_6: i64,
    /// rpm.7: rpm spacing to poly.
    pub rpm_7: i64,
    /// licon.1b: width of a licon slot in a precision resistor terminal.
    pub licon_1b: i64,
    /// licon.1c: length of a licon slot in a precision resistor terminal.
    pub licon_1c: i64,
    /// licon.2c: spacing of two slots along their long edges.
    pub licon_2c: i64,
    /// via2.1a: via2 size.
    pub via2_1a: i64,
    /// via2.2: via2 spacing.
    pub via2_2: i64,
    /// via2.4: met2 enclosure of via2.
    pub via2_4: i64,
    /// via2.5: met2 enclosure of via2 in one direction.
    pub via2_5: i64,
    /// m3.1: met3 width.
    pub m3_1: i64,
    /// m3.2: met3 spacing.
    pub m3_2: i64,
    /// m3.4: met3 enclosure of via2.
    pub m3_4: i64,
    /// m3.6: met3 minimum area.
    pub m3_6: i64,
    /// via3.1: via3 size.
    pub via3_1: i64,
    /// via3.2: via3 spacing.
    pub via3_2: i64,
    /// via3.4: met3 enclosure of via3.
    pub via3_4: i64,
    /// via3.5: met3 enclosure of via3 in one direction.
    pub via3_5: i64,
    /// m4.1: met4 width.
    pub m4_1: i64,
    /// m4.2: met4 spacing.
    pub m4_2: i64,
    /// m4.3: met4 enclosure of via3.
    pub m4_3: i64,
    /// m4.4a: met4 minimum area.
    pub m4_4a: i64,
    /// capm.1: capm width.
    pub capm_1: i64,
    /// capm.2a: capm spacing.
    pub capm_2a: i64,
    /// capm.2b: spacing of capacitor bottom plates (met3 under capm, grown by capm.3).
    pub capm_2b: i64,
    /// capm.3: met3 enclosure of capm.
    pub capm_3: i64,
    /// capm.4: capm enclosure of via3.
    pub capm_4: i64,
    /// capm.5: capm spacing to via3 outside it.
    pub capm_5: i64,
    /// capm.6: largest aspect ratio (length / width) of a capm.
    pub capm_6: i64,
    /// capm.8: via2 spacing to capm.
    pub capm_8: i64,
    /// capm.11: capm spacing to met3 not under it. Magic's deck checks 1.34 um here
    /// ("capm.11", met3 of other nets), the manual 0.5 um: the larger holds.
    pub capm_11: i64,
    /// nwell.7: n-well spacing to a deep n-well it does not ring (Magic's deck, "Deep N-well
    /// spacing to N-well").
    pub nwell_7: i64,
}

/// A precision poly resistor type of the kit: its SPICE names and body sheet resistance.
#[derive(Debug)]
pub struct PrecRes {
    /// Generic subcircuit (w and l free), e.g. sky130_fd_pr__res_high_po.
    pub generic: &'static str,
    /// Body sheet resistance at tt, ohm per square, as the model library sets it.
    pub rsheet: f64,
}

impl PrecRes {
    /// The fixed-width subcircuit of the kit for width `w` nm (sky130_fd_pr__res_high_po_0p35),
    /// which is what Magic extracts a resistor of that width as.
    pub fn fixed(&self, w: i64) -> String {
        format!("{}_{}p{:02}", self.generic, w / 1000, (w % 1000) / 10)
    }
}

/// The MiM capacitor of the kit: SPICE name and its capacitance per area and per perimeter.
#[derive(Debug)]
pub struct MimCap {
    pub name: &'static str,
    /// Area capacitance at tt, F per um^2 (camimc).
    pub ca: f64,
    /// Fringe capacitance at tt, F per um of perimeter (cpmimc).
    pub cp: f64,
}

#[derive(Debug)]
pub struct Models {
    pub nfet_lvt: &'static str,
    pub pfet_lvt: &'static str,
    /// Standard-Vt devices (the detector's trim switches, the pump's clock logic).
    pub nfet_svt: &'static str,
    pub pfet_svt: &'static str,
    /// The p-well to deep n-well junction (area and perimeter), a diode model of the library.
    pub diode_pw2dn: &'static str,
    /// The file of the combined library that holds the pw2dn subcircuit, relative to the
    /// kit's root (its diode model is read from it).
    pub diode_pw2dn_file: &'static str,
    /// The same junction without its series resistance (the combined library's rs stalls a
    /// transient, `bench::well_load`): a `.model` file of the kit's ngspice library, relative
    /// to the kit's root; the model's name is the file's stem.
    pub diode_pw2dn_noresistor_file: &'static str,
    /// p+ poly resistor, about 300 ohm/sq (layers poly, rpm, psdm, npc, poly.res).
    pub res_high_po: PrecRes,
    /// p+ poly resistor, about 2 kohm/sq (layers poly, urpm, psdm, npc, poly.res).
    pub res_xhigh_po: PrecRes,
    /// MiM capacitor between met3 (bottom) and capm (top, contacted by via3 to met4).
    pub cap_mim: MimCap,
    /// Model library, relative to the kit's root under $PDK_ROOT.
    pub lib: &'static str,
    /// Corner sections of the library.
    pub corners: &'static [&'static str],
}

impl Layers {
    /// Label and pin purposes of a routing layer drawn in a block: (label, pin).
    pub fn purposes(&self, drawing: Layer) -> Option<(Layer, Layer)> {
        [
            (self.li, self.li_label, self.li_pin),
            (self.met1, self.met1_label, self.met1_pin),
            (self.met2, self.met2_label, self.met2_pin),
            (self.met3, self.met3_label, self.met3_pin),
            (self.met4, self.met4_label, self.met4_pin),
        ]
        .into_iter()
        .find(|(d, _, _)| *d == drawing)
        .map(|(_, l, p)| (l, p))
    }
    /// The routing layers, bottom up (their names are those of the kit's technology LEF).
    pub fn routing(&self) -> [Layer; 5] {
        [self.li, self.met1, self.met2, self.met3, self.met4]
    }
}

#[derive(Debug)]
pub struct Kit {
    pub name: &'static str,
    /// Manufacturing grid, nm.
    pub grid: i64,
    pub layers: Layers,
    pub rules: Rules,
    pub models: Models,
}

#[derive(Debug)]
pub struct NoKit(pub String);

impl fmt::Display for NoKit {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "nokit: unknown kit '{}' (known kits: {})", self.0, KITS.iter().map(|k| k.name).collect::<Vec<_>>().join(", "))
    }
}

pub static KITS: &[&Kit] = &[&sky130a::KIT];

/// Look a kit up by name.
pub fn lookup(name: &str) -> Result<&'static Kit, NoKit> {
    KITS.iter().copied().find(|k| k.name == name).ok_or_else(|| NoKit(name.to_string()))
}

impl Kit {
    /// The kit's root directory: $PDK_ROOT/<name>, which must exist.
    pub fn root(&self) -> Result<std::path::PathBuf, String> {
        let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set: point it at the directory holding sky130A".to_string())?;
        let dir = std::path::Path::new(&root).join(self.name);
        if !dir.is_dir() {
            return Err(format!("PDK_ROOT={root} has no {} directory", self.name));
        }
        Ok(dir)
    }
}
