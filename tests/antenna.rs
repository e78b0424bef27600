use morgm::antenna;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn judge(folder: &Path) -> Result<Vec<String>, String> {
    let path = antenna::report(folder)?;
    antenna::violations(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string())
}

// A report that the kit's run_drc.py --antenna_only wrote on a clean tia_core, with the kit's
// folder in its generator line written as $PDK_ROOT.
#[test]
fn a_clean_report_holds_no_violation() {
    assert!(judge(&root().join("tests/fixtures/antenna/clean")).unwrap().is_empty());
}

#[test]
fn a_report_with_an_error_names_its_rule() {
    assert_eq!(judge(&root().join("tests/cases/antenna/error")).unwrap(), ["Ant.a"]);
}

#[test]
fn a_missing_garbled_or_doubled_report_fails() {
    assert!(judge(&root().join("tests/cases/antenna/no_such")).unwrap_err().contains("no_such"));
    assert!(judge(&root().join("tests/cases/antenna/garbled")).unwrap_err().contains("not a whole report database"));
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("antenna_cases");
    for name in ["empty", "two/a", "two/b"] {
        std::fs::create_dir_all(folder.join(name)).unwrap();
    }
    assert!(judge(&folder.join("empty")).unwrap_err().contains("no antenna report"));
    let clean = root().join("tests/fixtures/antenna/clean/tia_core_tia_core_antenna.lyrdb");
    for run in ["a", "b"] {
        std::fs::copy(&clean, folder.join("two").join(run).join("tia_core_tia_core_antenna.lyrdb")).unwrap();
    }
    assert!(judge(&folder.join("two")).unwrap_err().contains("2 antenna reports"));
}
