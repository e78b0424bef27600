use crate::limits::Corner;
use crate::ngspice;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// The name under which a deck prints the node's capacitance in fF.
pub const PRINTED: &str = "cap_ff";

/// The ports of a cell, in order, from its `.subckt` line and the `+` lines that continue it.
pub fn ports(netlist: &str, cell: &str, origin: &str) -> Result<Vec<String>, String> {
    let lines: Vec<&str> = netlist.lines().collect();
    let mut found: Option<(usize, Vec<String>)> = None;
    for (index, line) in lines.iter().enumerate() {
        let mut words = line.split_whitespace();
        if !words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) || !words.next().is_some_and(|word| word.eq_ignore_ascii_case(cell)) {
            continue;
        }
        if let Some((first, _)) = found {
            return Err(format!("{origin}: subcircuit {cell} is defined twice (lines {} and {})", first + 1, index + 1));
        }
        let mut text: Vec<&str> = words.collect();
        for next in &lines[index + 1..] {
            let next = next.trim_start();
            if next.starts_with('*') {
                continue;
            }
            let Some(rest) = next.strip_prefix('+') else {
                break;
            };
            text.extend(rest.split_whitespace());
        }
        let list = text.iter().take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:")).map(|word| word.to_string()).collect();
        found = Some((index, list));
    }
    let (index, list) = found.ok_or_else(|| format!("{origin}: no subcircuit {cell}"))?;
    if list.is_empty() {
        return Err(format!("{origin}:{}: subcircuit {cell} has no ports", index + 1));
    }
    Ok(list)
}

/// A deck that holds every port of one instance of the cell at its bias and prints the
/// capacitance of one port, C = -Im(I)/(2 pi f), in fF.
pub fn deck(netlist: &str, cell: &str, ports: &[String], bias: &BTreeMap<String, f64>, node: &str, corner: &Corner, frequency_hz: f64) -> Result<String, String> {
    let measured = ports.iter().position(|port| port == node).ok_or_else(|| format!("{node} is not a port of {cell} ({})", ports.join(" ")))?;
    if let Some(stray) = bias.keys().find(|net| !ports.contains(net)) {
        return Err(format!("a bias is given for {stray}, which is not a port of {cell}"));
    }
    let mut levels = Vec::with_capacity(ports.len());
    for port in ports {
        let volts = *bias.get(port).ok_or_else(|| format!("no bias for port {port} of {cell}"))?;
        if !volts.is_finite() {
            return Err(format!("the bias of {port} is {volts} V"));
        }
        levels.push(volts);
    }
    if !(frequency_hz.is_finite() && frequency_hz > 0.0) {
        return Err(format!("the frequency is {frequency_hz} Hz, which is not a positive number"));
    }

    let [mos, res, cap, dio] = corner.sections()?;
    let mut text = String::new();
    let _ = writeln!(text, "Capacitance of {node} in {cell} at corner {} ({}, {} C) at {frequency_hz:e} Hz", corner.name, corner.process, corner.temp);
    for (library, section) in [("cornerMOSlv.lib", mos), ("cornerRES.lib", res), ("cornerCAP.lib", cap), ("cornerDIO.lib", dio)] {
        let _ = writeln!(text, ".lib {library} {section}");
    }
    let _ = writeln!(text, ".temp {}", corner.temp);
    text.push('\n');

    // Magic ends its extracted netlists with .end, which would end the deck here.
    for line in netlist.lines().filter(|line| !line.trim().eq_ignore_ascii_case(".end")) {
        let _ = writeln!(text, "{line}");
    }
    text.push('\n');
    let _ = writeln!(text, "Xdut {} {cell}", ports.join(" "));
    for (index, (port, volts)) in ports.iter().zip(&levels).enumerate() {
        let drive = if index == measured { " ac 1" } else { "" };
        let _ = writeln!(text, "Vport{index} {port} 0 dc {volts}{drive}");
    }

    // ngspice's current of a source flows into its positive node, out of the cell's port.
    let _ = writeln!(text, "\n.control");
    let _ = writeln!(text, "op");
    let _ = writeln!(text, "ac lin 1 {frequency_hz:e} {frequency_hz:e}");
    let _ = writeln!(text, "let {PRINTED} = -imag(i(vport{measured}))/(2*pi*{frequency_hz:e})*1e15");
    let _ = writeln!(text, "print {PRINTED}");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    Ok(text)
}

/// The capacitance a deck printed, in fF. A missing, unreadable, non-finite or negative one fails.
pub fn capacitance_ff(log: &str, origin: &str) -> Result<f64, String> {
    let prefix = format!("{PRINTED} = ");
    let line = log.lines().find(|line| line.trim_start().starts_with(&prefix)).ok_or_else(|| format!("{origin}: the log prints no {PRINTED}"))?;
    let text = line.trim_start()[prefix.len()..].split_whitespace().next().unwrap_or("");
    let value = text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{origin}: {PRINTED} = '{text}' is not a finite number"))?;
    if value < 0.0 {
        return Err(format!("{origin}: {PRINTED} = {value} is negative"));
    }
    Ok(value)
}

/// Writes a deck as cap.sp in the folder, runs it in the folder's run/ and returns the
/// capacitance in fF. ngspice::run empties its folder, so the deck lies one level up.
pub fn measure(deck: &str, folder: &Path) -> Result<f64, String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let path = folder.join("cap.sp");
    std::fs::write(&path, deck).map_err(|error| format!("{}: {error}", path.display()))?;
    let run = folder.join("run");
    let log = ngspice::run(&path, &run, &ngspice::kit()?)?;
    capacitance_ff(&log, &run.join("ngspice.log").display().to_string())
}
