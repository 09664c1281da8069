//! A met3/met4 trunk planner for cells wired as the VCO is (`mos::route::Routes`): every terminal is lifted to met3 at a
//! landing, each net has one met4 trunk, and a met3 drop runs from each landing to its net's trunk. A landing may
//! have alternatives (another copy's gate on its track, another column on its strap, another point of a rail);
//! the planner picks one of each landing's alternatives and a y for each net's trunk so that no met3 or met4
//! shapes of different nets come closer than met3.2/met4.2, by coordinate descent in a fixed order (ties keep the
//! current choice, so a plan is reproducible), with the drops' total length as the tie-breaker. A plan that keeps
//! a conflict is an error naming the nets and where; `draw` then draws the chosen plan into a cell and records its
//! shapes in `Routes`, whose own check runs again on the drawing.

use super::route::{Routes, SPACE, W};
use layout::{Cell, Layer, Rect};
use sky130::contacts;
use sky130::layers;

/// One way to reach met3 at a terminal: the point, and whether it is a met1 pad (via1 and via2 drawn there) or
/// met2 already (a strap or a gate track: via2 only).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Lift {
    pub p: (i32, i32),
    pub via1: bool,
}

/// A terminal of a net and its alternatives.
#[derive(Clone, Debug)]
pub struct Landing {
    pub net: String,
    pub cands: Vec<Lift>,
}

/// How a net ends: a met4 trunk at a y the planner picks (within `ys`), optionally reaching extra x points where a
/// via3 and a via2 take it down to a met2 pin (`reach`); or no trunk, its one landing dropped to a fixed y where
/// the caller lands a via2 (`fixed`).
#[derive(Clone, Debug)]
pub struct NetSpec {
    pub net: String,
    pub fixed: Option<i32>,
    pub reach: Vec<i32>,
}

/// The planner's choice: a candidate index a landing, a trunk y a net (in `nets` order).
#[derive(Clone, Debug)]
pub struct Plan {
    pub pick: Vec<usize>,
    pub y: Vec<i32>,
}

const H: i32 = W / 2;

fn sq(p: (i32, i32)) -> Rect {
    Rect::centered(p.0, p.1, W, W)
}

fn close(a: &Rect, b: &Rect) -> bool {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1);
    dx < SPACE && dy < SPACE
}

struct Model<'a> {
    land: &'a [Landing],
    nets: &'a [NetSpec],
    fixed: &'a [(String, Layer, Rect)],
    /// the landings of each net
    of: Vec<Vec<usize>>,
}

impl Model<'_> {
    /// The met3 and met4 shapes of net n under a plan.
    fn shapes(&self, n: usize, pick: &[usize], y: &[i32]) -> Vec<(Layer, Rect)> {
        let ty = y[n];
        let mut v = Vec::new();
        let (mut x0, mut x1) = (i32::MAX, i32::MIN);
        for &i in &self.of[n] {
            let p = self.land[i].cands[pick[i]].p;
            v.push((layers::MET3, Rect::new(p.0 - H, p.1.min(ty) - H, p.0 + H, p.1.max(ty) + H)));
            x0 = x0.min(p.0);
            x1 = x1.max(p.0);
        }
        if self.nets[n].fixed.is_none() {
            for &x in &self.nets[n].reach {
                v.push((layers::MET3, sq((x, ty))));
                x0 = x0.min(x);
                x1 = x1.max(x);
            }
            if x0 <= x1 {
                v.push((layers::MET4, Rect::new(x0 - H, ty - H, x1 + H, ty + H)));
            }
        }
        v
    }
    /// Conflicts of net n's shapes with every other net's (given) and the fixed shapes, and its drops' length.
    /// `fixed` holds the fixed shapes within reach of the net (`descend` leaves out the others, which no shape of
    /// the net can come close to).
    fn cost(
        &self,
        n: usize,
        mine: &[(Layer, Rect)],
        others: &[(usize, Layer, Rect)],
        fixed: &[&(String, Layer, Rect)],
        pick: &[usize],
        y: &[i32],
    ) -> i64 {
        let mut k = 0i64;
        for (l, r) in mine {
            // the rectangles' distance first: the cheap test, which rules out nearly every pair before the
            // layers' and nets' names are compared
            for (m, lo, ro) in others {
                if close(r, ro) && *m != n && lo == l {
                    k += 1;
                }
            }
            for (net, lo, ro) in fixed {
                if close(r, ro) && lo == l && *net != self.nets[n].net {
                    k += 1;
                }
            }
        }
        let len: i64 = self.of[n].iter().map(|&i| (self.land[i].cands[pick[i]].p.1 - y[n]).abs() as i64).sum();
        k * 1_000_000_000 + len
    }
    /// Every pair of shapes of different nets too close (with a fixed shape: the net's index twice), and where.
    fn conflicts(&self, pick: &[usize], y: &[i32]) -> Vec<(usize, usize, String)> {
        let all = self.all(pick, y);
        let mut bad = Vec::new();
        for (i, (n, l, r)) in all.iter().enumerate() {
            for (m, lo, ro) in &all[i + 1..] {
                if close(r, ro) && n != m && l == lo {
                    let w =
                        format!("{l} of net {} at {r:?} and of net {} at {ro:?}", self.nets[*n].net, self.nets[*m].net);
                    bad.push((*n, *m, w));
                }
            }
            for (net, lo, ro) in self.fixed {
                if close(r, ro) && l == lo && *net != self.nets[*n].net {
                    bad.push((*n, *n, format!("{l} of net {} at {r:?} and of net {net} at {ro:?}", self.nets[*n].net)));
                }
            }
        }
        bad
    }
    fn all(&self, pick: &[usize], y: &[i32]) -> Vec<(usize, Layer, Rect)> {
        (0..self.nets.len()).flat_map(|n| self.shapes(n, pick, y).into_iter().map(move |(l, r)| (n, l, r))).collect()
    }
}

