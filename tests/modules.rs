// The crate's modules import each other without a circle.
use std::collections::{BTreeMap, BTreeSet};
mod common;

use common::root;

fn imports() -> BTreeMap<String, BTreeSet<String>> {
    let mut sources = BTreeMap::new();
    for entry in std::fs::read_dir(root().join("src")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|extension| extension == "rs") {
            let name = path.file_stem().unwrap().to_string_lossy().to_string();
            sources.insert(name, std::fs::read_to_string(&path).unwrap());
        }
    }
    let names: BTreeSet<String> = sources.keys().cloned().collect();
    let mut graph = BTreeMap::new();
    for (name, text) in &sources {
        let mut used = BTreeSet::new();
        for (index, _) in text.match_indices("crate::") {
            let rest = &text[index + 7..];
            let end = rest.find(|c: char| !(c.is_alphanumeric() || c == '_')).unwrap_or(rest.len());
            if names.contains(&rest[..end]) && &rest[..end] != name {
                used.insert(rest[..end].to_string());
            }
            // a braced list, crate::{a, b}
            if let Some(list) = rest.strip_prefix('{') {
                for word in list[..list.find('}').unwrap()].split(',') {
                    let word = word.trim().split("::").next().unwrap().trim();
                    if names.contains(word) && word != name {
                        used.insert(word.to_string());
                    }
                }
            }
        }
        graph.insert(name.clone(), used);
    }
    graph
}

/// The modules that `start` reaches through its imports.
fn reached(graph: &BTreeMap<String, BTreeSet<String>>, start: &str) -> BTreeSet<String> {
    let mut seen = BTreeSet::new();
    let mut stack: Vec<String> = graph[start].iter().cloned().collect();
    while let Some(module) = stack.pop() {
        if seen.insert(module.clone()) {
            stack.extend(graph[&module].iter().cloned());
        }
    }
    seen
}

#[test]
fn no_module_reaches_itself() {
    let graph = imports();
    assert!(graph.len() > 20, "read only {} modules", graph.len());
    assert!(graph["sizing"].contains("tia"), "the import reader missed sizing's use of tia");
    let circles: Vec<&String> = graph.keys().filter(|module| reached(&graph, module).contains(*module)).collect();
    assert!(circles.is_empty(), "modules in an import circle: {circles:?}");
}
