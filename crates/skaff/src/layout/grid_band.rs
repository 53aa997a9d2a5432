//! The power grid's band: where the platform's via stack lands on a rail (template [grid_band]),
//! a cell keeps every layer above Metal1 out, by the kit's spacing rule; and it draws none of the
//! layers that the stripes use. A shape in the band merges with the landing: the kit's DRC sees
//! one shape, and only LVS of a placed block shows the cell net joined to the rail.

use crate::error::{Error, Result};
use crate::kit::KitRules;
use crate::layout::template::{Layers, Template};
use geom::{Cell, Layer, Nm, Rect};
use std::fmt;

/// The band of one layer around every rail centre line: +- `half`, or +- `wide_half` for a cell
/// shape wider than the kit's wide-line width.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Band {
    pub layer: String,
    pub landing_height: Nm,
    /// Landing half-height plus the layer's spacing (the wide-line spacing if the landing is wide).
    pub half: Nm,
    /// The same for a wide cell shape.
    pub wide_half: Nm,
}

/// A cell shape in a band, or on a layer no cell may draw.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Violation {
    pub layer: String,
    pub shape: Rect,
    /// The rail whose band the shape enters and the band (y0, y1); None for a forbidden layer.
    pub rail: Option<(String, Nm, Nm)>,
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let r = &self.shape;
        match &self.rail {
            Some((rail, y0, y1)) => write!(f, "{} ({},{};{},{}) enters the {rail} rail's grid band y {y0}..{y1}", self.layer, r.x0, r.y0, r.x1, r.y1),
            None => write!(f, "{} ({},{};{},{}): no cell may draw {} (power stripes cross cells anywhere)", self.layer, r.x0, r.y0, r.x1, r.y1, self.layer),
        }
    }
}

/// The band of each layer from the template's landings and the kit's spacing rules.
pub fn bands(t: &Template, rules: &KitRules) -> Result<Vec<Band>> {
    let g = &t.grid_band;
    let space = rules.nm(&g.spacing_rule)?;
    let wide_space = rules.nm(&g.wide_spacing_rule)?;
    let wide_width = rules.nm(&g.wide_width_rule)?;
    let mut out = Vec::new();
    for (layer, &h) in &g.landing_height {
        if h <= 0 {
            return Err(Error::Input(format!("template [grid_band]: landing height of {layer} is {h} nm")));
        }
        let half_landing = (h + 1) / 2;
        let landing_wide = h > wide_width;
        let half = half_landing + if landing_wide { wide_space } else { space };
        out.push(Band { layer: layer.clone(), landing_height: h, half, wide_half: half_landing + wide_space });
    }
    Ok(out)
}

/// Every shape of `cell` above Metal1 that enters a band (or lies on a forbidden layer). The cell
/// must be flat; a polygon counts by its bounding box (on the safe side).
pub fn check(t: &Template, l: &Layers, rules: &KitRules, cell: &Cell) -> Result<Vec<Violation>> {
    if !cell.instances.is_empty() {
        return Err(Error::Input(format!("grid band check of {}: the cell holds instances, flatten it first", cell.name)));
    }
    let wide_width = rules.nm(&t.grid_band.wide_width_rule)?;
    let layer = |name: &str| l.above_metal1_by_name(name).ok_or_else(|| Error::Input(format!("template [grid_band]: unknown layer '{name}'")));
    let rails: Vec<(String, Nm)> = t.rails.names.iter().enumerate().map(|(i, n)| (n.clone(), t.site.row_height * i as Nm)).collect();
    let mut out = Vec::new();
    for b in bands(t, rules)? {
        for r in shapes(cell, layer(&b.layer)?) {
            let half = if r.width().min(r.height()) > wide_width { b.wide_half } else { b.half };
            for (rail, y) in &rails {
                let (y0, y1) = (y - half, y + half);
                // A shape whose edge lies on the band's edge keeps exactly the spacing: allowed.
                if r.y1 > y0 && r.y0 < y1 {
                    out.push(Violation { layer: b.layer.clone(), shape: r, rail: Some((rail.clone(), y0, y1)) });
                }
            }
        }
    }
    for name in &t.grid_band.forbidden {
        for r in shapes(cell, layer(name)?) {
            out.push(Violation { layer: name.clone(), shape: r, rail: None });
        }
    }
    Ok(out)
}

/// The rectangles of a layer, paths broken into rectangles, polygons as their bounding boxes.
fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
    let mut v = cell.layer_rects(layer);
    v.extend(cell.polygons.get(&layer).into_iter().flatten().map(|p| p.bbox()));
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> KitRules {
        KitRules::from_values(&[("Mn_b", 0.21), ("Mn_e", 0.24), ("Mn_e_w", 0.39)])
    }

    fn setup() -> (Template, Layers) {
        (Template::load().unwrap(), Layers::load().unwrap())
    }

    #[test]
    fn a_band_is_the_half_landing_plus_the_spacing() {
        let (t, _) = setup();
        let b = bands(&t, &rules()).unwrap();
        let m2 = b.iter().find(|b| b.layer == "Metal2").unwrap();
        assert_eq!((m2.half, m2.wide_half), (145 + 210, 145 + 240));
        // The Metal5 landing (620 nm) is a wide line: its band takes Mn.e for every shape.
        let m5 = b.iter().find(|b| b.layer == "Metal5").unwrap();
        assert_eq!((m5.half, m5.wide_half), (310 + 240, 310 + 240));
    }

    #[test]
    fn an_edge_on_the_band_passes_and_one_nm_in_fails() {
        let (t, l) = setup();
        let mut c = Cell::new("band");
        c.rect(l.metal2, Rect::new(0, 3000, 200, 3780 - 355));
        assert!(check(&t, &l, &rules(), &c).unwrap().is_empty());
        c.rect(l.metal2, Rect::new(400, 3000, 600, 3780 - 354));
        let v = check(&t, &l, &rules(), &c).unwrap();
        assert_eq!(v.len(), 1, "{v:?}");
        assert_eq!(v[0].rail.as_ref().unwrap().0, "VDD");
    }

    #[test]
    fn a_wide_shape_keeps_the_wide_spacing_and_topmetal_is_forbidden() {
        let (t, l) = setup();
        let mut c = Cell::new("band");
        // 400 nm wide Metal3, 330 nm from the VSS rail's centre: Mn.b passes, Mn.e (340) fails.
        c.rect(l.metal3, Rect::new(0, 330, 400, 730));
        c.rect(l.top_metal1, Rect::new(0, 2000, 2000, 4000));
        let v = check(&t, &l, &rules(), &c).unwrap();
        assert_eq!(v.len(), 2, "{v:?}");
        assert!(v.iter().any(|v| v.layer == "Metal3" && v.rail.as_ref().unwrap().0 == "VSS"));
        assert!(v.iter().any(|v| v.layer == "TopMetal1" && v.rail.is_none()));
    }

    #[test]
    fn a_missing_rule_is_named() {
        let (t, l) = setup();
        let e = check(&t, &l, &KitRules::from_values(&[("Mn_b", 0.21)]), &Cell::new("band")).unwrap_err().to_string();
        assert!(e.contains("Mn_e"), "{e}");
    }
}
