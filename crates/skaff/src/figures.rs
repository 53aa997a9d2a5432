//! FIGURES.md is the one list of what the library does not meet or has not built. This module
//! reads its "Not built yet" table and compares it with spec/skaff.toml and cells/: every cell,
//! profile and corner of the spec is either built (views committed) or named there, and nothing
//! built is still named there.
//!
//! A row is listed for a cell, profile or corner when its first column is that name (a cell
//! also as skaff_<cell>). A corner row names, anywhere in the row, each cell and profile that
//! lacks the corner's Liberty.

use crate::error::{Error, Result};
use crate::spec::Spec;
use std::path::Path;

/// The heading of the table of what is not built.
pub const NOT_BUILT: &str = "Not built yet";

/// The rows of the table under the heading `heading` (a line `# heading`, any level), each a
/// list of trimmed columns; the header row and the `|---|` row are left out.
pub fn table(text: &str, heading: &str) -> Result<Vec<Vec<String>>> {
    let mut lines = text.lines().skip_while(|l| !(l.starts_with('#') && l.trim_start_matches('#').trim() == heading));
    if lines.next().is_none() {
        return Err(Error::Input(format!("FIGURES.md: no heading '# {heading}'")));
    }
    let rows: Vec<Vec<String>> = lines
        .take_while(|l| !l.starts_with('#'))
        .filter(|l| l.starts_with('|'))
        .filter(|l| !l.chars().all(|c| "|-: ".contains(c)))
        .map(|l| l.trim().trim_start_matches('|').trim_end_matches('|').split('|').map(|c| c.trim().to_string()).collect())
        .collect();
    let Some((header, body)) = rows.split_first() else {
        return Err(Error::Input(format!("FIGURES.md: no table under '# {heading}'")));
    };
    if let Some(bad) = body.iter().find(|r| r.len() != header.len()) {
        return Err(Error::Input(format!("FIGURES.md, '# {heading}': row '{}' has {} columns, the header {}", bad.join(" | "), bad.len(), header.len())));
    }
    Ok(body.to_vec())
}

/// The words of a text: names such as dfr_1, sensor-0v3, ss_0p27V_m40C stay whole.
fn words(text: &str) -> impl Iterator<Item = &str> {
    text.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '-')).filter(|w| !w.is_empty())
}

fn row_names(row: &[String], name: &str) -> bool {
    row.iter().any(|col| words(col).any(|w| w == name))
}

/// The row's first column, without Markdown code quotes.
fn item(row: &[String]) -> &str {
    row.first().map(|c| c.trim_matches('`').trim()).unwrap_or("")
}

/// Whether a row of the "Not built yet" table lists `corner` of `cell` in `profile` (its Liberty
/// not characterized yet): the row's item is the corner and it names the cell and the profile.
pub fn lists_corner(rows: &[Vec<String>], corner: &str, cell: &str, profile: &str) -> bool {
    rows.iter().any(|r| item(r) == corner && row_names(r, cell) && row_names(r, profile))
}

/// What cells/<cell>/ holds: the profiles with a complete set of views (CDL, LEF, Verilog), or
/// why the cell is not built.
fn built_profiles(spec: &Spec, cells_dir: &Path, cell: &str) -> std::result::Result<Vec<String>, String> {
    let dir = cells_dir.join(cell);
    for source in ["circuit.rs", "layout.rs"] {
        if !dir.join(source).is_file() {
            return Err(format!("no {}", dir.join(source).display()));
        }
    }
    let name = spec.cell_name(cell);
    let mut built = Vec::new();
    for profile in spec.profiles.keys().filter(|p| dir.join(p).is_dir()) {
        for ext in ["cdl", "lef", "v"] {
            let view = dir.join(profile).join(format!("{name}.{ext}"));
            if !view.is_file() {
                return Err(format!("no {}", view.display()));
            }
        }
        built.push(profile.clone());
    }
    if built.is_empty() {
        return Err(format!("no views under {}/<profile>/ for any profile of the spec", dir.display()));
    }
    Ok(built)
}

