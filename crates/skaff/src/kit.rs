//! Where the process kit lives, and the check that it is there. Only processes under
//! PDK_ROOT are used; nothing of the kit is copied into the repository.

use crate::error::{Error, Result};
use crate::spec::Spec;
use geom::Nm;
use std::collections::BTreeMap;
use std::path::PathBuf;

#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
    /// $PDK_ROOT/ihp-sg13g2
    pub dir: PathBuf,
}

impl Kit {
    /// Finds the kit named in the spec under PDK_ROOT, or reports nokit naming what is missing.
    pub fn find(spec: &Spec) -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).ok_or_else(|| Error::NoKit("PDK_ROOT is not set".into()))?;
        let dir = root.join(&spec.kit.name);
        let kit = Kit { root, dir };
        for p in [kit.models_dir().join("cornerMOSlv.lib"), kit.spiceinit(), kit.stdcell_gds(), kit.drc_script(), kit.lvs_script()] {
            if !p.exists() {
                return Err(Error::NoKit(format!("{} is missing", p.display())));
            }
        }
        Ok(kit)
    }
    pub fn models_dir(&self) -> PathBuf {
        self.dir.join("libs.tech/ngspice/models")
    }
    pub fn spiceinit(&self) -> PathBuf {
        self.dir.join("libs.tech/ngspice/.spiceinit")
    }
    pub fn stdcell(&self) -> PathBuf {
        self.dir.join("libs.ref/sg13g2_stdcell")
    }
    pub fn stdcell_gds(&self) -> PathBuf {
        self.stdcell().join("gds/sg13g2_stdcell.gds")
    }
    pub fn stdcell_lef(&self) -> PathBuf {
        self.stdcell().join("lef/sg13g2_stdcell.lef")
    }
    pub fn stdcell_cdl(&self) -> PathBuf {
        self.stdcell().join("cdl/sg13g2_stdcell.cdl")
    }
    pub fn stdcell_spice(&self) -> PathBuf {
        self.stdcell().join("spice/sg13g2_stdcell.spice")
    }
    /// The kit cells' Verilog models and the UDPs they use.
    pub fn stdcell_verilog(&self) -> PathBuf {
        self.stdcell().join("verilog/sg13g2_stdcell.v")
    }
    pub fn stdcell_udp(&self) -> PathBuf {
        self.stdcell().join("verilog/sg13g2_udp.v")
    }
    pub fn drc_script(&self) -> PathBuf {
        self.dir.join("libs.tech/klayout/tech/drc/run_drc.py")
    }
    pub fn lvs_script(&self) -> PathBuf {
        self.dir.join("libs.tech/klayout/tech/lvs/run_lvs.py")
    }
    /// The rule values of the kit's DRC deck (um, by rule name: Mn_b, TM1_a ...). The deck
    /// (ihp-sg13g2.drc, get_drc_values) merges the pycell tech json under this file, and this
    /// file's values win, so these are the values run_drc.py checks.
    pub fn drc_rules_file(&self) -> PathBuf {
        self.dir.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    }
    /// Reads the kit's DRC rule values: the one reader of the kit's rule file.
    pub fn drc_rules(&self) -> Result<KitRules> {
        let path = self.drc_rules_file();
        let text = std::fs::read_to_string(&path).map_err(|e| Error::NoKit(format!("DRC rule values {}: {e}", path.display())))?;
        KitRules::parse(&text).map_err(|e| Error::NoKit(format!("DRC rule values {}: {e}", path.display())))
    }
    pub fn magicrc(&self) -> PathBuf {
        self.dir.join("libs.tech/magic/ihp-sg13g2.magicrc")
    }
    /// The Python that has the klayout module, for the kit's run_drc.py and run_lvs.py.
    pub fn python(&self) -> PathBuf {
        std::env::var_os("PYTHON_EXE").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("python3"))
    }
    /// True when the MOS library has a mismatch section (mos_tt_mismatch and its parameters).
    pub fn has_mismatch(&self, section: &str) -> bool {
        let lib = std::fs::read_to_string(self.models_dir().join("cornerMOSlv.lib")).unwrap_or_default();
        lib.contains(&format!(".LIB {section}")) && self.models_dir().join("sg13g2_moslv_mod_mismatch.lib").exists()
    }
}

/// The kit's DRC rule values, as its rule file gives them (um; counts such as V1_b1_nr as they are).
#[derive(Debug, Clone)]
pub struct KitRules {
    values: BTreeMap<String, f64>,
}

impl KitRules {
    /// Parses a rule file: `{"drc_rules": {"NAME": number, ...}}`.
    pub fn parse(text: &str) -> std::result::Result<KitRules, String> {
        #[derive(serde::Deserialize)]
        struct File {
            drc_rules: BTreeMap<String, serde_json::Value>,
        }
        let f: File = serde_json::from_str(text).map_err(|e| format!("malformed: {e}"))?;
        // Keep the numbers; the file also holds a few flags and texts that no check reads.
        let values = f.drc_rules.into_iter().filter_map(|(k, v)| v.as_f64().map(|x| (k, x))).collect();
        Ok(KitRules { values })
    }
    /// Rules given by hand (the band check's own tests).
    pub fn from_values(values: &[(&str, f64)]) -> KitRules {
        KitRules { values: values.iter().map(|(k, v)| (k.to_string(), *v)).collect() }
    }
    /// A length rule in nm (the file gives um).
    pub fn nm(&self, rule: &str) -> Result<Nm> {
        self.values
            .get(rule)
            .map(|v| geom::nm(*v))
            .ok_or_else(|| Error::NoKit(format!("the kit's DRC rule values have no rule '{rule}'")))
    }
}
