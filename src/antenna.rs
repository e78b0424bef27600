use std::path::{Path, PathBuf};

/// The one antenna report that the kit's run_drc.py wrote somewhere under `folder`.
pub fn report(folder: &Path) -> Result<PathBuf, String> {
    let mut found = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(path) = pending.pop() {
        let entries = std::fs::read_dir(&path).map_err(|error| format!("{}: {error}", path.display()))?;
        for entry in entries {
            let path = entry.map_err(|error| error.to_string())?.path();
            if path.is_dir() {
                pending.push(path);
            } else if path.to_string_lossy().ends_with("_antenna.lyrdb") {
                found.push(path);
            }
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(format!("{}: no antenna report", folder.display())),
        count => Err(format!("{}: {count} antenna reports, from more than one run", folder.display())),
    }
}

/// The categories of the report's items, one entry an item. A report that is not a whole
/// report database fails.
pub fn violations(text: &str, origin: &str) -> Result<Vec<String>, String> {
    let start = text.find("<items>");
    let end = text.find("</items>");
    if !text.contains("<report-database>") || !text.trim_end().ends_with("</report-database>") || start.is_none() || end.is_none() || end < start {
        return Err(format!("{origin}: not a whole report database"));
    }
    let items = &text[start.unwrap()..end.unwrap()];
    let mut list = Vec::new();
    for item in items.split("<item>").skip(1) {
        let category = item.split("<category>").nth(1).and_then(|rest| rest.split("</category>").next()).ok_or_else(|| format!("{origin}: an item without a category"))?;
        list.push(category.trim_matches('\'').to_string());
    }
    Ok(list)
}
