/// The net of a node: Magic's pieces of a net are named NET__PIECE.
pub fn net_of(node: &str) -> &str {
    node.split_once("__").map_or(node, |(net, _)| net)
}

/// One element of a subcircuit, its continuation lines joined.
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub words: Vec<String>,
    /// the element's first and last line in the text, counted from 0
    pub lines: (usize, usize),
}

impl Element {
    pub fn name(&self) -> &str {
        &self.words[0]
    }

    /// The words that may be nodes: all after the name but parameters (key=value).
    pub fn node_words(&self) -> impl Iterator<Item = &str> {
        self.words[1..].iter().map(String::as_str).filter(|word| !word.contains('='))
    }

    fn is_resistor(&self) -> bool {
        self.name().starts_with(['r', 'R'])
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    /// a comment line right above .subckt names it as extracted ("* tia_core, extracted by Magic")
    pub marked_extracted: bool,
    pub elements: Vec<Element>,
}

impl Cell {
    /// Extracted: marked so, or holding an R or C element or a piece of a net. morgm's schematic
    /// form has only X instances of the kit's devices, so a schematic that gains one is taken as
    /// extracted and then fails for want of pieces, rather than passing as a schematic.
    pub fn extracted(&self) -> bool {
        self.marked_extracted
            || self.elements.iter().any(|element| element.name().starts_with(['r', 'R', 'c', 'C']))
            || self.elements.iter().any(|element| element.node_words().any(|word| word.contains("__")))
    }

    /// The pieces NET__* of a net, in the order first met, without repeats (case as written).
    pub fn pieces(&self, net: &str) -> Vec<String> {
        let (mut found, mut seen) = (Vec::new(), std::collections::BTreeSet::new());
        for element in &self.elements {
            for word in element.node_words() {
                if word.contains("__") && net_of(word).eq_ignore_ascii_case(net) && seen.insert(word.to_ascii_lowercase()) {
                    found.push(word.to_string());
                }
            }
        }
        found
    }
}

/// The first definition of subcircuit `cell` in a netlist text (ngspice keeps the first one).
/// A text without it, or with a .subckt that has no .ends, fails.
pub fn read(text: &str, cell: &str, origin: &str) -> Result<Cell, String> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(cell)
    });
    let start = start.ok_or_else(|| format!("{origin}: no .subckt {cell}"))?;
    let header: Vec<&str> = lines[start].split_whitespace().collect();
    let marked_extracted = lines[..start]
        .iter()
        .rev()
        .map(|line| line.trim())
        .take_while(|line| line.starts_with('*'))
        .any(|line| line.to_ascii_lowercase().contains("extracted"));

    let mut elements: Vec<Element> = Vec::new();
    let mut at = start + 1;
    loop {
        let Some(line) = lines.get(at) else {
            return Err(format!("{origin}:{}: .subckt {cell} has no .ends", start + 1));
        };
        let trimmed = line.trim();
        let first = trimmed.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if first == ".ends" {
            break;
        }
        if first == ".subckt" {
            return Err(format!("{origin}:{}: a .subckt inside .subckt {cell}", at + 1));
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let element = elements.last_mut().ok_or_else(|| format!("{origin}:{}: a continuation line with no element before it", at + 1))?;
            element.words.extend(rest.split_whitespace().map(str::to_string));
            element.lines.1 = at;
        } else if !trimmed.is_empty() && !trimmed.starts_with('*') && !trimmed.starts_with('.') {
            elements.push(Element { words: trimmed.split_whitespace().map(str::to_string).collect(), lines: (at, at) });
        }
        at += 1;
    }
    Ok(Cell { name: header[1].to_string(), ports: header[2..].iter().map(|word| word.to_string()).collect(), marked_extracted, elements })
}

// SHORTED WIRING

/// What short_wiring did: the netlist with every wiring resistor of the cell at `ohms`, how many
/// it set, and the names of the cell's other resistors, which it kept.
#[derive(Debug, Clone, PartialEq)]
pub struct Shorted {
    pub text: String,
    pub shorted: usize,
    pub kept: Vec<String>,
}

/// One R element of an extracted cell, read.
#[derive(Debug, Clone, PartialEq)]
pub struct Resistor<'a> {
    pub element: &'a Element,
    pub a: &'a str,
    pub b: &'a str,
    pub ohms: f64,
    /// between two pieces of one net (NET and NET__*, or NET__* and NET__*)
    pub wiring: bool,
}

/// Every R element of an extracted cell. The wiring resistors lie between two pieces of one
/// net; the devices (X instances of the kit's subcircuits, its rppd resistors among them) are no
/// R elements, and the R elements between two nets (signoff's 1e15 Ohm paths from floating metal
/// to ground, and its ties of ports and labels) are no wiring. A cell that is not extracted, or
/// an R element without two nodes and a readable value, fails.
pub fn resistors<'a>(cell: &'a Cell, origin: &str) -> Result<Vec<Resistor<'a>>, String> {
    if !cell.extracted() {
        return Err(format!("{origin}: .subckt {} is not an extraction (no R or C element, no piece NET__*, no 'extracted' above it)", cell.name));
    }
    let mut list = Vec::new();
    for element in cell.elements.iter().filter(|element| element.is_resistor()) {
        let at = element.lines.0 + 1;
        let nodes: Vec<&str> = element.node_words().collect();
        if nodes.len() < 3 {
            return Err(format!("{origin}:{at}: a resistor without two nodes and a value: {}", element.words.join(" ")));
        }
        let ohms = crate::bench::spice_number(nodes[2]).filter(|value| *value > 0.0);
        let ohms = ohms.ok_or_else(|| format!("{origin}:{at}: a resistor without a readable value: {}", element.words.join(" ")))?;
        let (a, b) = (nodes[0], nodes[1]);
        let wiring = !a.eq_ignore_ascii_case(b) && net_of(a).eq_ignore_ascii_case(net_of(b)) && (a.contains("__") || b.contains("__"));
        list.push(Resistor { element, a, b, ohms, wiring });
    }
    Ok(list)
}

/// Sets every wiring resistor of the first subcircuit `cell` of an extracted netlist to `ohms`,
/// and keeps every other element. A cell without a wiring resistor fails, as `resistors` does.
pub fn short_wiring(text: &str, cell: &str, ohms: f64, origin: &str) -> Result<Shorted, String> {
    let found = read(text, cell, origin)?;
    let mut lines: Vec<Option<String>> = text.lines().map(|line| Some(line.to_string())).collect();
    let (mut shorted, mut kept) = (0, Vec::new());
    for resistor in resistors(&found, origin)? {
        let element = resistor.element;
        if !resistor.wiring {
            kept.push(element.name().to_string());
            continue;
        }
        lines[element.lines.0] = Some(format!("{} {} {} {ohms:e}", element.name(), resistor.a, resistor.b));
        for line in &mut lines[element.lines.0 + 1..=element.lines.1] {
            *line = None;
        }
        shorted += 1;
    }
    if shorted == 0 {
        return Err(format!("{origin}: .subckt {cell} has no wiring resistor (an R element between two pieces NET and NET__* of one net)"));
    }
    let mut out: String = lines.into_iter().flatten().collect::<Vec<String>>().join("\n");
    if text.ends_with('\n') {
        out.push('\n');
    }
    Ok(Shorted { text: out, shorted, kept })
}
