use morgm::floorplan::{self, Floorplan};
use morgm::geometry::*;
use morgm::route::{self, Access};
use std::collections::BTreeMap;

fn strap(net: &str, cell: &str, x0: i64, y: i64, x1: i64) -> Access {
    Access { net: net.into(), cell: cell.into(), rect: Rect::new(x0, y, x1, y + 290), layer: METAL2 }
}

fn base() -> Drawing {
    let mut drawing = Drawing { name: "case".into(), ..Default::default() };
    drawing.add(METAL1, Rect::new(0, 0, 40_000, 40_000), Some("vss"));
    drawing
}

#[test]
fn tracks_are_tried_nearest_first_and_the_lower_of_two_first() {
    assert_eq!(route::track_order(5000, 4000, 6500), [5000, 4500, 5500, 4000, 6000, 6500]);
    assert_eq!(route::track_order(4000, 4000, 5000), [4000, 4500, 5000]);
    assert_eq!(route::track_order(5000, 4000, 5000), [5000, 4500, 4000]);
    assert!(route::clear(&Rect::new(0, 0, 100, 100), &Rect::new(350, 0, 400, 100), 250));
    assert!(!route::clear(&Rect::new(0, 0, 100, 100), &Rect::new(340, 0, 400, 100), 250));
    assert!(!route::clear(&Rect::new(340, 0, 400, 100), &Rect::new(0, 0, 100, 100), 250));
}

// The trunk takes the median strap's height, with the straps given in either order.
#[test]
fn a_net_meets_on_one_trunk_at_its_median_strap() {
    for order in [[0, 1, 2], [2, 1, 0]] {
        let list = [strap("a", "one", 1000, 5000, 9000), strap("a", "two", 2000, 20_000, 12_000), strap("a", "three", 1000, 30_000, 8000)];
        let accesses: Vec<Access> = order.iter().map(|&k| list[k].clone()).collect();
        let mut drawing = base();
        let routed = route::route(&mut drawing, &accesses, &["a"], &[], &[], &[], &[]).unwrap();
        assert_eq!(routed.len(), 1);
        assert_eq!(routed[0].trunk.center_y(), 20_145, "{order:?}");
        assert_eq!(routed[0].drops.len(), 3);
        assert_eq!(drawing.on(VIA2).count(), 3);
        // drops that face each other share a place, and then their Via3 at the trunk
        let trunk = routed[0].trunk;
        for drop in &routed[0].drops {
            assert_eq!(drawing.on(VIA3).filter(|via| drop.contains(&via.rect) && trunk.contains(&via.rect)).count(), 1, "{drop:?}");
        }
        for (drop, access) in routed[0].drops.iter().zip(&accesses) {
            assert!(drop.x0 >= access.rect.x0 && drop.x1 <= access.rect.x1, "a drop off its strap");
        }
    }
}

#[test]
fn a_wide_net_takes_three_vias_and_a_drop_every_20_um() {
    let accesses = [strap("vdd", "one", 0, 5000, 38_000), strap("vdd", "two", 0, 20_000, 10_000)];
    let mut drawing = base();
    let routed = route::route(&mut drawing, &accesses, &[], &[], &["vdd"], &[], &[]).unwrap();
    assert_eq!(routed[0].drops.len(), 3, "two drops on the 38 um strap, one on the 10 um strap");
    assert!(routed[0].drops.iter().all(|drop| drop.width() == 1200));
    assert_eq!(drawing.on(VIA3).count(), 27);
}

#[test]
fn a_strap_with_no_free_place_fails_with_its_net_and_cell() {
    let mut drawing = base();
    drawing.add(METAL3, Rect::new(0, 0, 40_000, 40_000), Some("other"));
    let accesses = [strap("a", "one", 1000, 5000, 9000), strap("a", "two", 1000, 9000, 9000)];
    let error = route::route(&mut drawing, &accesses, &["a"], &[], &[], &[], &[]).unwrap_err();
    assert!(error.contains("for a") && error.contains("the strap of a in"), "{error}");
}

