//! The block: skaff_shift16, a 16-bit scan shift register of SKAFF flops and kit glue, built by
//! ORFS (block/), timed, checked by the kit's DRC and LVS, extracted and run in ngspice. This module holds what the
//! block's Makefile and tests ask of Rust: the spec comparison of the block's constraint files,
//! the LVS schematic, each timing corner's SPEF, the STA verdict over the corners, the flops
//! under the grid's stripes, the extracted shift bench and reports/block.md.

pub mod constraints;
pub mod report;
pub mod schematic;
pub mod shift;
pub mod spef;
pub mod sta;
pub mod stripes;

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::Spec;
use std::path::{Path, PathBuf};

/// Flops in the block (block/src/skaff_shift16.v).
pub const BITS: usize = 16;
/// The block's top module.
pub const TOP: &str = "skaff_shift16";
/// The SKAFF cells of the block (block/cells.mk SKAFF_CELLS; tests/block.rs compares the two).
pub const SKAFF_CELLS: [&str; 4] = ["sdfr_1", "dfre_1", "dfr_1", "dfrs_1"];
/// The register's reset value: the skaff_dfrs_1 bits (i mod 4 = 3) preset, the others cleared.
pub const RESET_VALUE: u32 = 0x8888;

/// The reset value, bit i at index i.
pub fn reset_value() -> Vec<bool> {
    (0..BITS).map(|i| RESET_VALUE >> i & 1 == 1).collect()
}

/// The routed block's placement and the masters it needs: its DEF, the LEFs defining them, its
/// flop cells.
#[derive(clap::Args, Debug)]
pub struct Routed {
    /// The routed DEF (ORFS 6_final.def).
    #[arg(long, value_name = "6_final.def")]
    def: PathBuf,
    /// A LEF defining masters of the block (their SIZE; for figures also the glue and the core
    /// site); repeat for several.
    #[arg(long, value_name = "CELL.lef", required = true)]
    lef: Vec<PathBuf>,
    /// A flop cell of the block; repeat for each.
    #[arg(long, value_name = "CELL", required = true)]
    cell: Vec<String>,
}

/// `skaff block <step>`: what block/Makefile asks of Rust.
#[derive(clap::Subcommand, Debug)]
pub enum Step {
    /// The block's SDC and corner-RC copies against spec/skaff.toml ([block]).
    CheckSpec {
        /// The block's folder [default: block/ of the repository]
        #[arg(long, value_name = "DIR")]
        dir: Option<PathBuf>,
    },
    /// The block's LVS schematic: its routed Verilog with the masters' CDL.
    Cdl {
        /// The routed netlist (ORFS 6_final.v).
        #[arg(long, value_name = "V")]
        verilog: PathBuf,
        /// CDL files of the cells the block uses, comma-separated (empty names are skipped).
        #[arg(long, value_name = "A.cdl,B.cdl")]
        masters: String,
        /// The CDL written.
        #[arg(short = 'o', value_name = "OUT.cdl")]
        out: PathBuf,
    },
    /// A timing corner's SPEF: every resistance and capacitance of the routed SPEF times the
    /// corner's RC scale (spec [block] corner_rc).
    Spef {
        /// The timing corner, e.g. ss_1p08V_125C.
        #[arg(long, value_name = "CORNER")]
        corner: String,
        /// The routed SPEF (ORFS 6_final.spef).
        #[arg(long, value_name = "IN.spef")]
        spef: PathBuf,
        /// The SPEF written.
        #[arg(short = 'o', value_name = "OUT.spef")]
        out: PathBuf,
    },
    /// The STA verdict over the timing corners: WNS and TNS, slew, capacitance, fanout violations,
    /// each naming its corner. Every corner of spec [block] corner_rc needs one report.
    CheckSta {
        /// A corner's OpenSTA report (block/scripts/sta.tcl); repeat for each corner.
        #[arg(long, value_name = "CORNER=REPORT", required = true)]
        report: Vec<String>,
    },
    /// The routed block's flops under the power grid's TopMetal1 stripes (at least one of each
    /// flop cell required).
    UnderStripe {
        #[command(flatten)]
        routed: Routed,
    },
    /// The extracted block shifting its pattern in ngspice at 0.3 V ([block.shift_0v3]).
    Shift {
        /// The extracted block netlist.
        #[arg(long, value_name = "X.spice")]
        netlist: PathBuf,
        /// The run folder.
        #[arg(long, value_name = "RUN")]
        dir: PathBuf,
        /// Planted fault: cut the D input of this instance (the check must then fail).
        #[arg(long, value_name = "CELL")]
        cut_d_of: Option<String>,
        /// Planted fault: expect bit N of the pattern flipped (the check must then fail).
        #[arg(long, value_name = "N")]
        flip_expected_bit: Option<usize>,
    },
    /// One build's figures for reports/block.md (area, WNS/TNS per corner, the 0.3 V shift),
    /// written as `name<TAB>value` lines.
    Figures {
        #[command(flatten)]
        routed: Routed,
        /// A corner's OpenSTA report, as corner=file; repeat for each corner, in order.
        #[arg(long, value_name = "CORNER=FILE", required = true)]
        report: Vec<String>,
        /// The extracted netlist the shift ran on.
        #[arg(long, value_name = "X.spice")]
        netlist: PathBuf,
        /// ngspice's output of the shift (shift.out).
        #[arg(long, value_name = "shift.out")]
        shift_out: PathBuf,
        /// The figures written.
        #[arg(short = 'o', value_name = "FIGURES.txt")]
        out: PathBuf,
    },
    /// reports/block.md from both builds' figures (block/run/skaff and block/run/kit,
    /// `make -C block figures [FLOP=kit]`): printed, or written with --write.
    Report {
        /// Write reports/block.md (else print it).
        #[arg(long)]
        write: bool,
    },
}