/// Restarts after a descent that keeps conflicts.
const RESTARTS: usize = 100;

/// Coordinate descent: each net's trunk y, then its landings' alternatives, in order, until nothing changes.
fn descend(md: &Model, pick: &mut [usize], y: &mut [i32], ys: (i32, i32), step: i32) {
    let (land, nets) = (md.land, md.nets);
    for _sweep in 0..40 {
        let mut changed = false;
        for n in 0..nets.len() {
            // only shapes within reach of any of this net's alternatives can conflict with it
            let xs =
                md.of[n].iter().flat_map(|&i| land[i].cands.iter().map(|c| c.p.0)).chain(nets[n].reach.iter().copied());
            let (lo, hi) = xs.fold((i32::MAX, i32::MIN), |(a, b), x| (a.min(x), b.max(x)));
            let (lo, hi) = (lo.saturating_sub(W + SPACE), hi.saturating_add(W + SPACE));
            let others: Vec<(usize, Layer, Rect)> =
                md.all(pick, y).into_iter().filter(|(m, _, r)| *m != n && r.x1 >= lo && r.x0 <= hi).collect();
            let fixed: Vec<&(String, Layer, Rect)> =
                md.fixed.iter().filter(|(_, _, r)| r.x1 >= lo && r.x0 <= hi).collect();
            // the net's trunk
            if nets[n].fixed.is_none() {
                let mut best = (md.cost(n, &md.shapes(n, pick, y), &others, &fixed, pick, y), y[n]);
                let mut t = ys.0;
                while t <= ys.1 {
                    let mut y2 = y.to_vec();
                    y2[n] = t;
                    let c = md.cost(n, &md.shapes(n, pick, &y2), &others, &fixed, pick, &y2);
                    if c < best.0 {
                        best = (c, t);
                    }
                    t += step;
                }
                if best.1 != y[n] {
                    y[n] = best.1;
                    changed = true;
                }
            }
            // its landings' alternatives
            for &i in &md.of[n].clone() {
                let mut best = (md.cost(n, &md.shapes(n, pick, y), &others, &fixed, pick, y), pick[i]);
                for k in 0..land[i].cands.len() {
                    let mut p2 = pick.to_vec();
                    p2[i] = k;
                    let c = md.cost(n, &md.shapes(n, &p2, y), &others, &fixed, &p2, y);
                    if c < best.0 {
                        best = (c, k);
                    }
                }
                if best.1 != pick[i] {
                    pick[i] = best.1;
                    changed = true;
                }
            }
        }
        if !changed {
            break;
        }
    }
}

