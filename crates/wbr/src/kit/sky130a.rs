//! sky130A: GDS layers, the design rules the generator draws to, and device models.
//!
//! Every number of the kit lives here and nowhere else. Rules carry the name they have in
//! the SkyWater periphery rule manual (logic rules only: no areaid.ce, no SRAM relaxations).
//! All lengths are in nanometres; the drawing grid is 5 nm.

use super::{Kit, Layer, Layers, Models, Rules};

pub const KIT: Kit = Kit {
    name: "sky130A",
    grid: 5,
    layers: Layers {
        dnwell: Layer::new("dnwell", 64, 18),
        nwell: Layer::new("nwell", 64, 20),
        diff: Layer::new("diff", 65, 20),
        tap: Layer::new("tap", 65, 44),
        poly: Layer::new("poly", 66, 20),
        licon: Layer::new("licon1", 66, 44),
        npc: Layer::new("npc", 95, 20),
        nsdm: Layer::new("nsdm", 93, 44),
        psdm: Layer::new("psdm", 94, 20),
        lvtn: Layer::new("lvtn", 125, 44),
        li: Layer::new("li1", 67, 20),
        mcon: Layer::new("mcon", 67, 44),
        met1: Layer::new("met1", 68, 20),
        met1_label: Layer::new("met1.label", 68, 5),
        met1_pin: Layer::new("met1.pin", 68, 16),
        via: Layer::new("via", 68, 44),
        met2: Layer::new("met2", 69, 20),
        met2_label: Layer::new("met2.label", 69, 5),
        met2_pin: Layer::new("met2.pin", 69, 16),
        boundary: Layer::new("prBoundary", 235, 4),
    },
    rules: Rules {
        // deep n-well
        dnwell_2: 3000,
        nwell_5a: 400,
        nwell_6: 1030,
        // n-well
        nwell_1: 840,
        nwell_2a: 1270,
        // diffusion and tap
        difftap_1: 150,
        difftap_3: 270,
        difftap_8: 180,
        difftap_9: 340,
        difftap_10: 180,
        difftap_11: 130,
        // poly
        poly_1a: 150,
        poly_1b: 350,
        poly_2: 210,
        poly_4: 75,
        poly_5: 55,
        poly_7: 250,
        poly_8: 130,
        // local-interconnect contact
        licon_1: 170,
        licon_2: 170,
        licon_5a: 40,
        licon_5c: 60,
        licon_7: 120,
        licon_8: 50,
        licon_8a: 80,
        licon_9: 110,
        licon_11: 55,
        licon_14: 190,
        licon_15: 100,
        npc_1: 270,
        npc_2: 270,
        // implants
        nsd_1: 380,
        nsd_5a: 125,
        psd_5b: 130,
        lvtn_4b: 180,
        // local interconnect
        li_1: 170,
        li_3: 170,
        li_5: 80,
        li_6: 56_100,
        // mcon
        ct_1: 170,
        ct_2: 190,
        m1_4: 30,
        m1_5: 60,
        // metal 1
        m1_1: 140,
        m1_2: 140,
        m1_6: 83_000,
        // via
        via_1a: 150,
        via_2: 170,
        via_4a: 55,
        via_5a: 85,
        // metal 2
        m2_1: 140,
        m2_2: 140,
        m2_4: 55,
        m2_5: 85,
        m2_6: 67_600,
    },
    models: Models {
        nfet_lvt: "sky130_fd_pr__nfet_01v8_lvt",
        pfet_lvt: "sky130_fd_pr__pfet_01v8_lvt",
        lib: "libs.tech/combined/sky130.lib.spice",
        corners: &["tt", "ss", "ff", "sf", "fs"],
    },
};
