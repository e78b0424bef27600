use morgm::sizing::{self, Bound, Grid, Plan, AXES};
use std::collections::BTreeMap;
mod common;

use common::root;

// GRID INDEX
#[test]
fn a_grid_index_and_its_position_agree() {
    let grid = Grid { steps: [3, 4, 2, 5, 1, 6] };
    for index in 0..grid.len() {
        assert_eq!(grid.index(&grid.position(index)), index);
    }
    assert_eq!(grid.position(1), [0, 0, 0, 0, 0, 1], "the last axis counts fastest");
    assert_eq!(grid.position(grid.len() - 1), [2, 3, 1, 4, 0, 5]);
}

#[test]
fn the_coarse_part_holds_both_ends_of_every_axis() {
    let grid = Grid { steps: [7, 6, 1, 4, 5, 2] };
    let coarse = grid.coarse(&[3, 2, 2, 3, 2, 5]);
    let steps: Vec<Vec<usize>> = (0..AXES).map(|axis| {
        let mut list: Vec<usize> = coarse.iter().map(|&index| grid.position(index)[axis]).collect();
        list.sort_unstable();
        list.dedup();
        list
    }).collect();
    assert_eq!(steps, vec![vec![0, 3, 6], vec![0, 2, 4, 5], vec![0], vec![0, 3], vec![0, 2, 4], vec![0, 1]]);
    assert_eq!(coarse.len(), 3 * 4 * 2 * 3 * 2, "every combination once");
    assert!(coarse.windows(2).all(|pair| pair[0] < pair[1]), "in grid order");

    // the sizing grid
    let sizing = sizing::grid();
    let coarse = sizing.coarse(&sizing::COARSE.stride);
    assert_eq!(sizing.len(), 17 * 14 * 21 * 8 * 9 * 23);
    let coarse_steps = |steps: usize, stride: usize| (0..steps).step_by(stride).count() + usize::from((steps - 1) % stride != 0);
    let expected: usize = sizing.steps.iter().zip(sizing::COARSE.stride).map(|(&steps, stride)| coarse_steps(steps, stride)).product();
    assert_eq!(coarse.len(), expected);
    assert_eq!((coarse[0], coarse[coarse.len() - 1]), (0, sizing.len() - 1));
}

#[test]
fn a_neighbourhood_is_held_to_the_ends() {
    let grid = Grid { steps: [3, 3, 3, 3, 3, 9] };
    let middle = grid.index(&[1, 1, 1, 1, 1, 4]);
    assert_eq!(grid.around(middle, 1).len(), 729);
    assert_eq!(grid.around(0, 1).len(), 64);
    assert_eq!(grid.around(middle, 0), vec![middle]);

    // four steps from step 4 of 9 reach both ends, and from step 6 the last end
    let last_axis = |index: usize, step: usize| {
        let mut steps: Vec<usize> = grid.around(index, step).into_iter().map(|index| grid.position(index)[5]).collect();
        steps.sort_unstable();
        steps.dedup();
        steps
    };
    assert_eq!(last_axis(middle, 4), [0, 4, 8]);
    assert_eq!(last_axis(grid.index(&[1, 1, 1, 1, 1, 6]), 4), [2, 6, 8]);
    assert_eq!(last_axis(grid.index(&[1, 1, 1, 1, 1, 8]), 2), [6, 8]);
}

// COARSE SEARCH AGAINST THE WHOLE SWEEP
/// A stand-in for the sizing's bandwidth: a hill whose top lies past a rule that refuses points,
/// as the headroom sum does, so that the best point sits on the rule's edge.
fn hill(grid: &Grid, top: [f64; AXES], weight: [f64; AXES], limit: f64, index: usize) -> Option<f64> {
    let at = grid.position(index);
    let spent = at[0] as f64 + 0.5 * at[1] as f64 + 0.8 * at[5] as f64;
    if spent > limit {
        return None;
    }
    Some(-(0..AXES).map(|axis| weight[axis] * (at[axis] as f64 - top[axis]).powi(2)).sum::<f64>())
}

fn best_of(grid: &Grid, plan: &Plan, workers: usize, score: &(impl Fn(usize) -> Option<f64> + Sync)) -> (usize, usize) {
    let searched = sizing::search(grid, plan, workers, score, |value| *value, |_| None);
    (sizing::best(&searched.results, |value| *value, 1)[0], searched.results.len())
}

