//! The sky130 layers this kit draws on, GDS layer/datatype as in ../shared/KIT-NOTES.md ("Layers"). Routable
//! layers carry their technology-LEF name; li and met1 to met4 their pin purpose (x/16), on which Magic makes a
//! port of a label.

use layout::Layer;

pub const NWELL: Layer = Layer::new("nwell", 64, 20);
pub const DIFF: Layer = Layer::new("diff", 65, 20);
pub const TAP: Layer = Layer::new("tap", 65, 44);
pub const POLY: Layer = Layer::new("poly", 66, 20);
/// Precision poly resistor marker over the body between the contact slots (the model's and Magic's L).
pub const POLYRES: Layer = Layer::new("polyres", 66, 13);
pub const LICON: Layer = Layer::new("licon", 66, 44);
pub const LI: Layer = Layer::new("li", 67, 20).routable("li1").with_pin(67, 16).with_label(67, 5);
pub const MCON: Layer = Layer::new("mcon", 67, 44);
pub const MET1: Layer = Layer::new("met1", 68, 20).routable("met1").with_pin(68, 16).with_label(68, 5);
pub const VIA1: Layer = Layer::new("via", 68, 44);
pub const MET2: Layer = Layer::new("met2", 69, 20).routable("met2").with_pin(69, 16).with_label(69, 5);
pub const VIA2: Layer = Layer::new("via2", 69, 44);
pub const MET3: Layer = Layer::new("met3", 70, 20).routable("met3").with_pin(70, 16).with_label(70, 5);
pub const VIA3: Layer = Layer::new("via3", 70, 44);
pub const MET4: Layer = Layer::new("met4", 71, 20).routable("met4").with_pin(71, 16).with_label(71, 5);
pub const CAPM: Layer = Layer::new("capm", 89, 44);
pub const NSDM: Layer = Layer::new("nsdm", 93, 44);
pub const PSDM: Layer = Layer::new("psdm", 94, 20);
pub const NPC: Layer = Layer::new("npc", 95, 20);
/// The 2 kOhm/sq implant of the xhrpoly resistor (`sky130_fd_pr__res_xhigh_po_*`), as Magic writes the device.
pub const URPM: Layer = Layer::new("urpm", 79, 20);
pub const LVTN: Layer = Layer::new("lvtn", 125, 44);
/// Cell boundary, which KLayout's density checks use.
pub const BOUNDARY: Layer = Layer::new("boundary", 235, 4);

/// The routing layers from li to met4, bottom up: what a block drawn on all of them obstructs in its LEF.
pub const ROUTING: [Layer; 5] = [LI, MET1, MET2, MET3, MET4];

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn pins_of_met1_and_met2_are_on_their_pin_purpose() {
        assert_eq!(MET1.pin_twin().map(|l| (l.gds.layer, l.gds.datatype, l.lef)), Some((68, 16, Some("met1"))));
        assert_eq!(MET2.pin_twin().map(|l| (l.gds.layer, l.gds.datatype, l.lef)), Some((69, 16, Some("met2"))));
        assert_eq!(LI.lef, Some("li1"));
        assert!(VIA1.pin_twin().is_none() && VIA1.lef.is_none());
    }

    /// The resistor's marker and implant as the kit's Magic tech writes and reads them (`calma` lines of its GDS
    /// styles): a kit without the file fails with `nokit:` (a layer left unchecked is no pass).
    #[test]
    fn the_resistor_layers_are_the_kits() {
        let tech = crate::kit::read_for_test("libs.tech/magic/sky130A.tech");
        for (name, l) in [("POLYRES", POLYRES), ("URPM", URPM), ("NPC", NPC), ("PSDM", PSDM)] {
            let want = format!("calma {name} {} {}", l.gds.layer, l.gds.datatype);
            assert!(tech.lines().any(|t| t.trim() == want), "the kit's Magic tech has no `{want}`");
            // and the check tells a layer off by one datatype apart
            let off = format!("calma {name} {} {}", l.gds.layer, l.gds.datatype + 1);
            assert!(!tech.lines().any(|t| t.trim() == off), "`{off}` too");
        }
    }
}
