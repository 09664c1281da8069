//! Contacts and via stacks, each drawn with the enclosures of `rules`.

use crate::layers;
use crate::rules::*;
use layout::{Cell, Layer, Rect};

/// licon on poly at (cx, cy) with its npc, and an li pad over it.
pub fn poly_contact(c: &mut Cell, cx: i32, cy: i32) {
    c.rect(layers::LICON, Rect::centered(cx, cy, LICON, LICON));
    c.rect(layers::NPC, Rect::centered(cx, cy, LICON + 2 * NPC_ENC_LICON, LICON + 2 * NPC_ENC_LICON));
    c.rect(layers::LI, Rect::centered(cx, cy, LI_PAD, LI_PAD));
}

/// A square cut centred on (cx, cy) with a square pad of the layer below and of the layer above.
fn cut(c: &mut Cell, cx: i32, cy: i32, below: (Layer, i32), cut: (Layer, i32), above: (Layer, i32)) {
    for (layer, size) in [below, cut, above] {
        c.rect(layer, Rect::centered(cx, cy, size, size));
    }
}

/// mcon with an li pad under it and a met1 pad over it.
pub fn mcon(c: &mut Cell, cx: i32, cy: i32) {
    cut(c, cx, cy, (layers::LI, LI_PAD), (layers::MCON, MCON), (layers::MET1, MET1_PAD));
}

/// via1 with met1 and met2 pads.
pub fn via1(c: &mut Cell, cx: i32, cy: i32) {
    cut(c, cx, cy, (layers::MET1, MET1_PAD), (layers::VIA1, VIA1), (layers::MET2, MET2_PAD));
}

/// via2 with met2 and met3 pads.
pub fn via2(c: &mut Cell, cx: i32, cy: i32) {
    cut(c, cx, cy, (layers::MET2, MET2_PAD), (layers::VIA2, VIA2), (layers::MET3, MET3_PAD));
}

/// via3 with met3 and met4 pads (on a MiM top plate the capacitor cell draws its via3 without met3).
pub fn via3(c: &mut Cell, cx: i32, cy: i32) {
    cut(c, cx, cy, (layers::MET3, MET3_PAD), (layers::VIA3, VIA3), (layers::MET4, MET3_PAD));
}

/// Where a column of licons fits in a diffusion strip from y0 to y1: (first licon's bottom, count, span).
fn licon_column(y0: i32, y1: i32) -> (i32, i32, i32) {
    let room = y1 - y0 - 2 * DIFF_ENC_LICON;
    let n = ((room - LICON) / (LICON + LICON_SP) + 1).max(1);
    let used = n * LICON + (n - 1) * LICON_SP;
    let start = y0 + (y1 - y0 - used) / 2;
    (start - start.rem_euclid(GRID), n, used)
}

/// A column of licons in a diffusion strip between y0 and y1 at x centre `cx`, covered by li (li.5: 0.08 round).
pub fn diff_contacts(c: &mut Cell, cx: i32, y0: i32, y1: i32) {
    let (start, n, used) = licon_column(y0, y1);
    for i in 0..n {
        let y = start + i * (LICON + LICON_SP);
        c.rect(layers::LICON, Rect::new(cx - LICON / 2, y, cx + LICON / 2, y + LICON));
    }
    c.rect(layers::LI, Rect::new(cx - LI_PAD / 2, start - 80, cx + LI_PAD / 2, start + used + 80));
}

/// The centre y of the bottom and top licon `diff_contacts` draws (for landing an mcon on one).
pub fn diff_contact_ends(y0: i32, y1: i32) -> (i32, i32) {
    let (start, _, used) = licon_column(y0, y1);
    (start + LICON / 2, start + used - LICON / 2)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn contacts_are_on_grid() {
        let mut c = Cell::new("t");
        for (i, w) in [420, 500, 1800, 1620].into_iter().enumerate() {
            let x = 1000 * i as i32;
            diff_contacts(&mut c, x + 145, 0, w);
            let (lo, hi) = diff_contact_ends(0, w);
            assert!(lo <= hi && lo > 0 && hi < w, "{w}: {lo} {hi}");
        }
        poly_contact(&mut c, 0, -400);
        for v in [mcon, via1, via2, via3] {
            v(&mut c, 500, 500);
        }
        assert!(c.off_grid(GRID).is_empty(), "{:?}", c.off_grid(GRID));
    }
}