#[test]
fn the_coarse_search_finds_the_best_of_the_whole_sweep() {
    let grid = Grid { steps: [10, 9, 8, 5, 4, 12] };
    let cases = [
        ([7.0, 6.0, 3.2, 2.4, 1.6, 10.5], [1.0, 0.7, 0.3, 0.05, 0.05, 0.6], 12.0),
        ([2.0, 1.0, 5.0, 4.0, 0.0, 3.0], [0.5, 1.0, 0.2, 0.1, 0.1, 0.4], 30.0),
        ([9.0, 8.0, 7.0, 4.0, 3.0, 11.0], [1.0, 1.0, 0.5, 0.2, 0.2, 1.0], 9.4),
        ([4.4, 2.7, 6.1, 1.3, 2.2, 7.7], [0.8, 0.3, 0.9, 0.4, 0.3, 0.2], 100.0),
    ];
    for (top, weight, limit) in cases {
        let score = |index: usize| hill(&grid, top, weight, limit, index);
        let (whole, all) = best_of(&grid, &sizing::WHOLE, 2, &score);
        let (coarse, swept) = best_of(&grid, &sizing::COARSE, 2, &score);
        assert_eq!(all, grid.len());
        assert_eq!(grid.position(coarse), grid.position(whole), "top {top:?}, limit {limit}");
        assert!(swept * 4 < grid.len(), "the coarse search swept {swept} of {} points", grid.len());
    }
}

#[test]
fn the_coarse_search_finds_the_higher_of_two_hills() {
    // two tops of nearly one height on either side of the rule's edge, as pass 2 has them
    let grid = Grid { steps: [10, 9, 8, 5, 4, 12] };
    for (first, second) in [(0.0, -0.4), (-0.4, 0.0)] {
        let score = |index: usize| {
            let low = hill(&grid, [3.0, 6.0, 6.0, 2.0, 1.0, 8.0], [1.0, 0.7, 0.3, 0.1, 0.1, 0.6], 11.0, index)?;
            let high = hill(&grid, [6.0, 3.0, 2.0, 3.0, 2.0, 4.0], [1.0, 0.7, 0.3, 0.1, 0.1, 0.6], 11.0, index)?;
            Some((low + first).max(high + second))
        };
        let (whole, _) = best_of(&grid, &sizing::WHOLE, 2, &score);
        let (coarse, _) = best_of(&grid, &sizing::COARSE, 2, &score);
        assert_eq!(grid.position(coarse), grid.position(whole), "tops {first} and {second}");
    }
}

#[test]
fn a_region_that_the_coarse_part_misses_is_found_from_the_nearest_refusals() {
    // only points within one step of an off-stride point pass, so every coarse point is refused;
    // the refusal's distance to that point plays the rule's shortfall
    let grid = Grid { steps: [10, 9, 8, 5, 4, 12] };
    let centre = [5usize, 3, 2, 1, 1, 6];
    let distance = |index: usize| grid.position(index).iter().zip(centre).map(|(&at, c)| at.abs_diff(c)).sum::<usize>();
    let outcome = |index: usize| if distance(index) <= 1 { Ok(-(distance(index) as f64)) } else { Err(-(distance(index) as f64)) };
    let score = |result: &Result<f64, f64>| result.ok();
    let near = |result: &Result<f64, f64>| result.err();
    let searched = sizing::search(&grid, &sizing::COARSE, 2, outcome, score, near);
    let top = sizing::best(&searched.results, score, 1);
    assert_eq!(top.len(), 1, "no candidate found");
    assert_eq!(grid.position(top[0]), centre);
    // without the refusals' ranking the search stops after the coarse part with nothing
    let blind = sizing::search(&grid, &sizing::COARSE, 2, outcome, score, |_| None);
    assert!(sizing::best(&blind.results, score, 1).is_empty());
}

#[test]
fn the_best_points_break_ties_by_grid_order() {
    let results: BTreeMap<usize, Option<f64>> = [(9, Some(2.0)), (3, Some(1.0)), (5, Some(2.0)), (4, None), (1, Some(1.0))].into_iter().collect();
    assert_eq!(sizing::best(&results, |value| *value, 3), vec![5, 9, 1]);
    assert_eq!(sizing::best(&results, |value| *value, 9), vec![5, 9, 1, 3]);
}

#[test]
fn the_search_is_the_same_on_any_number_of_workers() {
    let grid = Grid { steps: [10, 9, 8, 5, 4, 12] };
    // each point takes its own time, so that the workers finish in a different order each run
    let score = |index: usize| {
        std::thread::sleep(std::time::Duration::from_micros((index * 7919 % 13) as u64));
        hill(&grid, [6.0, 5.0, 2.5, 3.0, 1.0, 8.0], [1.0, 0.7, 0.3, 0.1, 0.1, 0.6], 11.0, index)
    };
    let runs: Vec<_> = [1, 2, 7].iter().map(|&workers| {
        let searched = sizing::search(&grid, &sizing::COARSE, workers, score, |value| *value, |_| None);
        (searched.results, searched.coarse, searched.refined, searched.rounds)
    }).collect();
    assert!(runs[0].2 > 0 && runs[0].3 > 0, "the search refined");
    assert_eq!(runs[0], runs[1]);
    assert_eq!(runs[0], runs[2]);
}