/// Writes `text` to `path` through a temporary name, so that no half-written file is left.
fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let tmp = PathBuf::from(format!("{}.tmp", path.display()));
    std::fs::write(&tmp, text)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

/// `skaff block <step>`.
pub fn cli(step: &Step) -> Result<()> {
    let spec = Spec::load()?;
    match step {
        Step::CheckSpec { dir } => {
            let dir = dir.clone().unwrap_or_else(|| crate::spec::repo_root().join("block"));
            let diffs = constraints::compare_dir(&spec, &dir)?;
            if !diffs.is_empty() {
                return Err(Error::Input(format!("block files differ from the spec:\n  {}", diffs.join("\n  "))));
            }
            println!("block constraints equal the spec: {} SDC values, corner-RC pairs", constraints::SDC_KEYS.len());
            Ok(())
        }
        Step::Cdl { verilog: vpath, masters: master_paths, out } => {
            let verilog = read(vpath)?;
            let module = schematic::parse_verilog(&verilog)?;
            let mut masters = Vec::new();
            for m in master_paths.split(',').filter(|m| !m.is_empty()) {
                masters.push(read(Path::new(m))?);
            }
            write_atomic(out, &schematic::to_cdl(&module, &masters)?)?;
            println!("{}: {} instances", out.display(), module.instances.len());
            Ok(())
        }
        Step::Spef { corner, spef: input, out } => {
            let scale = spef::corner_scale(&spec, corner)?;
            let s = spef::scale(&read(input)?, scale, &input.display().to_string())?;
            write_atomic(out, &s.text)?;
            println!("{}: {corner}, R and C x {scale}, {} nets, total C {:.6} -> {:.6}", out.display(), s.nets, s.total_cap_in, s.total_cap_out);
            Ok(())
        }
        Step::CheckSta { report } => {
            let mut reports = Vec::new();
            for r in report {
                let (corner, path) = r.split_once('=').ok_or_else(|| Error::Input(format!("--report {r}: not CORNER=REPORT")))?;
                reports.push((corner.to_string(), path.to_string(), read(Path::new(path))?));
            }
            let want: Vec<String> = spec.block_corner_rc()?.into_keys().collect();
            let corners = sta::read_corners(&reports, &want)?;
            print!("{}", corners.table());
            let v = corners.violations();
            if !v.is_empty() {
                return Err(Error::Tool(format!("STA fails at {}:\n  {}", corners.failing().join(", "), v.join("\n  "))));
            }
            println!("STA: every corner meets setup, hold and the limits ({})", want.join(", "));
            Ok(())
        }
        Step::UnderStripe { routed: Routed { def, lef, cell } } => {
            let lefs = lef.iter().map(|p| Ok((p.display().to_string(), read(p)?))).collect::<Result<Vec<_>>>()?;
            let cells = cell.iter().map(|c| Ok((c.clone(), stripes::macro_size_in(&lefs, c)?))).collect::<Result<Vec<_>>>()?;
            let checks = stripes::check_cells(&read(def)?, &cells)?;
            for check in &checks {
                println!("{}", check.summary());
            }
            stripes::require_each_cell_under_stripe(&checks)
        }
        Step::Figures { routed: Routed { def, lef, cell }, report: reports, netlist, shift_out, out } => {
            let rows = figures(&spec, def, lef, cell, reports, netlist, shift_out)?;
            write_atomic(out, &rows.iter().map(|(a, b)| format!("{a}\t{b}\n")).collect::<String>())?;
            println!("{}: {} figures", out.display(), rows.len());
            Ok(())
        }
        Step::Report { write } => {
            let root = crate::spec::repo_root();
            let builds = report::BUILDS.iter().map(|b| read_figures(&root.join("block/run").join(b).join("figures.txt"))).collect::<Result<Vec<_>>>()?;
            let text = report::render(&builds[0], &builds[1], spec.block_shift("shift_0v3")?.clock_hz)?;
            let text = report::stamp(&text, &report::inputs_digest(&root, &spec, &Kit::find(&spec)?)?);
            if *write {
                write_atomic(&root.join(report::REPORT), &text)?;
                println!("{}: written", report::REPORT);
            } else {
                print!("{text}");
            }
            Ok(())
        }
        Step::Shift { netlist, dir, cut_d_of, flip_expected_bit } => {
            let kit = Kit::find(&spec)?;
            let shift = spec.block_shift("shift_0v3")?;
            let mut netlist = netlist.clone();
            std::fs::create_dir_all(dir)?;
            if let Some(cell) = cut_d_of {
                let text = read(&netlist)?;
                let cut = shift::cut_instance_pin(&text, TOP, cell, "D", 1)?;
                netlist = dir.join(format!("{TOP}_cut.spice"));
                write_atomic(&netlist, &cut)?;
            }
            let r = shift::run(&kit, &shift, &netlist, TOP, &reset_value(), dir, *flip_expected_bit)?;
            println!("shift at {} V: {} samples, {} pattern bits checked at so, {} failures", shift.vdd, r.samples, r.so_bits_checked.len(), r.failures.len());
            for f in &r.failures {
                println!("  {f}");
            }
            if !r.failures.is_empty() {
                return Err(Error::Tool(format!("shift of {}: {} output(s) wrong over {} samples", shift.pattern, r.failures.len(), r.samples)));
            }
            Ok(())
        }
    }
}