/// Picks each landing's alternative and each net's trunk y (on a `step` grid within `ys`).
pub fn plan(
    land: &[Landing],
    nets: &[NetSpec],
    fixed: &[(String, Layer, Rect)],
    ys: (i32, i32),
    step: i32,
) -> Result<Plan, String> {
    let mut of = vec![Vec::new(); nets.len()];
    for (i, l) in land.iter().enumerate() {
        let n = nets
            .iter()
            .position(|s| s.net == l.net)
            .ok_or_else(|| format!("trunks: landing of net {} and no such net (a routing plan bug)", l.net))?;
        if l.cands.is_empty() {
            return Err(format!("trunks: a landing of net {} has no alternative (a routing plan bug)", l.net));
        }
        of[n].push(i);
    }
    let md = Model { land, nets, fixed, of };
    let mut pick = vec![0usize; land.len()];
    // start: each trunk at the middle of its landings' first alternatives
    let mut y: Vec<i32> = (0..nets.len())
        .map(|n| {
            if let Some(f) = nets[n].fixed {
                return f;
            }
            let v: Vec<i32> = md.of[n].iter().map(|&i| land[i].cands[0].p.1).collect();
            let mid = if v.is_empty() { ys.0 } else { v.iter().sum::<i32>() / v.len() as i32 };
            (mid - mid.rem_euclid(step)).clamp(ys.0, ys.1)
        })
        .collect();
    descend(&md, &mut pick, &mut y, ys, step);
    // a descent that keeps conflicts starts again with the conflicting nets' trunks moved (a fixed sequence, so
    // the plan is reproducible); the best plan is kept
    let mut best = (md.conflicts(&pick, &y).len(), pick.clone(), y.clone());
    let mut seed: u64 = 0x2545_f491_4f6c_dd1d;
    for _ in 0..RESTARTS {
        if best.0 == 0 {
            break;
        }
        let (mut pick2, mut y2) = (best.1.clone(), best.2.clone());
        let bad: Vec<usize> = md.conflicts(&pick2, &y2).iter().flat_map(|b| [b.0, b.1]).collect();
        let mut next = || {
            seed = seed.wrapping_mul(6_364_136_223_846_793_005).wrapping_add(1_442_695_040_888_963_407);
            seed >> 33
        };
        for n in bad {
            if nets[n].fixed.is_none() {
                let k = (next() % (((ys.1 - ys.0) / step + 1) as u64)) as i32;
                y2[n] = ys.0 + k * step;
            }
            for &i in &md.of[n] {
                pick2[i] = (next() % land[i].cands.len() as u64) as usize;
            }
        }
        descend(&md, &mut pick2, &mut y2, ys, step);
        let k = md.conflicts(&pick2, &y2).len();
        if k < best.0 {
            best = (k, pick2, y2);
        }
    }
    let (_, pick, y) = best;
    let bad: Vec<String> = md.conflicts(&pick, &y).into_iter().map(|b| b.2).collect();
    if !bad.is_empty() {
        return Err(format!(
            "trunks: no plan keeps met3/met4 {SPACE} nm apart; {} conflicts left: {} (move a device or give a \
             landing more alternatives)",
            bad.len(),
            bad.iter().take(4).cloned().collect::<Vec<_>>().join("; ")
        ));
    }
    Ok(Plan { pick, y })
}

/// Least distance between two via cuts' centres of one net that are not the same cut: closer ones would break
/// via2.2/via3.2 (0.2 um between 0.2 um cuts), so a second via3 that close to one already on the trunk is left
/// out (their met3 drops overlap there anyway), and two lifts that close are a plan error.
const CUT_PITCH: i32 = 400;

