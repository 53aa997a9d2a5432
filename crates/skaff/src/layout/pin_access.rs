//! Pin access: every signal pin holds a point on the site grid (spec [template] pin_grid_x_um)
//! where a router's Via1 lands inside the pin's Metal1 and its Metal2 landing keeps the kit's
//! Metal2 spacing from every Metal2 shape of the cell. A pin without one is reachable only off
//! the grid, or by stepping over the cell's own Metal2.

use crate::error::Result;
use crate::kit::KitRules;
use crate::layout::template::Layers;
use crate::layout::Drawn;
use geom::{Nm, Rect};

/// Via1 with its Metal1 enclosure, as the router draws it: 190 nm cut, 10 nm on two sides and
/// 50 nm on the other two (V1.c, V1.c1), either way round.
const M1_ENCLOSURES: [(Nm, Nm); 2] = [(210, 290), (290, 210)];
/// The Metal2 landing of that via, square on the safe side (V1 190 + 2 x 50).
const M2_LANDING: Nm = 290;
/// Search step along a grid line.
const STEP: Nm = 5;

/// The first access point of each pin, or None where the pin has none.
pub fn access_points(drawn: &Drawn, l: &Layers, rules: &KitRules, grid: Nm) -> Result<Vec<(String, Option<(Nm, Nm)>)>> {
    let space = rules.nm("Mn_b")?; // M2.b (Mn.b: Metal2 to Metal5)
    let m2 = drawn.cell.layer_rects(l.metal2);
    let free = |x: Nm, y: Nm| {
        let landing = Rect::centred(x, y, M2_LANDING, M2_LANDING).grow(space);
        m2.iter().all(|r| !landing.overlaps(r))
    };
    let mut out = Vec::new();
    for (pin, rects) in &drawn.pins {
        let mut found = None;
        'search: for r in rects {
            let first = (r.x0 + grid - 1).div_euclid(grid) * grid;
            for x in (first..=r.x1).step_by(grid as usize) {
                for y in (r.y0..=r.y1).step_by(STEP as usize) {
                    let inside = M1_ENCLOSURES.iter().any(|&(w, h)| r.contains(&Rect::centred(x, y, w, h)));
                    if inside && free(x, y) {
                        found = Some((x, y));
                        break 'search;
                    }
                }
            }
        }
        out.push((pin.clone(), found));
    }
    Ok(out)
}
