//! The one place that reads spec/skaff.toml (the project's copy of ../shared/spec/skaff.toml).
//! Everything else asks this module for names, corners, axes, limits and gates.

use crate::error::{Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
pub struct Spec {
    pub kit: Kit,
    pub library: LibraryNames,
    pub template: TemplateSpec,
    pub cells: BTreeMap<String, CellSpec>,
    pub profiles: BTreeMap<String, Profile>,
    pub corners: BTreeMap<String, Corner>,
    pub axes: BTreeMap<String, Axes>,
    pub liberty: LibertySpec,
    pub block: toml::Table,
    pub functional: Functional,
    pub mc: McSpec,
    pub gates: Gates,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Kit {
    pub name: String,
    pub models: String,
    pub nmos: String,
    pub pmos: String,
    pub l_um: f64,
    pub w_min_um: f64,
    pub stdcell: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct LibraryNames {
    pub name: String,
    pub cell_prefix: String,
    pub site: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct TemplateSpec {
    pub row_height_um: f64,
    pub cell_height_um: f64,
    pub site_width_um: f64,
    pub rail_width_um: f64,
    pub rails: Vec<String>,
    pub pin_layer: String,
    pub pin_grid_x_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct CellSpec {
    pub pins: Vec<String>,
    pub kit_peer: Vec<String>,
    pub release: u32,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Profile {
    pub vdd: f64,
    pub method: String,
    pub home_corners: Vec<String>,
    pub release_gate: Option<String>,
}

impl Profile {
    pub fn subthreshold(&self) -> bool {
        self.method == "subthreshold"
    }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub models: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub axes: String,
    pub axes_scale: Option<f64>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Axes {
    pub delay_slew_ns: Vec<f64>,
    pub delay_load_pf: Vec<f64>,
    pub constraint_slew_ns: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct LibertySpec {
    pub delay_threshold_pct: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
    pub time_unit: String,
    pub cap_unit: String,
    pub leakage_unit: String,
    pub constraint_pushout: f64,
    pub bisection_steps: u32,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Functional {
    pub typ_corner: String,
    pub slow_corner: String,
    pub period_typ_us: BTreeMap<String, f64>,
    pub period_slow_us: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct McSpec {
    pub runs: u32,
    pub seed: u64,
    pub vdd: f64,
    pub models: String,
    pub temp_c: f64,
    pub period_us: f64,
    pub failures_allowed: u32,
    pub compare_profiles: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Gates {
    pub liberty_rel: f64,
    pub liberty_abs_ns: f64,
    pub arc_resim_rel: f64,
    pub arc_resim_abs_ns: f64,
    pub drc_errors: u32,
    pub ci_minutes: f64,
}

/// A corner's Liberty axes, scaled where the spec scales them.
#[derive(Debug, Clone)]
pub struct CornerAxes {
    pub delay_slew_ns: Vec<f64>,
    pub delay_load_pf: Vec<f64>,
    pub constraint_slew_ns: Vec<f64>,
}

/// The profile every command takes when given none (the brief's default).
pub const DEFAULT_PROFILE: &str = "sensor-0v3";

/// The repository's top folder: SKAFF_ROOT (an input switch: an error in CI), or the folder
/// this crate was built in.
pub fn root() -> Result<PathBuf> {
    Ok(match crate::switches::input_switch("SKAFF_ROOT")? {
        Some(p) => PathBuf::from(p),
        None => Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap_or_else(|_| PathBuf::from(".")),
    })
}

/// `root()` for code that runs after `Spec::load`, which has returned root()'s error already
/// (every command loads the spec first); a test that skips the spec fails here, naming SKAFF_ROOT.
pub fn repo_root() -> PathBuf {
    root().unwrap_or_else(|e| panic!("{e}"))
}

impl Spec {
    pub fn load() -> Result<Spec> {
        Spec::from_file(&root()?.join("spec/skaff.toml"))
    }

    pub fn from_file(path: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::Input(format!("spec {}: {e}", path.display())))?;
        toml::from_str(&text).map_err(|e| Error::Input(format!("spec {}: malformed: {e}", path.display())))
    }

    pub fn profile(&self, name: &str) -> Result<&Profile> {
        self.profiles.get(name).ok_or_else(|| {
            Error::Input(format!("unknown profile '{name}' (known: {})", self.profiles.keys().cloned().collect::<Vec<_>>().join(", ")))
        })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.get(name).ok_or_else(|| {
            Error::Input(format!("unknown corner '{name}' (known: {})", self.corners.keys().cloned().collect::<Vec<_>>().join(", ")))
        })
    }

    pub fn cell(&self, name: &str) -> Result<&CellSpec> {
        self.cells.get(name).ok_or_else(|| {
            Error::Input(format!("unknown cell '{name}' (known: {})", self.cells.keys().cloned().collect::<Vec<_>>().join(", ")))
        })
    }

    /// skaff_dfr_1 for dfr_1.
    pub fn cell_name(&self, cell: &str) -> String {
        format!("{}{}", self.library.cell_prefix, cell)
    }

    /// The corners a profile is characterized at: its home corners, then the three 1.2 V corners
    /// (the home corners of the profile at 1.2 V), where every profile is timed with kit glue.
    pub fn profile_corners(&self, profile: &str) -> Result<Vec<String>> {
        let mut corners = self.profile(profile)?.home_corners.clone();
        let at_1v2: Vec<&Profile> = self.profiles.values().filter(|p| (p.vdd - 1.2).abs() < 1e-9).collect();
        if at_1v2.is_empty() {
            return Err(Error::Input("spec: no profile at 1.2 V, so no 1.2 V corners".into()));
        }
        for c in at_1v2.iter().flat_map(|p| &p.home_corners) {
            if !corners.contains(c) {
                corners.push(c.clone());
            }
        }
        if let Some(c) = corners.iter().find(|c| !self.corners.contains_key(*c)) {
            return Err(Error::Input(format!("profile {profile}: corner '{c}' is not in [corners]")));
        }
        Ok(corners)
    }

    pub fn corner_axes(&self, corner: &str) -> Result<CornerAxes> {
        let c = self.corner(corner)?;
        let a = self.axes.get(&c.axes).ok_or_else(|| Error::Input(format!("corner {corner}: unknown axes '{}'", c.axes)))?;
        let s = c.axes_scale.unwrap_or(1.0);
        Ok(CornerAxes {
            delay_slew_ns: a.delay_slew_ns.iter().map(|v| v * s).collect(),
            delay_load_pf: a.delay_load_pf.clone(),
            constraint_slew_ns: a.constraint_slew_ns.iter().map(|v| v * s).collect(),
        })
    }

    /// The block's numbers as floats (period, delays, limits, derates ...).
    pub fn block_f64(&self, key: &str) -> Result<f64> {
        match self.block.get(key) {
            Some(toml::Value::Float(f)) => Ok(*f),
            Some(toml::Value::Integer(i)) => Ok(*i as f64),
            _ => Err(Error::Input(format!("spec: block.{key} missing or not a number"))),
        }
    }
}

/// The extracted block's shift run in ngspice ([block.shift_0v3]).
#[derive(Debug, Clone, Deserialize)]
pub struct BlockShift {
    pub vdd: f64,
    pub models: String,
    pub temp_c: f64,
    pub clock_hz: f64,
    pub pattern: String,
}

impl Spec {
    /// A text value of [block] (clock_port, name ...).
    pub fn block_str(&self, key: &str) -> Result<String> {
        match self.block.get(key) {
            Some(toml::Value::String(s)) => Ok(s.clone()),
            _ => Err(Error::Input(format!("spec: block.{key} missing or not text"))),
        }
    }

    /// [block] corner_rc: each timing corner with its scale of the platform RC.
    pub fn block_corner_rc(&self) -> Result<BTreeMap<String, f64>> {
        let Some(toml::Value::Table(t)) = self.block.get("corner_rc") else {
            return Err(Error::Input("spec: block.corner_rc missing or not a table".into()));
        };
        let mut m = BTreeMap::new();
        for (corner, v) in t {
            let scale = match v {
                toml::Value::Float(f) => *f,
                toml::Value::Integer(i) => *i as f64,
                _ => return Err(Error::Input(format!("spec: block.corner_rc.{corner} not a number"))),
            };
            self.corner(corner)?;
            m.insert(corner.clone(), scale);
        }
        Ok(m)
    }

    /// [block.shift_0v3]: the extracted block's shift at 0.3 V.
    pub fn block_shift(&self, name: &str) -> Result<BlockShift> {
        let v = self.block.get(name).ok_or_else(|| Error::Input(format!("spec: block.{name} missing")))?;
        v.clone().try_into().map_err(|e| Error::Input(format!("spec: block.{name} malformed: {e}")))
    }
}
