//! Our GDS read back with gds21: the same cells, layers, datatypes and coordinates.

use geom::{Cell, Layer, Library, Path, Point, Polygon, Rect, Transform};
use gds21::{GdsElement, GdsLibrary};

fn sample() -> Library {
    let mut leaf = Cell::new("leaf");
    leaf.rect(Layer::new(8, 0), Rect::new(-220, -220, 7680, 220));
    leaf.polygon(Layer::new(5, 0), Polygon::new(vec![Point::new(0, 0), Point::new(130, 0), Point::new(130, 900), Point::new(0, 900)]));
    leaf.path(Layer::new(10, 0), Path { points: vec![Point::new(0, 1000), Point::new(2000, 1000), Point::new(2000, 3000)], width: 200 });
    leaf.text(Layer::new(8, 25), Point::new(100, 0), "VSS");
    let mut top = Cell::new("top");
    top.instance("leaf", Transform::translate(480, 0));
    top.instance("leaf", Transform::mirror_x(960, 7560));
    let mut lib = Library::new("skaff_test");
    lib.add(leaf);
    lib.add(top);
    lib
}

#[test]
fn gds21_reads_back_cells_layers_and_coordinates() {
    let dir = std::env::temp_dir().join(format!("skaff_gds_readback_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("t.gds");
    gds::write_file(&sample(), &path).unwrap();
    let lib = GdsLibrary::load(&path).expect("gds21 reads our GDS");
    assert_eq!(lib.name, "skaff_test");
    let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, ["leaf", "top"]);
    let leaf = &lib.structs[0];
    let mut boundaries = Vec::new();
    let mut texts = Vec::new();
    let mut paths = Vec::new();
    for e in &leaf.elems {
        match e {
            GdsElement::GdsBoundary(b) => boundaries.push((b.layer, b.datatype, b.xy.iter().map(|p| (p.x, p.y)).collect::<Vec<_>>())),
            GdsElement::GdsTextElem(t) => texts.push((t.layer, t.texttype, t.string.clone(), t.xy.x, t.xy.y)),
            GdsElement::GdsPath(p) => paths.push((p.layer, p.datatype, p.width, p.xy.iter().map(|q| (q.x, q.y)).collect::<Vec<_>>())),
            _ => {}
        }
    }
    assert!(boundaries.contains(&(8, 0, vec![(-220, -220), (7680, -220), (7680, 220), (-220, 220), (-220, -220)])));
    assert!(boundaries.contains(&(5, 0, vec![(0, 0), (130, 0), (130, 900), (0, 900), (0, 0)])));
    assert_eq!(texts, vec![(8, 25, "VSS".to_string(), 100, 0)]);
    assert_eq!(paths, vec![(10, 0, Some(200), vec![(0, 1000), (2000, 1000), (2000, 3000)])]);
    let refs: Vec<_> = lib.structs[1]
        .elems
        .iter()
        .filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some((r.name.clone(), r.xy.x, r.xy.y, r.strans.as_ref().map(|s| s.reflected))) } else { None })
        .collect();
    assert_eq!(refs, vec![("leaf".to_string(), 480, 0, None), ("leaf".to_string(), 960, 7560, Some(true))]);
    // UNITS: a database unit is 1e-3 user units (um) and 1e-9 m.
    assert_eq!(format!("{:?}", lib.units), "GdsUnits(0.001, 1e-9)");
}