// GRID BOUNDS
#[test]
fn the_bound_of_a_step() {
    assert_eq!(Bound::of(0, 5), Bound::Lower);
    assert_eq!(Bound::of(1, 5), Bound::Inside);
    assert_eq!(Bound::of(3, 5), Bound::Inside);
    assert_eq!(Bound::of(4, 5), Bound::Upper);
}

#[test]
fn the_grid_bound_of_m1_and_iref() {
    let grid = sizing::grid();
    let (m1_last, iref_last) = (sizing::M1_UNITS.len() - 1, sizing::IREF_UA.len() - 1);
    let flags = |m1: usize, iref: usize| {
        let axes = sizing::axes(grid.index(&[4, m1, 5, 3, 2, iref]));
        (axes["m1_units"].bound, axes["iref_ua"].bound)
    };
    assert_eq!(flags(0, 0), (Bound::Lower, Bound::Lower));
    assert_eq!(flags(m1_last, iref_last), (Bound::Upper, Bound::Upper));
    assert_eq!(flags(1, iref_last - 1), (Bound::Inside, Bound::Inside));
    assert_eq!(flags(m1_last - 1, 1), (Bound::Inside, Bound::Inside));
    assert_eq!(flags(0, iref_last), (Bound::Lower, Bound::Upper));
    assert_eq!(flags(m1_last, 0), (Bound::Upper, Bound::Lower));

    let axes = sizing::axes(grid.index(&[4, m1_last, 5, 3, 2, 0]));
    let m1 = &axes["m1_units"];
    assert_eq!((m1.low, m1.high, m1.chosen), (7.0, 20.0, 20.0));
    let iref = &axes["iref_ua"];
    assert_eq!((iref.low, iref.high, iref.chosen), (80.0, 300.0, 80.0));
    assert_eq!(axes.keys().map(String::as_str).collect::<Vec<_>>(), ["iref_ua", "m1_units", "pair_unit_um", "rd1_ohm", "tail_unit_um", "vb"]);
    assert!(axes.iter().filter(|(name, _)| !["m1_units", "iref_ua"].contains(&name.as_str())).all(|(_, axis)| axis.bound == Bound::Inside));
}

#[test]
fn each_design_file_says_where_its_choice_lies_on_the_grid() {
    for file in ["design/pass1/design.toml", "design/design.toml"] {
        let design = sizing::read_design(&root().join(file)).unwrap();
        let sizes = &design.sizes;
        let chosen = [("vb", sizes.vb), ("m1_units", sizes.m1_units as f64), ("pair_unit_um", sizes.pair_unit_um), ("tail_unit_um", sizes.tail_unit_um), ("iref_ua", sizes.iref_ua)];
        for (name, value) in chosen {
            assert_eq!(design.grid[name].chosen, value, "{file}: {name}");
        }
        assert_eq!(design.grid.len(), AXES, "{file}");
        for (name, axis) in &design.grid {
            let expected = if axis.chosen == axis.low { Bound::Lower } else if axis.chosen == axis.high { Bound::Upper } else { Bound::Inside };
            assert_eq!(axis.bound, expected, "{file}: {name}");
        }

        // a flag that is not a place on the grid, and a missing table, fail
        let text = sizing::write_design(&design).unwrap();
        assert_eq!(toml::from_str::<sizing::Design>(&text).unwrap(), design);
        let garbled = text.replacen("bound = \"", "bound = \"middle", 1);
        assert!(toml::from_str::<sizing::Design>(&garbled).is_err());
        let value: toml::Value = toml::from_str(&text).unwrap();
        let mut table = value.as_table().unwrap().clone();
        table.remove("grid");
        assert!(toml::from_str::<sizing::Design>(&toml::to_string(&table).unwrap()).is_err());
    }
}

// CORNERS OF THE SEARCH
#[test]
fn rf_and_cf_are_chosen_at_the_sizing_corners_only() {
    let library = sizing::Library::read(&root().join("signoff/tia.limits.toml"), &root().join("tables/gmid"), &root().join("tables/wells.csv")).unwrap();
    let names: Vec<&str> = library.corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["tt", "slow", "fast", "slow_cold"]);
}
