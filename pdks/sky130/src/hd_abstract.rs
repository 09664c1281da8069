//! The few shapes of the kit's sc_hd abstracts (`libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`) a router
//! needs to reach a cell placed by reference: each signal pin's shapes (li1, or met1 for the flip-flops' RESET_B)
//! and the cell's met1 obstructions (the flip-flops' internal met1), in nm in the cell's own frame. The supply
//! rails are the same in every cell (met1 VGND -0.24..0.24 um, VPWR 2.48..2.96 um, the cell's whole width): see
//! `rails`. Copied as data, not read at run time; a test holds them to the kit's LEF where the kit is installed.

use crate::layers;
use crate::stdcells::{HD_ROW_NM, HdCell};
use layout::{Layer, Rect};

/// One signal pin of an sc_hd cell: its layer and its shapes, `[x0, y0, x1, y1]` nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct HdPinShapes {
    pub pin: &'static str,
    pub layer: Layer,
    pub rects: &'static [[i32; 4]],
}

/// The abstract of one sc_hd cell as far as routing to it goes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct HdAbstract {
    pub short: &'static str,
    pub pins: &'static [HdPinShapes],
    pub met1_obs: &'static [[i32; 4]],
}

/// The met1 supply rails' half-height about the row's edges (the LEF's VGND -0.24..0.24, VPWR 2.48..2.96 um).
pub const RAIL_HALF_NM: i32 = 240;