/// Every disagreement between FIGURES.md's "Not built yet" table (`figures`, the file's text)
/// and what the spec names and cells_dir holds, one line each naming the cell, profile or
/// corner (empty: they agree). An unreadable table is an error.
pub fn unlisted(spec: &Spec, cells_dir: &Path, figures: &str) -> Result<Vec<String>> {
    let rows = table(figures, NOT_BUILT)?;
    let listed = |name: &str| rows.iter().any(|r| item(r) == name);
    let mut misses = Vec::new();
    // Each built cell with the profiles it is built for.
    let mut built: Vec<(String, Vec<String>)> = Vec::new();
    for cell in spec.cells.keys() {
        let is_listed = listed(cell) || listed(&spec.cell_name(cell));
        match built_profiles(spec, cells_dir, cell) {
            Ok(profiles) => {
                if is_listed {
                    misses.push(format!("cell {cell}: listed as not built, but built for {}", profiles.join(", ")));
                }
                built.push((cell.clone(), profiles));
            }
            Err(why) if !is_listed => misses.push(format!("cell {cell}: not built ({why}) and not listed in '{NOT_BUILT}'")),
            Err(_) => {}
        }
    }
    for profile in spec.profiles.keys() {
        let cells: Vec<&str> = built.iter().filter(|(_, ps)| ps.contains(profile)).map(|(c, _)| c.as_str()).collect();
        match (cells.is_empty(), listed(profile)) {
            (true, false) => misses.push(format!("profile {profile}: no cell built for it and not listed in '{NOT_BUILT}'")),
            (false, true) => misses.push(format!("profile {profile}: listed as not built, but {} built for it", cells.join(", "))),
            _ => {}
        }
    }
    for (cell, profiles) in &built {
        for profile in profiles {
            for corner in spec.profile_corners(profile)? {
                let lib = cells_dir.join(cell).join(profile).join(crate::views::liberty::liberty_file(&spec.cell_name(cell), &corner));
                let row = lists_corner(&rows, &corner, cell, profile);
                match (lib.is_file(), row) {
                    (false, false) => misses.push(format!("corner {corner}: no {} and no row '{corner}' naming {cell} and {profile} in '{NOT_BUILT}'", lib.display())),
                    (true, true) => misses.push(format!("corner {corner}: its row names {cell} and {profile}, but {} exists", lib.display())),
                    _ => {}
                }
            }
        }
    }
    Ok(misses)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "# Figures\n\n| a | b |\n|---|---|\n| x | y |\n\n## Not built yet\n\n| item | what | issue |\n|---|---|---|\n| `dfrs_1` | all | 9 |\n| ss_0p27V_m40C | dfr_1 (sensor-0v3) | 8 |\n";

    #[test]
    fn reads_only_the_named_table() {
        let rows = table(TEXT, NOT_BUILT).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(item(&rows[0]), "dfrs_1");
        assert!(row_names(&rows[1], "sensor-0v3") && row_names(&rows[1], "dfr_1") && !row_names(&rows[1], "dfr"));
    }

    #[test]
    fn every_profile_has_the_three_1v2_corners() {
        let spec = Spec::load().unwrap();
        for p in spec.profiles.keys() {
            let c = spec.profile_corners(p).unwrap();
            assert!(["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"].iter().all(|k| c.iter().any(|x| x == k)), "{p}: {c:?}");
            assert_eq!(c.len(), if spec.profiles[p].vdd == 1.2 { 3 } else { 6 }, "{p}: {c:?}");
        }
    }

    #[test]
    fn a_missing_table_or_a_short_row_is_an_error() {
        let e = table("# Figures\n| a |\n", NOT_BUILT).unwrap_err().to_string();
        assert!(e.contains(NOT_BUILT), "{e}");
        let e = table(&TEXT.replace("| all | 9 |", "| all |"), NOT_BUILT).unwrap_err().to_string();
        assert!(e.contains("dfrs_1") && e.contains("2 columns"), "{e}");
    }
}
