//! The block: a small shift register of SKAFF flops and kit glue, built by ORFS (block/), timed,
//! checked by the kit's DRC and LVS, extracted and run in ngspice. This module holds what the
//! block's Makefile and tests ask of Rust: the spec comparison of the block's constraint files,
//! the LVS schematic, the STA verdict, the flops under the grid's stripes and the extracted
//! shift bench.

pub mod constraints;
pub mod schematic;
pub mod shift;
pub mod sta;
pub mod stripes;

use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::spec::Spec;
use std::path::{Path, PathBuf};

/// Flops in the block (block/src/skaff_shift4.v).
pub const BITS: usize = 4;
/// The block's top module.
pub const TOP: &str = "skaff_shift4";

const USAGE: &str = "usage:
  skaff block check-spec [--dir block]
  skaff block cdl --verilog V --masters A.cdl,B.cdl -o OUT.cdl
  skaff block check-sta REPORT
  skaff block under-stripe --def 6_final.def --lef CELL.lef --cell CELL
  skaff block shift --netlist X.spice --dir RUN [--cut-d-of CELL] [--flip-expected-bit N]";

fn opt<'a>(args: &'a [String], name: &str) -> Option<&'a str> {
    args.windows(2).rev().find(|w| w[0] == format!("--{name}") || w[0] == format!("-{name}")).map(|w| w[1].as_str())
}

fn req<'a>(args: &'a [String], name: &str) -> Result<&'a str> {
    opt(args, name).ok_or_else(|| Error::Input(format!("missing --{name}\n{USAGE}")))
}

/// Writes `text` to `path` through a temporary name, so that no half-written file is left.
fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let tmp = PathBuf::from(format!("{}.tmp", path.display()));
    std::fs::write(&tmp, text)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

/// `skaff block <step> ...`: `args` starts after "block".
pub fn cli(args: &[String]) -> Result<()> {
    let step = args.first().map(String::as_str).unwrap_or("");
    let spec = Spec::load()?;
    match step {
        "check-spec" => {
            let dir = opt(args, "dir").map(PathBuf::from).unwrap_or_else(|| crate::spec::repo_root().join("block"));
            let diffs = constraints::compare_dir(&spec, &dir)?;
            if !diffs.is_empty() {
                return Err(Error::Input(format!("block files differ from the spec:\n  {}", diffs.join("\n  "))));
            }
            println!("block constraints equal the spec: {} SDC values, corner-RC pairs", constraints::SDC_KEYS.len());
            Ok(())
        }
        "cdl" => {
            let vpath = req(args, "verilog")?;
            let verilog = std::fs::read_to_string(vpath).map_err(|e| Error::Input(format!("{vpath}: {e}")))?;
            let module = schematic::parse_verilog(&verilog)?;
            let mut masters = Vec::new();
            for m in req(args, "masters")?.split(',').filter(|s| !s.is_empty()) {
                masters.push(std::fs::read_to_string(m).map_err(|e| Error::Input(format!("{m}: {e}")))?);
            }
            let out = req(args, "o")?;
            write_atomic(Path::new(out), &schematic::to_cdl(&module, &masters)?)?;
            println!("{out}: {} instances", module.instances.len());
            Ok(())
        }
        "check-sta" => {
            let path = args.get(1).ok_or_else(|| Error::Input(format!("missing REPORT\n{USAGE}")))?;
            let text = std::fs::read_to_string(path).map_err(|e| Error::Input(format!("{path}: {e}")))?;
            let s = sta::parse(&text)?;
            println!("STA: setup WNS {:.4} ns, hold WNS {:.4} ns, {} endpoints; violations: slew {}, cap {}, fanout {}",
                s.setup_wns_ns, s.hold_wns_ns, s.endpoints, s.max_slew_violations, s.max_capacitance_violations, s.max_fanout_violations);
            let v = sta::violations(&s);
            if !v.is_empty() {
                return Err(Error::Tool(format!("STA {path}: {}", v.join("; "))));
            }
            Ok(())
        }
        "under-stripe" => {
            let read = |name: &str| -> Result<String> {
                let path = req(args, name)?;
                std::fs::read_to_string(path).map_err(|e| Error::Input(format!("{path}: {e}")))
            };
            let cell = req(args, "cell")?;
            let check = stripes::check_def(&read("def")?, cell, stripes::macro_size_um(&read("lef")?, cell)?)?;
            println!("{}", check.summary());
            check.require_flop_under_stripe()
        }
        "shift" => {
            let kit = Kit::find(&spec)?;
            let shift = spec.block_shift("shift_0v3")?;
            let mut netlist = PathBuf::from(req(args, "netlist")?);
            let dir = PathBuf::from(req(args, "dir")?);
            std::fs::create_dir_all(&dir)?;
            if let Some(cell) = opt(args, "cut-d-of") {
                let text = std::fs::read_to_string(&netlist).map_err(|e| Error::Input(format!("{}: {e}", netlist.display())))?;
                let cut = shift::cut_instance_pin(&text, TOP, cell, "D", 1)?;
                netlist = dir.join(format!("{TOP}_cut.spice"));
                write_atomic(&netlist, &cut)?;
            }
            let flip = match opt(args, "flip-expected-bit") {
                Some(v) => Some(v.parse::<usize>().map_err(|_| Error::Input(format!("--flip-expected-bit {v}: not a bit index")))?),
                None => None,
            };
            let r = shift::run(&kit, &shift, &netlist, TOP, BITS, &dir, flip)?;
            println!("shift at {} V: {} samples, {} pattern bits checked at so, {} failures", shift.vdd, r.samples, r.so_bits_checked.len(), r.failures.len());
            for f in &r.failures {
                println!("  {f}");
            }
            if !r.failures.is_empty() {
                return Err(Error::Tool(format!("shift of {}: {} output(s) wrong over {} samples", shift.pattern, r.failures.len(), r.samples)));
            }
            Ok(())
        }
        _ => Err(Error::Input(format!("unknown block step '{step}'\n{USAGE}"))),
    }
}