/// Draws a plan: each chosen lift (via1 when on a pad, via2), its drop, the trunks with their via3s, and the
/// reach points' via3 and via2 (the caller draws the met2 pin there). Nets with a fixed end get their drop only.
pub fn draw(c: &mut Cell, r: &mut Routes, land: &[Landing], nets: &[NetSpec], p: &Plan) -> Result<(), String> {
    let near = |a: (i32, i32), b: (i32, i32)| (a.0 - b.0).abs() < CUT_PITCH && (a.1 - b.1).abs() < CUT_PITCH;
    for (n, s) in nets.iter().enumerate() {
        let ty = p.y[n];
        let (mut x0, mut x1) = (i32::MAX, i32::MIN);
        let mut lifts: Vec<(i32, i32)> = Vec::new();
        let mut via3s: Vec<(i32, i32)> = Vec::new();
        for (i, l) in land.iter().enumerate().filter(|(_, l)| l.net == s.net) {
            let lift = l.cands[p.pick[i]];
            x0 = x0.min(lift.p.0);
            x1 = x1.max(lift.p.0);
            if lifts.contains(&lift.p) {
                continue;
            }
            if let Some(q) = lifts.iter().find(|q| near(**q, lift.p)) {
                return Err(format!(
                    "trunks: two lifts of net {} at {q:?} and {:?} are closer than {CUT_PITCH} nm (give one other \
                     alternatives)",
                    s.net, lift.p
                ));
            }
            lifts.push(lift.p);
            if lift.via1 {
                contacts::via1(c, lift.p.0, lift.p.1);
            }
            contacts::via2(c, lift.p.0, lift.p.1);
            r.pad3(&s.net, lift.p);
            r.drop3(c, &s.net, lift.p.0, lift.p.1, ty);
            if s.fixed.is_none() && !via3s.iter().any(|q| near(*q, (lift.p.0, ty))) {
                r.via3(c, &s.net, (lift.p.0, ty));
                via3s.push((lift.p.0, ty));
            }
        }
        if s.fixed.is_none() {
            for &x in &s.reach {
                r.via3(c, &s.net, (x, ty));
                contacts::via2(c, x, ty);
                x0 = x0.min(x);
                x1 = x1.max(x);
            }
            if x0 <= x1 {
                r.trunk(c, &s.net, ty, x0, x1);
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lift(x: i32, y: i32) -> Lift {
        Lift { p: (x, y), via1: false }
    }

    #[test]
    fn two_nets_side_by_side_get_apart() {
        // a and b land 600 nm apart in x at the same two heights: one trunk each; b's second landing has an
        // alternative far away, which the plan must take (its first crosses a's drop)
        let land = vec![
            Landing { net: "a".into(), cands: vec![lift(0, 0)] },
            Landing { net: "a".into(), cands: vec![lift(0, 5000)] },
            Landing { net: "b".into(), cands: vec![lift(3000, 2000)] },
            Landing { net: "b".into(), cands: vec![lift(600, 3000), lift(6000, 3000)] },
        ];
        let nets = vec![
            NetSpec { net: "a".into(), fixed: None, reach: vec![] },
            NetSpec { net: "b".into(), fixed: None, reach: vec![] },
        ];
        let p = plan(&land, &nets, &[], (0, 6000), 100).unwrap();
        assert_eq!(p.pick[3], 1);
        let mut c = Cell::new("t");
        let mut r = Routes::default();
        draw(&mut c, &mut r, &land, &nets, &p).unwrap();
        r.check("t").unwrap();
        // with no way out it says so
        let land2 = vec![
            Landing { net: "a".into(), cands: vec![lift(0, 0)] },
            Landing { net: "a".into(), cands: vec![lift(0, 5000)] },
            Landing { net: "b".into(), cands: vec![lift(600, 2500)] },
        ];
        let e = plan(&land2, &nets, &[], (0, 6000), 100).unwrap_err();
        assert!(e.contains("conflicts left") && e.contains("of net a") && e.contains("of net b"), "{e}");
    }

    #[test]
    fn a_fixed_end_drops_to_its_y_without_a_trunk() {
        let land = vec![Landing { net: "t".into(), cands: vec![lift(0, 5000)] }];
        let nets = vec![NetSpec { net: "t".into(), fixed: Some(300), reach: vec![] }];
        let p = plan(&land, &nets, &[], (0, 6000), 100).unwrap();
        assert_eq!(p.y, vec![300]);
        let mut c = Cell::new("t");
        let mut r = Routes::default();
        draw(&mut c, &mut r, &land, &nets, &p).unwrap();
        assert!(r.shapes.iter().all(|s| s.1 == layers::MET3));
        assert!(r.shapes.iter().any(|s| s.2 == Rect::new(-250, 50, 250, 5250)), "{:?}", r.shapes);
        // a fixed shape of another net in the way is a conflict the plan names
        let wall = vec![("u".to_string(), layers::MET3, Rect::new(-100, 2000, 100, 2200))];
        let e = plan(&land, &nets, &wall, (0, 6000), 100).unwrap_err();
        assert!(e.contains("of net t") && e.contains("of net u"), "{e}");
    }
}
