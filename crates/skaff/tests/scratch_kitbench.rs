// SCRATCH, not committed: the new cells' kit columns on the report's benches.
mod common;
use skaff::report::bench::{self, Drive, OnBench, SetupPoint};
use skaff::spec::repo_root;

#[test]
fn scratch() {
    let Some((spec, kit)) = common::spec_and_kit() else { return };
    let cells: Vec<String> = std::env::var("SCRATCH_CELLS").unwrap_or("dfrs_1,sdfr_1".into()).split(',').map(String::from).collect();
    for cell in cells {
        let dir = repo_root().join("build/scratch").join(&cell);
        let cols = skaff::report::kit::comparisons(&spec, &cell).unwrap();
        let mut exs = vec![];
        for c in &cols {
            println!("{cell}: {} {:?} next_state {} nets {:?}", c.name, c.role, c.function.next_state, c.parts[0].nets);
            let (ex, model) = skaff::report::kit::extract_circuit(&spec, &kit, c, &dir.join("kit").join(&c.name)).unwrap();
            exs.push((ex, model, c.function.clone()));
        }
        let drives: Vec<Drive> = cols.iter().map(|c| Drive::of(&c.name, &c.function).unwrap()).collect();
        let on: Vec<OnBench> = exs.iter().zip(&drives).zip(["b", "c"]).map(|((e, d), t)| OnBench { tag: t.into(), cell: &e.0, drive: d }).collect();
        let supplies = bench::supplies(&spec, "sensor-0v3").unwrap();
        let mut figs = vec![];
        for s in &supplies {
            let f = bench::run(&kit, &on, s, &dir.join(&s.corner.name)).unwrap();
            println!("{cell} {}: {:#?}", s.corner.name, f);
            figs.push(f);
        }
        for (k, (ex, _, _)) in exs.iter().enumerate() {
            for (si, f) in figs.iter().enumerate() {
                for (pin, delay) in &f[k].arcs {
                    let vdd = supplies[si].vdd();
                    let deck = std::fs::read_to_string(repo_root().join(format!("tests/cases/report/set_{}.sp", if vdd < 1.0 { "0p30" } else { "1p20" }))).unwrap();
                    let d = dir.join("hand").join(&ex.cell).join(format!("{vdd}"));
                    skaff::spice::prepare(&kit, &d).unwrap();
                    let dut = format!(".include {}\n.subckt dut Q CLK D RESET_B SET_B VDD VSS\n{}.ends\n", ex.spice.display(), ex.instance("1", |p| if ["Q", "CLK", "D", "RESET_B", "SET_B", "VDD", "VSS"].contains(&p) { p.to_string() } else { format!("nc_{p}") }));
                    std::fs::write(d.join("dut.spice"), dut).unwrap();
                    let o = skaff::spice::run(&kit, &d, "set.sp", &deck).unwrap();
                    println!("{cell} {} {pin} {vdd}: bench {delay:e} hand {:e} cleared {} set {}", ex.cell, o.get("set_rise").unwrap(), o.get("q_cleared").unwrap(), o.get("q_set").unwrap());
                }
            }
        }
        if std::env::var("SCRATCH_SETUP").is_ok() {
            let point = SetupPoint::at(&spec, &supplies[0]).unwrap();
            for (k, c) in on.iter().enumerate() {
                for srch in bench::setup_searches(&c.drive.function).unwrap() {
                    let b = &figs[0][k];
                    let r = bench::setup(&kit, c, &point, b.rise_s.max(b.fall_s), &srch, &dir.join("setup")).unwrap();
                    println!("{cell} {} setup {} {}: {:e} (ref {:?})", c.cell.cell, srch.pin, srch.rising, r.setup_s, r.reference_s);
                }
            }
        }
        if std::env::var("SCRATCH_MC").is_ok() {
            for (ex, model, f) in &exs {
                let opts = skaff::mc::McOptions { runs: 2, seed: spec.mc.seed, workers: 1, plant: None };
                let r = skaff::mc::run(&kit, ex, f, model, &skaff::mc::corner(&spec, spec.mc.vdd), &opts, &dir.join("mc").join(&ex.cell)).unwrap();
                println!("{cell} {}: {}", ex.cell, r.summary());
            }
        }
        if std::env::var("SCRATCH_FUNCTION").is_ok() {
            let slow = skaff::signoff::function::functional_corners(&spec, "sensor-0v3").unwrap().remove(0);
            for (ex, model, f) in &exs {
                let r = skaff::signoff::function::check(&kit, ex, f, model, &slow, &dir.join(format!("function_{}", ex.cell))).unwrap();
                println!("{cell} {}: {}", ex.cell, r.summary());
            }
        }
    }
}

#[test]
fn produce() {
    let Some((spec, kit)) = common::spec_and_kit() else { return };
    let cells: Vec<String> = std::env::var("SCRATCH_CELLS").unwrap_or("dfrs_1,sdfr_1".into()).split(',').map(String::from).collect();
    let workers = skaff::characterization::default_workers();
    let out = repo_root().join("build/scratch/produce");
    let ms = skaff::report::measure_cells(&spec, &kit, &cells, "sensor-0v3", workers, skaff::report::CellModel::View, &out).unwrap();
    let mut rows = vec![];
    for (c, m) in cells.iter().zip(&ms) {
        std::fs::write(out.join(format!("{c}.md")), skaff::report::report(&spec, m).render()).unwrap();
        let r = skaff::report::not_met(m);
        std::fs::write(out.join(format!("{c}.rows")), skaff::report::rows_text(&r).render()).unwrap();
        rows.extend(r);
        for s in &m.sides {
            for b in &s.benches {
                println!("{c} {}: arcs {:?}", s.name, b.arcs);
            }
        }
    }
}