#[test]
fn rows_stack_the_gap_apart_and_a_cell_placed_twice_is_refused() {
    let plan: Floorplan = toml::from_str("name = \"c\"\ngap_um = 2.0\n[[row]]\ncells = [\"a\", \"b\"]\n[[row]]\ncells = [\"c\"]\n").unwrap();
    let sizes: BTreeMap<String, Rect> = [("a", Rect::new(0, 0, 5000, 3000)), ("b", Rect::new(0, 0, 4000, 7000)), ("c", Rect::new(0, 0, 9000, 1000))].into_iter().map(|(n, r)| (n.to_string(), r)).collect();
    let placed = floorplan::place(&plan, &sizes).unwrap();
    let at = |name: &str| placed.iter().find(|p| p.name == name).unwrap().outline;
    assert_eq!(at("b"), Rect::new(7000, 0, 11_000, 7000));
    assert_eq!(at("c").y0, 9000, "the taller cell of the first row sets its height");
    let mut missing = sizes.clone();
    missing.remove("c");
    assert!(floorplan::place(&plan, &missing).unwrap_err().contains("places c"));

    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("floorplan_twice");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("plan.toml"), "name = \"c\"\ngap_um = 2.0\n[[row]]\ncells = [\"a\", \"a\"]\n").unwrap();
    assert!(Floorplan::read(&folder.join("plan.toml")).unwrap_err().contains("a is placed twice"));
    assert!(Floorplan::read(&folder.join("no_such.toml")).unwrap_err().contains("no_such.toml"));
}

// A pad as narrow as a cmim's stack takes its drop at its centre, even off the 10 nm steps.
#[test]
fn a_pad_takes_its_drop_at_its_centre() {
    let accesses = [
        Access { net: "in".into(), cell: "pad".into(), rect: Rect::new(10_005, 5000, 10_385, 5380), layer: METAL2 },
        strap("in", "row", 2000, 15_000, 20_000),
    ];
    let mut drawing = base();
    let routed = route::route(&mut drawing, &accesses, &["in"], &[], &["in"], &[], &[]).unwrap();
    assert_eq!(routed[0].drops[0].center_x(), 10_195);
}

#[test]
fn a_wide_net_falls_back_to_a_narrow_drop_where_a_wide_one_has_no_room() {
    let mut drawing = base();
    drawing.add(METAL3, Rect::new(1200, 0, 1500, 40_000), Some("other"));
    let accesses = [strap("vdd", "short", 0, 5000, 3000), strap("vdd", "long", 0, 20_000, 30_000)];
    let routed = route::route(&mut drawing, &accesses, &[], &[], &["vdd"], &[], &[]).unwrap();
    let widths: Vec<i64> = routed[0].drops.iter().map(Rect::width).collect();
    assert_eq!(widths, [290, 1200, 1200]);
}

// Another net's drop keeps 1 um from a signal net's wire, and 0.25 um from any other net's.
#[test]
fn a_drop_keeps_a_micron_from_a_signal_wire() {
    // with no signal net the drop takes its place at the strap's east end, which faces the other
    // strap, 0.45 um from the wire
    for (signals, least) in [(vec!["in"], 1000), (vec![], 450)] {
        let mut drawing = base();
        // a Metal3 wire of `in` at x 5 to 5.29 um, a strap of b whose east end lies beside it, and
        // one further east beyond the wire
        drawing.add(METAL3, Rect::new(5000, 0, 5290, 40_000), Some("in"));
        let accesses = [strap("b", "one", 1000, 5000, 4850), strap("b", "two", 8000, 20_000, 10_000)];
        let routed = route::route(&mut drawing, &accesses, &["b"], &[], &[], &[], &signals).unwrap();
        let drop = routed[0].drops[0];
        assert!(5000 - drop.x1 >= least, "{signals:?}: a drop at {drop:?}");
        assert!(5000 - drop.x1 < least + 100, "{signals:?}: the drop is not the nearest free place, {drop:?}");
    }
}

