// The extracted form of the gm/ID tables: one finger of each kind's reference leaf, with the
// diffusions that the leaf draws, held to KLayout's measure of the leaf and to an ngspice run of
// the finger that Magic extracts from it.
use morgm::gmid::{self, Column, Form, Kind};
use morgm::{leaves, ngspice};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::Command;
mod common;

use common::{cases, draw_leaves, klayout, root, same_decks, scratch};

fn close(actual: f64, expected: f64, tolerance: f64, what: &str) {
    let error = (actual / expected - 1.0).abs();
    assert!(error <= tolerance, "{what}: {actual:e} against {expected:e}, {:.2}% apart", error * 100.0);
}

/// Draws the two reference leaves with layout/leaves.py into a folder of the test's own.
fn draw_references(test: &str) -> PathBuf {
    let folder = scratch(test);
    draw_leaves(&folder, &serde_json::json!({ "leaves": leaves::references() }).to_string());
    folder
}

fn diffusion_of(forms: &gmid::Forms, kind: Kind) -> gmid::Diffusion {
    match forms.iter().find(|(k, _)| *k == kind).unwrap().1 {
        Form::Extracted(diffusion) => diffusion,
        Form::Schematic => panic!("the extracted forms hold a schematic form"),
    }
}

#[test]
fn reference_diffusions_match_klayout() {
    let folder = draw_references("extracted_klayout");
    let forms = leaves::extracted_forms(&folder.join("leaves.pins.json")).unwrap();
    for kind in Kind::ALL {
        let name = gmid::reference_leaf(kind);
        let (ok, log) = klayout("tests/diffusion.py", &[("gds", folder.join("leaves.gds").display().to_string()), ("cell", name.clone())]);
        assert!(ok, "{log}");
        let regions: Vec<(f64, f64)> = log
            .lines()
            .filter_map(|line| line.strip_prefix("diffusion "))
            .map(|rest| {
                let words: Vec<f64> = rest.split_whitespace().map(|word| word.parse().unwrap()).collect();
                (words[2], words[3])
            })
            .collect();
        assert_eq!(regions.len(), 3, "{name}: two fingers give three diffusions: {log}");
        let d = diffusion_of(&forms, kind);
        // the source is the left end, the drain the middle shared by both gates
        close(d.as_um2, regions[0].0, 1e-4, &format!("{name} source area"));
        close(d.ps_um, regions[0].1, 1e-4, &format!("{name} source perimeter"));
        close(d.ad_um2, regions[1].0 / 2.0, 1e-4, &format!("{name} drain area"));
        close(d.pd_um, regions[1].1 / 2.0, 1e-4, &format!("{name} drain perimeter"));
    }
}

#[test]
fn committed_extracted_decks_equal_the_generator() {
    let folder = draw_references("extracted_decks");
    let forms = leaves::extracted_forms(&folder.join("leaves.pins.json")).unwrap();
    let corners = gmid::corners(&root().join("signoff/tia.limits.toml")).unwrap();
    let fresh = scratch("extracted_decks/fresh");
    let written = gmid::write_decks(&corners, &fresh, &forms).unwrap();
    assert_eq!(written.len(), 2 * corners.len() * gmid::LENGTHS.len());
    same_decks(&written, &cases().join("gmid/extracted"));
}

const ONE_LEAF: &str = r#"{"morgm_nmos_w4_l0p13_ng2": {"bbox": [0, -0.5, 1.32, 2.5], "body": [0, 0, 1.32, 2],
  "terminals": {"g": [[0.34, -0.18, 0.47, 2.18], [0.85, -0.18, 0.98, 2.18]], "d": [[0.58, 0, 0.74, 2]], "s": [[0.07, 0, 0.23, 2], [1.09, 0, 1.25, 2]]}}}"#;

#[test]
fn the_diffusion_of_a_leaf_by_hand() {
    // Activ 1.32 x 2 um, gates at 0.34 and 0.85: a 0.34 um end and a 0.38 um middle
    let leaf = &leaves::parse_pins(ONE_LEAF, "one_leaf.json").unwrap()["morgm_nmos_w4_l0p13_ng2"];
    let d = leaves::diffusion(leaf).unwrap();
    close(d.as_um2, 0.34 * 2.0, 1e-9, "source area");
    close(d.ps_um, 2.0 * (0.34 + 2.0), 1e-9, "source perimeter");
    close(d.ad_um2, 0.38 * 2.0 / 2.0, 1e-9, "drain area");
    close(d.pd_um, 2.0 * (0.38 + 2.0) / 2.0, 1e-9, "drain perimeter");
    assert_eq!(Form::Extracted(d).size(0.13), "w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u pre_layout=0");
}

