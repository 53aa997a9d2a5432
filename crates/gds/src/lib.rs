//! SKAFF GDS-II writer. Writes a geom::Library with a 1 nm database unit
//! (1e-3 user units of 1 um). Dates are fixed so that the same layout gives the same bytes.

use geom::{Cell, Layer, Library, Path, Point, Rect, Transform};
use std::io::{self, Write};

// Record types (high byte) and data types (low byte), GDS-II stream format release 6.
const HEADER: u16 = 0x0002;
const BGNLIB: u16 = 0x0102;
const LIBNAME: u16 = 0x0206;
const UNITS: u16 = 0x0305;
const ENDLIB: u16 = 0x0400;
const BGNSTR: u16 = 0x0502;
const STRNAME: u16 = 0x0606;
const ENDSTR: u16 = 0x0700;
const BOUNDARY: u16 = 0x0800;
const PATH: u16 = 0x0900;
const SREF: u16 = 0x0A00;
const TEXT: u16 = 0x0C00;
const LAYER: u16 = 0x0D02;
const DATATYPE: u16 = 0x0E02;
const WIDTH: u16 = 0x0F03;
const XY: u16 = 0x1003;
const ENDEL: u16 = 0x1100;
const SNAME: u16 = 0x1206;
const TEXTTYPE: u16 = 0x1602;
const PRESENTATION: u16 = 0x1701;
const STRING: u16 = 0x1906;
const STRANS: u16 = 0x1A01;
const ANGLE: u16 = 0x1C05;
const PATHTYPE: u16 = 0x2102;

/// 2026-01-01 00:00:00, twice (modification and access).
const DATE: [i16; 12] = [2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0];

struct Stream<W: Write> {
    out: W,
}

impl<W: Write> Stream<W> {
    fn record(&mut self, kind: u16, data: &[u8]) -> io::Result<()> {
        let len = 4 + data.len();
        assert!(len <= u16::MAX as usize, "GDS record too long");
        self.out.write_all(&(len as u16).to_be_bytes())?;
        self.out.write_all(&kind.to_be_bytes())?;
        self.out.write_all(data)
    }
    fn empty(&mut self, kind: u16) -> io::Result<()> {
        self.record(kind, &[])
    }
    fn i16s(&mut self, kind: u16, v: &[i16]) -> io::Result<()> {
        let d: Vec<u8> = v.iter().flat_map(|x| x.to_be_bytes()).collect();
        self.record(kind, &d)
    }
    fn i32s(&mut self, kind: u16, v: &[i32]) -> io::Result<()> {
        let d: Vec<u8> = v.iter().flat_map(|x| x.to_be_bytes()).collect();
        self.record(kind, &d)
    }
    fn reals(&mut self, kind: u16, v: &[f64]) -> io::Result<()> {
        let d: Vec<u8> = v.iter().flat_map(|x| real8(*x)).collect();
        self.record(kind, &d)
    }
    /// Strings are padded to an even length with a NUL.
    fn string(&mut self, kind: u16, s: &str) -> io::Result<()> {
        let mut d = s.as_bytes().to_vec();
        if d.len() % 2 == 1 {
            d.push(0);
        }
        self.record(kind, &d)
    }
    fn layer(&mut self, l: Layer, datakind: u16) -> io::Result<()> {
        self.i16s(LAYER, &[l.layer])?;
        self.i16s(datakind, &[l.datatype])
    }
    fn xy(&mut self, pts: &[Point]) -> io::Result<()> {
        let v: Vec<i32> = pts.iter().flat_map(|p| [coord(p.x), coord(p.y)]).collect();
        self.i32s(XY, &v)
    }
}

fn coord(v: i64) -> i32 {
    i32::try_from(v).expect("coordinate beyond the GDS 32-bit range")
}

/// An 8-byte GDS real: sign bit, excess-64 base-16 exponent, 56-bit mantissa.
pub fn real8(v: f64) -> [u8; 8] {
    if v == 0.0 {
        return [0; 8];
    }
    let sign = if v < 0.0 { 0x80u8 } else { 0 };
    let mut m = v.abs();
    let mut exp: i32 = 64;
    while m >= 1.0 {
        m /= 16.0;
        exp += 1;
    }
    while m < 1.0 / 16.0 {
        m *= 16.0;
        exp -= 1;
    }
    let mant = (m * (1u64 << 56) as f64).round() as u64;
    let mut out = [0u8; 8];
    out[0] = sign | exp as u8;
    out[1..].copy_from_slice(&mant.to_be_bytes()[1..]);
    out
}

