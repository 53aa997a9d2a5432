//! A cell's views, each written from the model that owns it (the CDL from the sizing model).
pub mod cdl;

use crate::error::Result;
use std::path::Path;

/// Writes a file whole or not at all: a temporary name beside it, then a rename.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension(format!("{}.tmp", path.extension().and_then(|e| e.to_str()).unwrap_or("")));
    std::fs::write(&tmp, text)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}