#[test]
fn a_leaf_or_reference_that_cannot_be_read_fails_with_its_name() {
    let one_gate = ONE_LEAF.replace("[[0.34, -0.18, 0.47, 2.18], [0.85, -0.18, 0.98, 2.18]]", "[[0.34, -0.18, 0.47, 2.18]]");
    let leaf = &leaves::parse_pins(&one_gate, "one_gate.json").unwrap()["morgm_nmos_w4_l0p13_ng2"];
    let error = leaves::diffusion(leaf).unwrap_err();
    assert!(error.contains("morgm_nmos_w4_l0p13_ng2") && error.contains("two gates"), "{error}");

    // a drain strip on both sides of the first gate
    let two_drains = ONE_LEAF.replace(r#""d": [[0.58, 0, 0.74, 2]]"#, r#""d": [[0.07, 0, 0.23, 2], [0.58, 0, 0.74, 2]]"#);
    let leaf = &leaves::parse_pins(&two_drains, "two_drains.json").unwrap()["morgm_nmos_w4_l0p13_ng2"];
    let error = leaves::diffusion(leaf).unwrap_err();
    assert!(error.contains("no single drain"), "{error}");

    // a pins file without the pmos reference, and none at all
    let folder = scratch("extracted_missing");
    let pins = folder.join("nmos_only.pins.json");
    std::fs::write(&pins, ONE_LEAF).unwrap();
    let error = leaves::extracted_forms(&pins).unwrap_err();
    assert!(error.contains("morgm_pmos_w4_l0p13_ng2") && error.contains("nmos_only.pins.json"), "{error}");
    let error = leaves::extracted_forms(&folder.join("no_such.pins.json")).unwrap_err();
    assert!(error.contains("no_such.pins.json"), "{error}");
}

/// The parameters of Magic's first finger in an ext2spice netlist, drain on the shared side,
/// and the shared and end diffusions as (area um2, perimeter um).
fn magic_finger(netlist: &str) -> (String, (f64, f64), (f64, f64)) {
    let line = netlist.lines().find(|line| line.contains(" sg13_lv_nmos ")).expect("Magic wrote no sg13_lv_nmos");
    let params: BTreeMap<&str, f64> = line
        .split_whitespace()
        .filter_map(|word| word.split_once('='))
        .map(|(key, value)| {
            let (number, scale) = match value.chars().last() {
                Some('p') => (&value[..value.len() - 1], 1.0),
                Some('u') => (&value[..value.len() - 1], 1.0),
                _ => (value, 1.0),
            };
            (key, number.parse::<f64>().unwrap() * scale)
        })
        .collect();
    let (ad, pd, as_, ps) = (params["ad"], params["pd"], params["as"], params["ps"]);
    let (shared, end) = if ad < as_ { ((ad, pd), (as_, ps)) } else { ((as_, ps), (ad, pd)) };
    let finger = format!("w={}u l={}u ng=1 ad={}p pd={}u as={}p ps={}u pre_layout=0", params["w"], params["l"], shared.0, shared.1, end.0, end.1);
    (finger, shared, end)
}

#[test]
fn extracted_table_row_against_a_finger_of_magics_extraction() {
    let folder = draw_references("extracted_magic");
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let leaf = gmid::reference_leaf(Kind::Nmos);
    let script = format!(
        "gds read leaves.gds\nload {leaf}\nselect top cell\nextract do local\next2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\n\
         ext2spice cthresh 0\nextract no resistance\nextract do aliases\nextract all\next2spice -o finger.spice\nquit -noprompt\n"
    );
    std::fs::write(folder.join("finger.tcl"), script).unwrap();
    let output = Command::new("magic")
        .current_dir(&folder)
        .args(["-dnull", "-noconsole", "-rcfile", &format!("{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"), "finger.tcl"])
        .output()
        .expect("magic must be on PATH");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let netlist = std::fs::read_to_string(folder.join("finger.spice")).expect("Magic wrote no finger.spice");
    let (finger, shared, end) = magic_finger(&netlist);

    // Magic's diffusions are the ones the table swept
    let forms = leaves::extracted_forms(&folder.join("leaves.pins.json")).unwrap();
    let d = diffusion_of(&forms, Kind::Nmos);
    assert_eq!((shared, end), ((d.ad_um2, d.pd_um), (d.as_um2, d.ps_um)), "Magic's finger: {finger}");

    // The finger simulated at one row of the committed table
    let template = std::fs::read_to_string(cases().join("gmid_check/extracted_finger.sp")).unwrap();
    let deck = folder.join("extracted_finger.sp");
    std::fs::write(&deck, template.replace("FINGER", &finger)).unwrap();
    let kit = ngspice::kit().unwrap();
    let log = ngspice::run(&deck, &folder.join("run"), &kit).unwrap();
    let mut figures = BTreeMap::new();
    for line in log.lines() {
        if let [name, "=", value] = line.split_whitespace().collect::<Vec<_>>()[..] {
            if let Ok(number) = value.parse::<f64>() {
                figures.insert(name.to_string(), number);
            }
        }
    }
    let figure = |name: &str| *figures.get(name).unwrap_or_else(|| panic!("the deck printed no {name}: {log}"));
    let table = gmid::read_table(&root().join("tables/gmid/extracted/nmos_tt.csv")).unwrap();
    let row = table.rows.iter().find(|row| row.get(Column::L) == 0.13 && row.get(Column::Vds) == 0.4 && (row.get(Column::Vgs) - 0.6).abs() < 1e-9).expect("the row at L 0.13, VDS 0.4, VGS 0.6");
    let width = gmid::FINGER_UM;
    let id = figure("id_a");
    close(row.get(Column::Id), id * 1e6 / width, 0.02, "id per um");
    close(row.get(Column::GmId), figure("gm_s") / id, 0.02, "gm/ID");
    for (column, name) in [(Column::Cgg, "cgg_f"), (Column::Cgd, "cgd_f"), (Column::Cdd, "cdd_f"), (Column::Csb, "csb_f")] {
        close(row.get(column), figure(name) * 1e15 / width, 0.02, name);
    }
}