/// One build's figures (`skaff block figures`).
fn figures(spec: &Spec, def: &Path, lefs: &[PathBuf], cells: &[String], reports: &[String], netlist: &Path, shift_out: &Path) -> Result<Vec<(String, String)>> {
    let lefs = lefs.iter().map(|p| Ok((p.display().to_string(), read(p)?))).collect::<Result<Vec<_>>>()?;
    let area = report::area(&read(def)?, &lefs, cells, "CoreSite", &["sg13g2_fill_"])?;
    let mut timing = Vec::new();
    for r in reports {
        let (corner, file) = r.split_once('=').ok_or_else(|| Error::Input(format!("--report {r}: want corner=file")))?;
        let s = sta::parse(&read(Path::new(file))?).map_err(|e| Error::Tool(format!("{file}: {e}")))?;
        timing.push((corner.to_string(), [s.setup_wns_ns, s.setup_tns_ns, s.hold_wns_ns, s.hold_tns_ns]));
    }
    let sh = spec.block_shift("shift_0v3")?;
    let bench = shift::bench_for(&sh, netlist, TOP, &reset_value())?;
    let r = shift::judge_output(&bench, &read(shift_out)?, sh.vdd, sh.pattern.len(), None)?;
    let cycles = bench.expect.iter().filter(|e| e.what.starts_with("edge ")).count();
    Ok(report::rows(&report::Build { area, timing, shift: [cycles, r.samples, bench.outputs.len(), r.so_bits_checked.len(), r.failures.len()] }))
}

/// `name<TAB>value` lines of a figures file.
fn read_figures(path: &Path) -> Result<Vec<(String, String)>> {
    read(path)?
        .lines()
        .map(|l| l.split_once('\t').map(|(a, b)| (a.to_string(), b.to_string())).ok_or_else(|| Error::Input(format!("{}: unparsed line '{l}'", path.display()))))
        .collect()
}

/// A file the step reads; the error names it.
fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error::Input(format!("{}: {e}", path.display())))
}
