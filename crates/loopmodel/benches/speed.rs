//! Speed of the time-domain simulator, as simulated microseconds per wall second (a benchmark, not a test: it
//! prints and gates nothing). The thesis' system model ran about 20,000 times faster than transistor level
//! (Allan thesis, section 3.6); transistor level here is about 15 s a simulated us for
//! a ring and a divider alone (KIT-NOTES), so 20,000 times that is about 1,300 simulated us a wall second.

use loopmodel::{design, thesis};
use std::time::Instant;

fn main() {
    let mut runs = Vec::new();
    for c in thesis::cases() {
        if c.name == "N=1" || c.name.contains("R x10, 20") || c.name.contains("unscaled, 20") {
            runs.push((c.name.clone(), c.sim.clone()));
        }
    }
    for (name, fref) in [("design point, 8 MHz", design::FREF_LO), ("design point, 16 MHz", design::FREF_HI)] {
        runs.push((name.to_string(), design::lock_sim(&design::POINT, fref, 0.0)));
    }
    for (name, sim) in runs {
        // repeat until a fixed count of runs, never a time
        let reps = 5;
        let t0 = Instant::now();
        let mut steps = 0;
        let mut sim_s = 0.0;
        for _ in 0..reps {
            let tr = sim.run().expect("the benchmark's runs stay within their step limits");
            steps += tr.steps;
            sim_s += tr.cycles.last().map_or(0.0, |c| c.t);
        }
        let wall = t0.elapsed().as_secs_f64();
        println!(
            "speed {name}: {:.0} simulated us per wall second ({:.1} us simulated, {} steps, {:.1} ms wall, {reps} runs)",
            sim_s * 1e6 / wall,
            sim_s * 1e6 / reps as f64,
            steps / reps,
            wall * 1e3 / reps as f64
        );
    }
}
