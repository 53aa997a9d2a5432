//! SKAFF geometry core. Every coordinate is an integer number of nanometres, so that
//! grid checks are exact and GDS output (1 nm database unit) needs no rounding.

use std::collections::BTreeMap;

/// A coordinate in nanometres.
pub type Nm = i64;

/// Micrometres to nanometres, rounded to the nearest nanometre.
pub fn nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

/// Nanometres to micrometres.
pub fn um(n: Nm) -> f64 {
    n as f64 / 1000.0
}

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(layer: i16, datatype: i16) -> Self {
        Layer { layer, datatype }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, lower-left (x0, y0) to upper-right (x1, y1).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Any two corners; the rectangle is normalised.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// A rectangle of width w and height h centred on (cx, cy).
    pub fn centred(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }
    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    /// Grown by d on every side (shrunk for negative d).
    pub fn grow(&self, d: Nm) -> Self {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Self {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Self {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// True when the two share area (touching edges do not count).
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// True when the two overlap or touch.
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn contains_point(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
    pub fn transformed(&self, t: &Transform) -> Rect {
        let a = t.apply(Point::new(self.x0, self.y0));
        let b = t.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// A closed polygon given by its vertices (the last does not repeat the first).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub points: Vec<Point>,
}

impl Polygon {
    pub fn new(points: Vec<Point>) -> Self {
        Polygon { points }
    }
    pub fn transformed(&self, t: &Transform) -> Polygon {
        Polygon { points: self.points.iter().map(|p| t.apply(*p)).collect() }
    }
    pub fn bbox(&self) -> Rect {
        let xs = self.points.iter().map(|p| p.x);
        let ys = self.points.iter().map(|p| p.y);
        Rect::new(xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0))
    }
}

/// A Manhattan wire: a centre line and a width, with square ends flush to the end points.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Path {
    pub points: Vec<Point>,
    pub width: Nm,
}

impl Path {
    pub fn transformed(&self, t: &Transform) -> Path {
        Path { points: self.points.iter().map(|p| t.apply(*p)).collect(), width: self.width }
    }
    /// The path as rectangles, one a segment, each extended by half the width at both ends
    /// so that corners are filled (GDS pathtype 2).
    pub fn to_rects(&self) -> Vec<Rect> {
        let h = self.width / 2;
        self.points.windows(2).map(|s| Rect::new(s[0].x, s[0].y, s[1].x, s[1].y).grow(h)).collect()
    }
}

/// A text label, as the kit labels pins (Metal1 text 8/25).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Text {
    pub at: Point,
    pub text: String,
}

/// Rotation by quarter turns, after an optional mirror about the x axis, then a shift:
/// the GDS order of a reference's STRANS.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub mirror_x: bool,
    pub quarter_turns: u8,
    pub shift: Point,
}

impl Default for Transform {
    fn default() -> Self {
        Transform { mirror_x: false, quarter_turns: 0, shift: Point::new(0, 0) }
    }
}

impl Transform {
    pub fn translate(x: Nm, y: Nm) -> Self {
        Transform { shift: Point::new(x, y), ..Default::default() }
    }
    /// Mirrored about the x axis (y -> -y), then shifted: how a placer flips a row (MX).
    pub fn mirror_x(x: Nm, y: Nm) -> Self {
        Transform { mirror_x: true, quarter_turns: 0, shift: Point::new(x, y) }
    }
    pub fn apply(&self, p: Point) -> Point {
        let (mut x, mut y) = (p.x, p.y);
        if self.mirror_x {
            y = -y;
        }
        for _ in 0..(self.quarter_turns % 4) {
            (x, y) = (-y, x);
        }
        Point::new(x + self.shift.x, y + self.shift.y)
    }
    /// self after inner: a point is first moved by inner, then by self.
    pub fn compose(&self, inner: &Transform) -> Transform {
        let mirror = self.mirror_x ^ inner.mirror_x;
        // A mirror reverses the sense of the inner rotation.
        let inner_turns = if self.mirror_x { (4 - inner.quarter_turns % 4) % 4 } else { inner.quarter_turns % 4 };
        let turns = (inner_turns + self.quarter_turns) % 4;
        let shift = self.apply(inner.shift);
        Transform { mirror_x: mirror, quarter_turns: turns, shift }
    }
}

/// A placed copy of another cell of the same library.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

/// A cell: shapes per layer, labels per layer and instances of other cells.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub rects: BTreeMap<Layer, Vec<Rect>>,
    pub polygons: BTreeMap<Layer, Vec<Polygon>>,
    pub paths: BTreeMap<Layer, Vec<Path>>,
    pub texts: BTreeMap<Layer, Vec<Text>>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.rects.entry(layer).or_default().push(r);
    }
    pub fn polygon(&mut self, layer: Layer, p: Polygon) {
        self.polygons.entry(layer).or_default().push(p);
    }
    pub fn path(&mut self, layer: Layer, p: Path) {
        self.paths.entry(layer).or_default().push(p);
    }
    pub fn text(&mut self, layer: Layer, at: Point, text: &str) {
        self.texts.entry(layer).or_default().push(Text { at, text: text.to_string() });
    }
    pub fn instance(&mut self, cell: &str, transform: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), transform });
    }
    /// All rectangles of a layer in this cell alone, paths broken into rectangles.
    pub fn layer_rects(&self, layer: Layer) -> Vec<Rect> {
        let mut v = self.rects.get(&layer).cloned().unwrap_or_default();
        for p in self.paths.get(&layer).into_iter().flatten() {
            v.extend(p.to_rects());
        }
        v
    }
    pub fn layers(&self) -> Vec<Layer> {
        let mut v: Vec<Layer> = self
            .rects
            .keys()
            .chain(self.polygons.keys())
            .chain(self.paths.keys())
            .chain(self.texts.keys())
            .copied()
            .collect();
        v.sort();
        v.dedup();
        v
    }
}

/// A library: the cells of one GDS file, written in the order given.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: &str) -> Self {
        Library { name: name.to_string(), cells: Vec::new() }
    }
    pub fn add(&mut self, cell: Cell) {
        self.cells.push(cell);
    }
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_then_shift_flips_a_row() {
        let t = Transform::mirror_x(0, 7560);
        assert_eq!(t.apply(Point::new(100, 200)), Point::new(100, 7360));
        let r = Rect::new(0, 0, 480, 3780).transformed(&t);
        assert_eq!(r, Rect::new(0, 3780, 480, 7560));
    }

    #[test]
    fn compose_matches_sequential_application() {
        let a = Transform { mirror_x: true, quarter_turns: 1, shift: Point::new(5, 7) };
        let b = Transform { mirror_x: false, quarter_turns: 3, shift: Point::new(-2, 11) };
        let p = Point::new(13, -4);
        assert_eq!(a.compose(&b).apply(p), a.apply(b.apply(p)));
        assert_eq!(b.compose(&a).apply(p), b.apply(a.apply(p)));
    }

    #[test]
    fn path_corners_are_filled() {
        let p = Path { points: vec![Point::new(0, 0), Point::new(1000, 0), Point::new(1000, 500)], width: 200 };
        let r = p.to_rects();
        assert_eq!(r[0], Rect::new(-100, -100, 1100, 100));
        assert_eq!(r[1], Rect::new(900, -100, 1100, 600));
    }
}
