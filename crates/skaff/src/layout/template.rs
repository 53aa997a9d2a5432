//! The one reader of template/skaff_dh.toml (site, rails, ties, NWell and pSD edges, the power
//! grid's band) and template/layers.toml (the kit's layer numbers), and the drawing of the
//! template into a cell.

use crate::error::{Error, Result};
use crate::spec::repo_root;
use geom::{Cell, Layer, Nm, Point, Rect};
use serde::Deserialize;
use std::collections::BTreeMap;

#[derive(Debug, Clone, Deserialize)]
pub struct Template {
    pub site: Site,
    pub rails: Rails,
    pub ptap: Ptap,
    pub ntap: Ntap,
    pub tap_contacts: TapContacts,
    pub nwell: NWell,
    pub psd: PSd,
    pub devices: Devices,
    pub grid_band: GridBand,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Site {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub row_height: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct Rails {
    pub names: Vec<String>,
    pub half_width: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct Ptap {
    pub activ_half: Nm,
    pub psd_half: Nm,
    pub psd_x_overhang: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct Ntap {
    pub activ_half: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct TapContacts {
    pub x0: Nm,
    pub pitch: Nm,
    pub size: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct NWell {
    pub bottom: Nm,
    pub x_overhang: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct PSd {
    pub bottom: Nm,
    pub top: Nm,
    pub x_overhang: Nm,
}
#[derive(Debug, Clone, Deserialize)]
pub struct Devices {
    pub nmos_bottom: Nm,
    pub pmos_top: Nm,
    pub nmos_top_max: Nm,
    pub pmos_bottom_min: Nm,
}

/// Where the power grid's via stack lands on every rail (layout/grid_band.rs checks cells against it).
#[derive(Debug, Clone, Deserialize)]
pub struct GridBand {
    /// Landing height (nm) of the stack on each layer, by the layer's kit name.
    pub landing_height: BTreeMap<String, Nm>,
    /// Names of the kit's DRC rules: the layers' spacing, and the spacing and width of wide lines.
    pub spacing_rule: String,
    pub wide_spacing_rule: String,
    pub wide_width_rule: String,
    /// Layers no cell may draw.
    pub forbidden: Vec<String>,
}

/// The kit's layers that SKAFF draws, by their kit names.
#[derive(Debug, Clone, Copy)]
pub struct Layers {
    pub activ: Layer,
    pub gatpoly: Layer,
    pub cont: Layer,
    pub metal1: Layer,
    pub metal1_pin: Layer,
    pub metal1_text: Layer,
    pub psd: Layer,
    pub metal2: Layer,
    pub via1: Layer,
    pub metal3: Layer,
    pub via2: Layer,
    pub via3: Layer,
    pub metal4: Layer,
    pub via4: Layer,
    pub metal5: Layer,
    pub top_via1: Layer,
    pub top_metal1: Layer,
    pub top_via2: Layer,
    pub top_metal2: Layer,
    pub nwell: Layer,
    pub pr_boundary: Layer,
}

#[derive(Deserialize)]
#[allow(non_snake_case)]
struct LayerFile {
    Activ: [i16; 2],
    GatPoly: [i16; 2],
    Cont: [i16; 2],
    Metal1: [i16; 2],
    Metal1_pin: [i16; 2],
    Metal1_text: [i16; 2],
    pSD: [i16; 2],
    Metal2: [i16; 2],
    Via1: [i16; 2],
    Metal3: [i16; 2],
    Via2: [i16; 2],
    Via3: [i16; 2],
    Metal4: [i16; 2],
    Via4: [i16; 2],
    Metal5: [i16; 2],
    TopVia1: [i16; 2],
    TopMetal1: [i16; 2],
    TopVia2: [i16; 2],
    TopMetal2: [i16; 2],
    NWell: [i16; 2],
    prBoundary: [i16; 2],
}

fn read<T: for<'de> Deserialize<'de>>(name: &str) -> Result<T> {
    let path = repo_root().join("template").join(name);
    let text = std::fs::read_to_string(&path).map_err(|e| Error::Input(format!("template {}: {e}", path.display())))?;
    toml::from_str(&text).map_err(|e| Error::Input(format!("template {}: malformed: {e}", path.display())))
}

impl Template {
    pub fn load() -> Result<Template> {
        read("skaff_dh.toml")
    }
    /// Row-local y to cell y: row 1 is row 0 mirrored about the middle rail.
    pub fn row_y(&self, row: usize, y: Nm) -> Nm {
        if row == 0 { y } else { self.site.height - y }
    }
}

impl Layers {
    pub fn load() -> Result<Layers> {
        let f: LayerFile = read("layers.toml")?;
        let l = |v: [i16; 2]| Layer::new(v[0], v[1]);
        Ok(Layers {
            activ: l(f.Activ),
            gatpoly: l(f.GatPoly),
            cont: l(f.Cont),
            metal1: l(f.Metal1),
            metal1_pin: l(f.Metal1_pin),
            metal1_text: l(f.Metal1_text),
            psd: l(f.pSD),
            metal2: l(f.Metal2),
            via1: l(f.Via1),
            metal3: l(f.Metal3),
            via2: l(f.Via2),
            via3: l(f.Via3),
            metal4: l(f.Metal4),
            via4: l(f.Via4),
            metal5: l(f.Metal5),
            top_via1: l(f.TopVia1),
            top_metal1: l(f.TopMetal1),
            top_via2: l(f.TopVia2),
            top_metal2: l(f.TopMetal2),
            nwell: l(f.NWell),
            pr_boundary: l(f.prBoundary),
        })
    }
    /// The routing layers above Metal1, bottom up, with their kit (and LEF) names.
    pub fn metals_above_metal1(&self) -> [(&'static str, Layer); 6] {
        [
            ("Metal2", self.metal2),
            ("Metal3", self.metal3),
            ("Metal4", self.metal4),
            ("Metal5", self.metal5),
            ("TopMetal1", self.top_metal1),
            ("TopMetal2", self.top_metal2),
        ]
    }
    /// The layers above Metal1 (metals and vias), for names that the template gives.
    pub fn above_metal1_by_name(&self, name: &str) -> Option<Layer> {
        let vias = [("Via1", self.via1), ("Via2", self.via2), ("Via3", self.via3), ("Via4", self.via4), ("TopVia1", self.top_via1), ("TopVia2", self.top_via2)];
        self.metals_above_metal1().into_iter().chain(vias).find(|(n, _)| *n == name).map(|(_, l)| l)
    }
}

/// Draws the template into a cell of `width` nm: rails with their pins and labels, both ties
/// with their contacts, NWell, pSD over both PMOS strips and the boundary. `ntap_gaps` are x
/// ranges where the NWell tie is cut so that a poly line can cross under the VDD rail.
pub fn draw(cell: &mut Cell, t: &Template, l: &Layers, width: Nm, ntap_gaps: &[(Nm, Nm)]) {
    let h = t.site.height;
    let mid = t.site.row_height;
    let c = t.tap_contacts.size;
    // Rails and their pins: VSS, VDD, VSS from the bottom.
    for (i, name) in t.rails.names.iter().enumerate() {
        let y = mid * i as Nm;
        let r = Rect::new(0, y - t.rails.half_width, width, y + t.rails.half_width);
        cell.rect(l.metal1, r);
        cell.rect(l.metal1_pin, r);
        cell.text(l.metal1_text, Point::new(width / 2, y), name);
    }
    // Contact x positions on the 480 nm grid, inside the cell.
    let xs: Vec<Nm> = (0..).map(|k| t.tap_contacts.x0 + k * t.tap_contacts.pitch).take_while(|x| x + c <= width - t.tap_contacts.x0 + c / 2).collect();
    // Substrate ties under both VSS rails.
    for y in [0, h] {
        cell.rect(l.activ, Rect::new(0, y - t.ptap.activ_half, width, y + t.ptap.activ_half));
        cell.rect(l.psd, Rect::new(-t.ptap.psd_x_overhang, y - t.ptap.psd_half, width + t.ptap.psd_x_overhang, y + t.ptap.psd_half));
        for &x in &xs {
            cell.rect(l.cont, Rect::new(x, y - c / 2, x + c, y + c / 2));
        }
    }
    // NWell tie under the VDD rail, cut where poly crosses.
    let mut pieces = vec![(0, width)];
    for &(g0, g1) in ntap_gaps {
        pieces = pieces.into_iter().flat_map(|(a, b)| {
            if g1 <= a || g0 >= b { vec![(a, b)] } else { vec![(a, g0.max(a)), (g1.min(b), b)] }
        }).filter(|(a, b)| b > a).collect();
    }
    let enc = 70; // Cnt.c: Activ encloses Cont by 70 nm
    for &(a, b) in &pieces {
        cell.rect(l.activ, Rect::new(a, mid - t.ntap.activ_half, b, mid + t.ntap.activ_half));
        let mut placed = false;
        for &x in &xs {
            if x - enc >= a && x + c + enc <= b {
                cell.rect(l.cont, Rect::new(x, mid - c / 2, x + c, mid + c / 2));
                placed = true;
            }
        }
        // A piece between two cuts that misses the grid still gets a contact of its own.
        if !placed && b - a >= c + 2 * enc {
            let x = (a + b) / 2 - c / 2;
            cell.rect(l.cont, Rect::new(x, mid - c / 2, x + c, mid + c / 2));
        }
    }
    // NWell over both PMOS strips and the tie between them.
    cell.rect(l.nwell, Rect::new(-t.nwell.x_overhang, t.nwell.bottom, width + t.nwell.x_overhang, h - t.nwell.bottom));
    // pSD over the PMOS strip of each row.
    for row in 0..2 {
        let (a, b) = (t.row_y(row, t.psd.bottom), t.row_y(row, t.psd.top));
        cell.rect(l.psd, Rect::new(-t.psd.x_overhang, a, width + t.psd.x_overhang, b));
    }
    cell.rect(l.pr_boundary, Rect::new(0, 0, width, h));
}