impl HdAbstract {
    /// The shapes of `pin`, or an error naming the cell, the pin and the fix.
    pub fn pin(&self, pin: &str) -> Result<&HdPinShapes, String> {
        self.pins.iter().find(|p| p.pin == pin).ok_or_else(|| {
            format!(
                "sc_hd cell {} has no signal pin {pin} in pdks/sky130 HD_ABSTRACTS: add its LEF shapes there",
                self.short
            )
        })
    }
    /// The rails (VGND, VPWR) of a cell `width` nm wide, met1, in the cell's frame.
    pub fn rails(width: i32) -> [(&'static str, Rect); 2] {
        [
            ("VGND", Rect::new(0, -RAIL_HALF_NM, width, RAIL_HALF_NM)),
            ("VPWR", Rect::new(0, HD_ROW_NM - RAIL_HALF_NM, width, HD_ROW_NM + RAIL_HALF_NM)),
        ]
    }
}

/// A `[x0, y0, x1, y1]` of the table as a rectangle.
pub fn rect(r: &[i32; 4]) -> Rect {
    Rect::new(r[0], r[1], r[2], r[3])
}

/// The abstract of every cell in `stdcells::HD_CELLS`.
pub const HD_ABSTRACTS: &[HdAbstract] = &[
    HdAbstract {
        short: "dfrbp_1",
        pins: &[
            HdPinShapes { pin: "CLK", layer: layers::LI, rects: &[[90, 975, 440, 1625]] },
            HdPinShapes { pin: "D", layer: layers::LI, rects: &[[1355, 1665, 1680, 2450], [1415, 615, 1875, 1665]] },
            HdPinShapes {
                pin: "RESET_B",
                layer: layers::MET1,
                rects: &[
                    [7045, 965, 7335, 1280],
                    [3745, 920, 4395, 965],
                    [7045, 920, 7635, 965],
                    [3745, 780, 7635, 920],
                    [3745, 735, 4395, 780],
                    [7345, 735, 7635, 780],
                ],
            },
            HdPinShapes { pin: "Q", layer: layers::LI, rects: &[[8600, 1455, 9005, 2465], [8675, 275, 9005, 1455]] },
            HdPinShapes {
                pin: "Q_N",
                layer: layers::LI,
                rects: &[[10180, 1445, 10435, 2325], [10225, 795, 10435, 1445], [10180, 265, 10435, 795]],
            },
        ],
        met1_obs: &[
            [955, 1940, 1245, 1985],
            [2845, 1940, 3135, 1985],
            [5965, 1940, 6255, 1985],
            [955, 1800, 6255, 1940],
            [955, 1755, 1245, 1800],
            [2845, 1755, 3135, 1800],
            [5965, 1755, 6255, 1800],
            [550, 1260, 840, 1305],
            [2385, 1260, 2675, 1305],
            [5965, 1260, 6255, 1305],
            [550, 1120, 6255, 1260],
            [550, 1075, 840, 1120],
            [2385, 1075, 2675, 1120],
            [5965, 1075, 6255, 1120],
        ],
    },
    HdAbstract {
        short: "dfxbp_1",
        pins: &[
            HdPinShapes { pin: "CLK", layer: layers::LI, rects: &[[90, 975, 440, 1625]] },
            HdPinShapes { pin: "D", layer: layers::LI, rects: &[[1370, 715, 1650, 1665]] },
            HdPinShapes {
                pin: "Q",
                layer: layers::LI,
                rects: &[
                    [6890, 1575, 7220, 2420],
                    [6890, 1495, 7300, 1575],
                    [7065, 1445, 7300, 1495],
                    [7110, 865, 7300, 1445],
                    [7055, 825, 7300, 865],
                    [6900, 740, 7300, 825],
                    [6900, 305, 7230, 740],
                ],
            },
            HdPinShapes {
                pin: "Q_N",
                layer: layers::LI,
                rects: &[[8315, 1480, 8650, 2465], [8415, 910, 8650, 1480], [8395, 255, 8650, 910]],
            },
        ],
        met1_obs: &[
            [570, 1940, 860, 1985],
            [2670, 1940, 2960, 1985],
            [4240, 1940, 4530, 1985],
            [570, 1800, 4530, 1940],
            [570, 1755, 860, 1800],
            [2670, 1755, 2960, 1800],
            [4240, 1755, 4530, 1800],
            [965, 1600, 1255, 1645],
            [2155, 1600, 2445, 1645],
            [4675, 1600, 4965, 1645],
            [965, 1460, 4965, 1600],
            [965, 1415, 1255, 1460],
            [2155, 1415, 2445, 1460],
            [4675, 1415, 4965, 1460],
        ],
    },
    HdAbstract {
        short: "nand2_1",
        pins: &[
            HdPinShapes { pin: "A", layer: layers::LI, rects: &[[940, 1075, 1275, 1325]] },
            HdPinShapes { pin: "B", layer: layers::LI, rects: &[[95, 1055, 430, 1325]] },
            HdPinShapes {
                pin: "Y",
                layer: layers::LI,
                rects: &[[535, 1485, 865, 2465], [600, 885, 770, 1485], [600, 255, 1295, 885]],
            },
        ],
        met1_obs: &[],
    },
    HdAbstract {
        short: "inv_2",
        pins: &[
            HdPinShapes { pin: "A", layer: layers::LI, rects: &[[105, 1075, 435, 1325]] },
            HdPinShapes {
                pin: "Y",
                layer: layers::LI,
                rects: &[[525, 1485, 855, 2465], [605, 885, 855, 1485], [525, 255, 855, 885]],
            },
        ],
        met1_obs: &[],
    },
    HdAbstract {
        short: "inv_8",
        pins: &[
            HdPinShapes { pin: "A", layer: layers::LI, rects: &[[680, 1075, 3535, 1325]] },
            HdPinShapes {
                pin: "Y",
                layer: layers::LI,
                rects: &[
                    [680, 1665, 1010, 2465],
                    [1520, 1665, 1850, 2465],
                    [2360, 1665, 2690, 2465],
                    [3200, 1665, 3530, 2465],
                    [85, 1495, 4055, 1665],
                    [85, 905, 430, 1495],
                    [3735, 905, 4055, 1495],
                    [85, 715, 4055, 905],
                    [680, 255, 1010, 715],
                    [1520, 255, 1850, 715],
                    [2360, 255, 2690, 715],
                    [3200, 255, 3530, 715],
                ],
            },
        ],
        met1_obs: &[],
    },
    HdAbstract {
        short: "buf_8",
        pins: &[
            HdPinShapes { pin: "A", layer: layers::LI, rects: &[[140, 1075, 1240, 1275]] },
            HdPinShapes {
                pin: "X",
                layer: layers::LI,
                rects: &[
                    [1855, 1615, 2025, 2465],
                    [2695, 1615, 2865, 2465],
                    [3535, 1615, 3705, 2465],
                    [4375, 1615, 4545, 2465],
                    [1855, 1445, 4545, 1615],
                    [4290, 905, 4545, 1445],
                    [1855, 735, 4545, 905],
                    [1855, 255, 2025, 735],
                    [2695, 255, 2865, 735],
                    [3535, 255, 3705, 735],
                    [4375, 255, 4545, 735],
                ],
            },
        ],
        met1_obs: &[],
    },
    HdAbstract {
        short: "conb_1",
        pins: &[
            HdPinShapes { pin: "HI", layer: layers::LI, rects: &[[85, 255, 605, 1740]] },
            HdPinShapes { pin: "LO", layer: layers::LI, rects: &[[775, 915, 1295, 2465]] },
        ],
        met1_obs: &[],
    },
    HdAbstract { short: "tapvpwrvgnd_1", pins: &[], met1_obs: &[] },
];

/// The abstract of `cell`, or an error naming it and the fix.
pub fn hd_abstract(cell: &HdCell) -> Result<&'static HdAbstract, String> {
    HD_ABSTRACTS.iter().find(|a| a.short == cell.short).ok_or_else(|| {
        format!(
            "sc_hd cell {} has no abstract in pdks/sky130 HD_ABSTRACTS: copy its pins' and met1 OBS shapes from the \
             kit's LEF there",
            cell.short
        )
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stdcells::HD_CELLS;

    #[test]
    fn every_table_cell_has_its_signal_pins_and_nothing_else() {
        for c in HD_CELLS {
            let a = hd_abstract(c).unwrap();
            let want: Vec<&str> = c.pins.iter().map(|p| p.0).filter(|p| !HdCell::is_supply(p)).collect();
            let got: Vec<&str> = a.pins.iter().map(|p| p.pin).collect();
            assert_eq!(got, want, "{}", c.short);
            for p in a.pins {
                assert!(p.layer == layers::LI || p.layer == layers::MET1, "{} {}", c.short, p.pin);
                for r in p.rects.iter().chain(a.met1_obs) {
                    assert!(r[0] < r[2] && r[1] < r[3] && r[2] <= c.width_nm() && r[3] <= HD_ROW_NM, "{r:?}");
                    assert!(r.iter().all(|v| v % crate::GRID == 0), "{} {r:?} off the grid", c.short);
                }
            }
        }
        assert!(HD_ABSTRACTS[0].pin("CLK").is_ok());
        assert!(HD_ABSTRACTS[0].pin("X").unwrap_err().contains("no signal pin X"));
    }

    /// The LEF's rectangles of one section (a pin's PORT, or OBS) on `layer`, nm.
    fn lef_rects(section: &str, layer: &str) -> Vec<[i32; 4]> {
        let mut on = false;
        let mut out = Vec::new();
        for l in section.lines().map(str::trim) {
            if let Some(rest) = l.strip_prefix("LAYER ") {
                on = rest.trim_end_matches(" ;").trim() == layer;
            } else if let (true, Some(rest)) = (on, l.strip_prefix("RECT ")) {
                let v: Vec<i32> = rest
                    .trim_end_matches(" ;")
                    .split_whitespace()
                    .map(|t| (t.parse::<f64>().expect("a LEF number") * 1000.0).round() as i32)
                    .collect();
                out.push([v[0], v[1], v[2], v[3]]);
            }
        }
        out
    }

    /// The table against the kit's LEF; without the kit the test fails with `nokit:`.
    #[test]
    fn the_table_matches_the_kits_lef() {
        let lef = crate::kit::read_for_test("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        for a in HD_ABSTRACTS {
            let name = format!("sky130_fd_sc_hd__{}", a.short);
            let start = lef.find(&format!("MACRO {name}\n")).unwrap_or_else(|| panic!("{name} not in the LEF"));
            let end = start + lef[start..].find(&format!("END {name}\n")).expect("the macro's END");
            let m = &lef[start..end];
            for p in a.pins {
                let at = m.find(&format!("  PIN {}\n", p.pin)).unwrap_or_else(|| panic!("{name} {}", p.pin));
                let to = at + m[at..].find(&format!("  END {}\n", p.pin)).expect("the pin's END");
                let lname = p.layer.lef.expect("a routable layer");
                assert_eq!(lef_rects(&m[at..to], lname), p.rects, "{name} {}", p.pin);
                // and nothing of the pin on another layer
                let other = if lname == "li1" { "met1" } else { "li1" };
                assert!(lef_rects(&m[at..to], other).is_empty(), "{name} {} has {other} shapes too", p.pin);
            }
            let obs = m.find("  OBS\n").map(|o| &m[o..]).unwrap_or("");
            assert_eq!(lef_rects(obs, "met1"), a.met1_obs, "{name} met1 OBS");
        }
    }
}