// A doubled net: 0.7 um drops and trunk, two Via2 on a strap that holds them, one on a pad that
// holds only one, and two by two Via3 at each junction.
#[test]
fn a_doubled_net_takes_two_vias_across_each_junction() {
    let accesses = [
        Access { net: "x".into(), cell: "pad".into(), rect: Rect::new(10_005, 5000, 10_385, 5290), layer: METAL2 },
        strap("x", "row", 2000, 15_000, 20_000),
    ];
    let mut drawing = base();
    let routed = route::route(&mut drawing, &accesses, &["x"], &[], &[], &["x"], &[]).unwrap();
    assert!(routed[0].drops.iter().all(|drop| drop.width() == 700), "{:?}", routed[0].drops);
    assert_eq!(routed[0].trunk.height(), 700);
    let via2_at = |y: i64| drawing.on(VIA2).filter(|via| via.rect.center_y() == y + 145).count();
    assert_eq!((via2_at(5000), via2_at(15_000)), (1, 2));
    let trunk = routed[0].trunk;
    for drop in &routed[0].drops {
        assert_eq!(drawing.on(VIA3).filter(|via| drop.contains(&via.rect) && trunk.contains(&via.rect)).count(), 4, "{drop:?}");
    }
}

// A strap with no place 1 um from a signal wire still takes its drop, at the metals' own space.
#[test]
fn a_drop_with_no_room_beside_a_signal_wire_keeps_the_metal_space() {
    let mut drawing = base();
    drawing.add(METAL3, Rect::new(5000, 0, 5290, 40_000), Some("in"));
    // a strap too short for two places takes its drop in its middle, at x 4.425 um
    let accesses = [strap("b", "one", 4000, 5000, 4850), strap("b", "two", 0, 20_000, 2000)];
    let routed = route::route(&mut drawing, &accesses, &["b"], &[], &[], &[], &["in"]).unwrap();
    assert_eq!(5000 - routed[0].drops[0].x1, 430);
}

// A lone drop takes the place along its strap that faces the net's other straps, either way.
#[test]
fn a_lone_drop_faces_the_other_straps_of_its_net() {
    for (other, west) in [(30_000, true), (-20_000, false)] {
        let mut drawing = base();
        drawing.add(METAL1, Rect::new(-25_000, 0, 35_000, 100), None);
        let accesses = [strap("b", "long", 0, 5000, 20_000), strap("b", "short", other, 20_000, other + 1000)];
        let routed = route::route(&mut drawing, &accesses, &["b"], &[], &[], &[], &[]).unwrap();
        let drop = routed[0].drops[0];
        if west {
            assert!(drop.x1 > 19_000, "the other strap lies east: {drop:?}");
        } else {
            assert!(drop.x0 < 1000, "the other strap lies west: {drop:?}");
        }
    }
    let one = strap("b", "one", 0, 0, 1000);
    let list = [&one];
    assert_eq!(route::toward(&one, &list), 1000, "with no other strap the drop stays at the east end");
}

#[test]
fn vias_across_fill_the_wire_on_the_via_pitch() {
    let counts: Vec<usize> = [290, 700, 1200, 2400].iter().map(|width| route::vias_across(*width).len()).collect();
    assert_eq!(counts, [1, 2, 3, 6]);
    assert_eq!(route::vias_across(1200), [-410, 0, 410]);
    assert_eq!(route::vias_across(700), [-205, 205]);
}

// A rail's drop takes two rows of Via2 on a wide strap and one on a narrow one, whichever of the
// two comes first.
#[test]
fn a_rail_takes_two_rows_of_vias_on_a_wide_strap_and_one_on_a_narrow_one() {
    let wide = Access { net: "vdd".into(), cell: "wide".into(), rect: Rect::new(0, 5000, 6000, 5800), layer: METAL2 };
    let narrow = Access { net: "vdd".into(), cell: "narrow".into(), rect: Rect::new(0, 20_000, 6000, 20_290), layer: METAL2 };
    for accesses in [[wide.clone(), narrow.clone()], [narrow.clone(), wide.clone()]] {
        let mut drawing = base();
        route::route(&mut drawing, &accesses, &[], &["vdd"], &[], &[], &[]).unwrap();
        let on = |strap: &Rect| drawing.on(VIA2).filter(|via| strap.contains(&via.rect)).count();
        let rows = |strap: &Rect| drawing.on(VIA2).filter(|via| strap.contains(&via.rect)).map(|via| via.rect.y0).collect::<std::collections::BTreeSet<_>>().len();
        assert_eq!(rows(&wide.rect), 2, "{accesses:?}");
        assert_eq!(rows(&narrow.rect), 1, "{accesses:?}");
        assert!(on(&wide.rect) > on(&narrow.rect), "{} and {}", on(&wide.rect), on(&narrow.rect));
    }
}
