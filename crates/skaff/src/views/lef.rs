//! LEF of a drawn cell: the double-height site, the macro on it, signal pins (every Metal1
//! shape connected to a labelled pin shape), power pins (the rails and what touches them), and
//! OBS for the rest of Metal1 and all of every routing layer above it that the cell draws.

use crate::layout::template::{Layers, Template};
use crate::layout::Drawn;
use geom::{um, Rect};
use std::fmt::Write;

fn rect_line(r: &Rect) -> String {
    format!("        RECT {:.3} {:.3} {:.3} {:.3} ;\n", um(r.x0), um(r.y0), um(r.x1), um(r.y1))
}

/// Splits `rects` into those connected (through touching rectangles) to any of `seeds`, and the rest.
fn connected(rects: &[Rect], seeds: &[Rect]) -> (Vec<Rect>, Vec<Rect>) {
    let mut inside = vec![false; rects.len()];
    let mut frontier: Vec<Rect> = seeds.to_vec();
    while let Some(s) = frontier.pop() {
        for (i, r) in rects.iter().enumerate() {
            if !inside[i] && r.touches(&s) {
                inside[i] = true;
                frontier.push(*r);
            }
        }
    }
    let (a, b): (Vec<_>, Vec<_>) = rects.iter().zip(inside).partition(|(_, k)| *k);
    (a.into_iter().map(|(r, _)| *r).collect(), b.into_iter().map(|(r, _)| *r).collect())
}

pub fn write_lef(t: &Template, l: &Layers, drawn: &Drawn, inputs: &[String], outputs: &[String]) -> String {
    let c = &drawn.cell;
    let (w, h) = (drawn.width, t.site.height);
    let mut m1 = c.layer_rects(l.metal1);
    let mut out = String::new();
    let _ = write!(
        out,
        "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nSITE {site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {sw:.2} BY {sh:.2} ;\nEND {site}\n\n",
        site = t.site.name,
        sw = um(t.site.width),
        sh = um(t.site.height)
    );
    let _ = write!(
        out,
        "MACRO {n}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {n} 0 0 ;\n  SIZE {w:.2} BY {h:.2} ;\n  SYMMETRY X Y ;\n  SITE {site} ;\n",
        n = c.name,
        w = um(w),
        h = um(h),
        site = t.site.name
    );
    for p in inputs.iter().chain(outputs) {
        let seeds = drawn.pins.get(p).cloned().unwrap_or_default();
        let (shapes, rest) = connected(&m1, &seeds);
        m1 = rest;
        let dir = if inputs.contains(p) { "INPUT" } else { "OUTPUT" };
        let _ = write!(out, "  PIN {p}\n    DIRECTION {dir} ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n");
        for r in &shapes {
            out.push_str(&rect_line(r));
        }
        let _ = write!(out, "    END\n  END {p}\n");
    }
    // Power pins: the rails (VSS, VDD, VSS from the bottom) and the Metal1 that touches them.
    for (net, usage) in [("VDD", "POWER"), ("VSS", "GROUND")] {
        let rails: Vec<Rect> = t
            .rails
            .names
            .iter()
            .enumerate()
            .filter(|(_, n)| n.as_str() == net)
            .map(|(i, _)| {
                let y = t.site.row_height * i as i64;
                Rect::new(0, y - t.rails.half_width, w, y + t.rails.half_width)
            })
            .collect();
        let (shapes, rest) = connected(&m1, &rails);
        m1 = rest;
        let _ = write!(out, "  PIN {net}\n    DIRECTION INOUT ;\n    USE {usage} ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER Metal1 ;\n");
        for r in &shapes {
            out.push_str(&rect_line(r));
        }
        let _ = write!(out, "    END\n  END {net}\n");
    }
    out.push_str("  OBS\n");
    let above = l.metals_above_metal1().map(|(name, layer)| (name, c.layer_rects(layer)));
    for (name, rects) in std::iter::once(("Metal1", m1)).chain(above) {
        if rects.is_empty() {
            continue;
        }
        let _ = writeln!(out, "      LAYER {name} ;");
        for r in &rects {
            out.push_str(&rect_line(r));
        }
    }
    out.push_str("  END\n");
    let _ = write!(out, "END {}\n\nEND LIBRARY\n", c.name);
    out
}