/// Writes the library as a GDS-II stream.
pub fn write<W: Write>(lib: &Library, out: W) -> io::Result<()> {
    let mut s = Stream { out };
    s.i16s(HEADER, &[600])?;
    s.i16s(BGNLIB, &DATE)?;
    s.string(LIBNAME, &lib.name)?;
    s.reals(UNITS, &[1e-3, 1e-9])?;
    for c in &lib.cells {
        write_cell(&mut s, c)?;
    }
    s.empty(ENDLIB)?;
    s.out.flush()
}

/// Writes to a file through a temporary name, so that a failed run leaves no half-written GDS.
pub fn write_file(lib: &Library, path: &std::path::Path) -> io::Result<()> {
    let tmp = path.with_extension("gds.part");
    {
        let f = std::fs::File::create(&tmp)?;
        write(lib, io::BufWriter::new(f))?;
    }
    std::fs::rename(&tmp, path)
}

fn write_cell<W: Write>(s: &mut Stream<W>, c: &Cell) -> io::Result<()> {
    s.i16s(BGNSTR, &DATE)?;
    s.string(STRNAME, &c.name)?;
    for (l, rects) in &c.rects {
        for r in rects {
            boundary(s, *l, &rect_points(r))?;
        }
    }
    for (l, polys) in &c.polygons {
        for p in polys {
            boundary(s, *l, &p.points)?;
        }
    }
    for (l, paths) in &c.paths {
        for p in paths {
            path(s, *l, p)?;
        }
    }
    for (l, texts) in &c.texts {
        for t in texts {
            s.empty(TEXT)?;
            s.layer(*l, TEXTTYPE)?;
            // Centre-centre presentation, as the kit's labels.
            s.i16s(PRESENTATION, &[0x0005])?;
            s.xy(&[t.at])?;
            s.string(STRING, &t.text)?;
            s.empty(ENDEL)?;
        }
    }
    for i in &c.instances {
        s.empty(SREF)?;
        s.string(SNAME, &i.cell)?;
        strans(s, &i.transform)?;
        s.xy(&[i.transform.shift])?;
        s.empty(ENDEL)?;
    }
    s.empty(ENDSTR)
}

fn rect_points(r: &Rect) -> Vec<Point> {
    r.corners().to_vec()
}

fn boundary<W: Write>(s: &mut Stream<W>, l: Layer, pts: &[Point]) -> io::Result<()> {
    s.empty(BOUNDARY)?;
    s.layer(l, DATATYPE)?;
    let mut closed = pts.to_vec();
    closed.push(pts[0]);
    s.xy(&closed)?;
    s.empty(ENDEL)
}

fn path<W: Write>(s: &mut Stream<W>, l: Layer, p: &Path) -> io::Result<()> {
    s.empty(PATH)?;
    s.layer(l, DATATYPE)?;
    // Pathtype 2: square ends extended by half the width, as geom::Path::to_rects draws it.
    s.i16s(PATHTYPE, &[2])?;
    s.i32s(WIDTH, &[coord(p.width)])?;
    s.xy(&p.points)?;
    s.empty(ENDEL)
}

fn strans<W: Write>(s: &mut Stream<W>, t: &Transform) -> io::Result<()> {
    if !t.mirror_x && t.quarter_turns % 4 == 0 {
        return Ok(());
    }
    let flags: u16 = if t.mirror_x { 0x8000 } else { 0 };
    s.record(STRANS, &flags.to_be_bytes())?;
    if t.quarter_turns % 4 != 0 {
        s.reals(ANGLE, &[90.0 * (t.quarter_turns % 4) as f64])?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn real8_encodes_the_units() {
        // 1e-3 and 1e-9 as every GDS writer encodes them.
        assert_eq!(real8(1e-3), [0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54]);
        assert_eq!(real8(90.0), [0x42, 0x5a, 0, 0, 0, 0, 0, 0]);
    }
}
