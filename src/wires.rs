use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

type Node = Option<usize>; // None is AC ground

// THE MODEL'S DEVICE TERMINALS

/// Every device terminal of the model with its net in the core's netlist. A resistor's terminals
/// are the ends of its chain, "1" on the net that the core names first.
pub const TERMINALS: [(&str, &str, &str); 35] = [
    ("M1", "d", "x"),
    ("M1", "g", "in"),
    ("M1", "s", "vss"),
    ("M2", "d", "vss"),
    ("M2", "g", "x"),
    ("M2", "s", "t"),
    ("M3", "d", "out"),
    ("M3", "g", "vb"),
    ("M3", "s", "t"),
    ("M4", "d", "t"),
    ("M4", "g", "iref"),
    ("M4", "s", "vdd"),
    ("MREF", "d", "nd"),
    ("MREF", "g", "iref"),
    ("MREF", "s", "vdd"),
    ("MR", "d", "iref"),
    ("MR", "g", "vb"),
    ("MR", "s", "nd"),
    ("ML", "d", "vdd"),
    ("ML", "g", "out"),
    ("ML", "s", "vss"),
    ("CVB", "d", "vss"),
    ("CVB", "g", "vb"),
    ("CVB", "s", "vss"),
    ("CNB", "d", "vdd"),
    ("CNB", "g", "iref"),
    ("CNB", "s", "vdd"),
    ("RD1", "1", "vdd"),
    ("RD1", "2", "x"),
    ("RD2", "1", "out"),
    ("RD2", "2", "vss"),
    ("RF", "1", "out"),
    ("RF", "2", "in"),
    ("CF", "1", "in"),
    ("CF", "2", "out"),
];

/// The nets of the model, signal nets first, then the rails.
pub const NETS: [&str; 9] = ["in", "x", "out", "t", "vb", "iref", "nd", "vdd", "vss"];
pub const RAILS: [&str; 2] = ["vdd", "vss"];

/// Where a net without a port is measured from: the terminal whose voltage the operating point
/// reports as the net's (vx, vt, vnd).
const REFERENCES: [(&str, &str, &str); 3] = [("x", "M1", "d"), ("t", "M4", "d"), ("nd", "MREF", "d")];

pub fn index(device: &str, terminal: &str) -> usize {
    TERMINALS.iter().position(|&(d, t, _)| d == device && t == terminal).unwrap_or_else(|| panic!("{device}.{terminal} is no terminal of the model"))
}

fn is_mos_terminal(terminal: &str) -> bool {
    matches!(terminal, "d" | "g" | "s")
}

// THE WIRING'S RESISTANCE AT ONE SET OF SIZES

/// One net's wiring: its nodes (each array that carries it, and "port"), the route between them,
/// and each device terminal's branch to its array's node.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NetWires {
    pub nodes: Vec<String>,
    pub route: Vec<Link>,
    pub branches: Vec<Stub>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Link {
    pub a: String,
    pub b: String,
    pub ohm: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Stub {
    pub device: String,
    pub terminal: String,
    pub array: String,
    pub ohm: f64,
}

/// Each net's wiring, by the net's name in the core's netlist.
pub type Resistance = BTreeMap<String, NetWires>;

impl NetWires {
    /// The branch of a model terminal on this net: a MOS terminal by its letter, a resistor's or
    /// capacitor's by its device, which has one end on the net.
    pub fn stub(&self, device: &str, terminal: &str) -> Option<&Stub> {
        let mos = is_mos_terminal(terminal);
        self.branches.iter().find(|stub| stub.device == device && (!mos || stub.terminal == terminal))
    }

    /// Fails on a route or branch that names no node of the net, a value that is not a finite
    /// resistance (a route's must be above zero), and a terminal on the net of a device that
    /// `present` names without a branch.
    pub fn check(&self, net: &str, present: impl Fn(&str) -> bool) -> Result<(), String> {
        let known = |node: &str| self.nodes.iter().any(|name| name == node);
        for link in &self.route {
            if !known(&link.a) || !known(&link.b) {
                return Err(format!("the wiring of {net} joins {} and {}, which are not both among its nodes", link.a, link.b));
            }
            if !(link.ohm.is_finite() && link.ohm > 0.0) {
                return Err(format!("the wiring of {net} has a route of {} Ohm from {} to {}", link.ohm, link.a, link.b));
            }
        }
        for stub in &self.branches {
            if !known(&stub.array) || stub.array == "port" {
                return Err(format!("the wiring of {net} has a branch of {}.{} to {}, which is no array node of the net", stub.device, stub.terminal, stub.array));
            }
            if !(stub.ohm.is_finite() && stub.ohm >= 0.0) {
                return Err(format!("the wiring of {net} has a branch of {} Ohm at {}.{}", stub.ohm, stub.device, stub.terminal));
            }
        }
        for &(device, terminal, _) in TERMINALS.iter().filter(|&&(device, _, on)| on == net && present(device)) {
            if self.stub(device, terminal).is_none() {
                return Err(format!("the wiring of {net} has no branch of {device}.{terminal}"));
            }
        }
        Ok(())
    }
}

// TERMINAL SHIFTS

/// Each model terminal's voltage over its net's reference: the net's port, or for x, t and nd the
/// terminal that the operating point reports. Zero everywhere without wiring resistance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shifts(pub [f64; TERMINALS.len()]);

impl Default for Shifts {
    fn default() -> Shifts {
        Shifts([0.0; TERMINALS.len()])
    }
}

impl Shifts {
    pub fn get(&self, device: &str, terminal: &str) -> f64 {
        self.0[index(device, terminal)]
    }

    /// The largest change from `other`, in volts.
    pub fn distance(&self, other: &Shifts) -> f64 {
        self.0.iter().zip(&other.0).fold(0.0, |most: f64, (a, b)| most.max((a - b).abs()))
    }
}

// DC DROPS

/// The DC resistor network of one net with a tree: its nodes (the tree's and one for each model
/// terminal with a branch above zero Ohm) less the reference, which is held at zero.
#[derive(Debug, Clone, PartialEq)]
struct NetDrop {
    size: usize,
    edges: Vec<(Option<usize>, Option<usize>, f64, Option<usize>)>, // node, node, ohm, the branch's terminal
    terminals: Vec<(usize, Option<usize>)>,                          // terminal index, node (None: the reference)
}

/// Solves a x = b by Gaussian elimination with partial pivoting; `a` is n by n, row major.
fn solve_real(mut a: Vec<f64>, mut b: Vec<f64>) -> Result<Vec<f64>, String> {
    let n = b.len();
    for column in 0..n {
        let pivot = (column..n).max_by(|&i, &j| a[i * n + column].abs().total_cmp(&a[j * n + column].abs())).expect("a column has rows");
        if a[pivot * n + column] == 0.0 {
            return Err(format!("a floating node in the wiring's resistance (unknown {column})"));
        }
        if pivot != column {
            for k in 0..n {
                a.swap(pivot * n + k, column * n + k);
            }
            b.swap(pivot, column);
        }
        for row in column + 1..n {
            let factor = a[row * n + column] / a[column * n + column];
            if factor == 0.0 {
                continue;
            }
            for k in column..n {
                a[row * n + k] -= factor * a[column * n + k];
            }
            b[row] -= factor * b[column];
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let sum: f64 = (row + 1..n).map(|k| a[row * n + k] * x[k]).sum();
        x[row] = (b[row] - sum) / a[row * n + row];
    }
    Ok(x)
}

/// The rails and signal trees as resistor networks, which turn the DC currents of the devices
/// into the shifts of their terminals. Empty without wiring resistance.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Drops {
    nets: Vec<NetDrop>,
}

impl Drops {
    /// The networks of every net, with the terminals of the devices that `present` names.
    pub fn new(resistance: &Resistance, present: impl Fn(&str) -> bool) -> Result<Drops, String> {
        let mut nets = Vec::new();
        for (net, wires) in resistance {
            if !NETS.contains(&net.as_str()) {
                continue;
            }
            wires.check(net, &present)?;
            let mut names: Vec<String> = wires.nodes.clone();
            let node = |names: &Vec<String>, name: &str| names.iter().position(|other| other == name).expect("a checked node");
            let mut edges: Vec<(usize, usize, f64, Option<usize>)> = wires.route.iter().map(|link| (node(&names, &link.a), node(&names, &link.b), link.ohm, None)).collect();
            let mut terminals = Vec::new();
            for (at, &(device, terminal, _)) in TERMINALS.iter().enumerate().filter(|(_, &(device, _, on))| on == net && present(device)) {
                let stub = wires.stub(device, terminal).expect("a checked branch");
                let array = node(&names, &stub.array);
                if stub.ohm > 0.0 {
                    names.push(format!("{device}.{terminal}"));
                    edges.push((names.len() - 1, array, stub.ohm, Some(at)));
                    terminals.push((at, names.len() - 1));
                } else {
                    terminals.push((at, array));
                }
            }
            let reference = match names.iter().position(|name| name == "port") {
                Some(port) => port,
                None => {
                    let &(_, device, terminal) = REFERENCES.iter().find(|(on, _, _)| on == net).ok_or_else(|| format!("the wiring of {net} has no port node"))?;
                    terminals.iter().find(|(at, _)| *at == index(device, terminal)).ok_or_else(|| format!("the wiring of {net} has neither a port nor {device}.{terminal}"))?.1
                }
            };
            let order = |node: usize| -> Option<usize> {
                match node.cmp(&reference) {
                    std::cmp::Ordering::Less => Some(node),
                    std::cmp::Ordering::Equal => None,
                    std::cmp::Ordering::Greater => Some(node - 1),
                }
            };
            let edges = edges.into_iter().map(|(a, b, ohm, at)| (order(a), order(b), ohm, at)).collect();
            let terminals = terminals.into_iter().map(|(at, node)| (at, order(node))).collect();
            nets.push(NetDrop { size: names.len() - 1, edges, terminals });
        }
        Ok(Drops { nets })
    }

    pub fn is_empty(&self) -> bool {
        self.nets.is_empty()
    }

    /// Gives the branch of a terminal (by index) another resistance. A branch that was drawn at
    /// zero Ohm is part of its array's node and stays so.
    pub fn set_branch(&mut self, terminal: usize, ohm: f64) {
        for net in &mut self.nets {
            for edge in net.edges.iter_mut().filter(|edge| edge.3 == Some(terminal)) {
                edge.2 = ohm;
            }
        }
    }

    /// The shifts for the current that each terminal feeds into its net (A, by terminal index).
    pub fn shifts(&self, currents: &[f64; TERMINALS.len()]) -> Result<Shifts, String> {
        let mut shifts = Shifts::default();
        for net in &self.nets {
            let size = net.size;
            let mut conductance = vec![0.0; size * size];
            for &(a, b, ohm, _) in &net.edges {
                let g = 1.0 / ohm;
                if let Some(a) = a {
                    conductance[a * size + a] += g;
                }
                if let Some(b) = b {
                    conductance[b * size + b] += g;
                }
                if let (Some(a), Some(b)) = (a, b) {
                    conductance[a * size + b] -= g;
                    conductance[b * size + a] -= g;
                }
            }
            let mut injected = vec![0.0; size];
            for &(at, node) in &net.terminals {
                if let Some(node) = node {
                    injected[node] += currents[at];
                }
            }
            let voltage = solve_real(conductance, injected)?;
            for &(at, node) in &net.terminals {
                shifts.0[at] = node.map_or(0.0, |node| voltage[node]);
            }
        }
        Ok(shifts)
    }
}

/// The model terminal of a branch on a net: a MOS terminal by its letter, a resistor's or
/// capacitor's end by its device and net.
pub fn terminal_of(net: &str, device: &str, terminal: &str) -> Option<usize> {
    let mos = is_mos_terminal(terminal);
    TERMINALS.iter().position(|&(d, t, on)| d == device && on == net && (!mos || t == terminal))
}

// AC NODES

/// The AC network's nodes. Without wiring resistance each net is one node, as the core's nets
/// give them. With it, each net with a tree has a node for each terminal and each array, joined by
/// the tree's resistors. Nodes that hold neither a device nor a capacitor are removed by star-mesh
/// reduction, which is exact, and branches under `merge_ohm` are shorted.
pub struct Places {
    pub size: usize,
    pub input: usize,
    pub output: usize,
    terminals: Vec<Node>,
    arrays: BTreeMap<(String, String), Node>,
    spread: BTreeMap<String, Vec<Node>>,
    ports: BTreeMap<String, Node>,
    pub resistors: Vec<(Node, Node, f64)>, // ohm
}

/// Union-find over the raw nodes; raw node 0 is ground.
struct Sets(Vec<usize>);

impl Sets {
    fn add(&mut self) -> usize {
        self.0.push(self.0.len());
        self.0.len() - 1
    }

    fn find(&mut self, mut node: usize) -> usize {
        while self.0[node] != node {
            self.0[node] = self.0[self.0[node]];
            node = self.0[node];
        }
        node
    }

    /// Joins two sets; ground stays the root of its set.
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        let (root, other) = if b == 0 || (a != 0 && b < a) { (b, a) } else { (a, b) };
        self.0[other] = root;
    }
}

impl Places {
    /// One node a net, from the model's own numbering of its nets.
    pub fn fixed(size: usize, node_of: impl Fn(&str) -> Node, input: usize, output: usize) -> Places {
        let terminals = TERMINALS.iter().map(|&(_, _, net)| node_of(net)).collect();
        let spread = NETS.iter().map(|net| (net.to_string(), vec![node_of(net)])).collect();
        let ports = NETS.iter().map(|net| (net.to_string(), node_of(net))).collect();
        Places { size, input, output, terminals, arrays: BTreeMap::new(), spread, ports, resistors: Vec::new() }
    }

    /// The nodes with the wiring's resistance. `used` tells the terminals that the network
    /// stamps; the others carry no element and are reduced away with the wiring.
    pub fn wired(resistance: &Resistance, used: impl Fn(&str, &str) -> bool, merge_ohm: f64) -> Result<Places, String> {
        let mut sets = Sets(vec![0]);
        let mut edges: Vec<(usize, usize, f64)> = Vec::new();
        let mut keep: Vec<usize> = Vec::new();
        let mut terminals = vec![0; TERMINALS.len()];
        let mut arrays: BTreeMap<(String, String), usize> = BTreeMap::new();
        let mut spread: BTreeMap<String, Vec<usize>> = BTreeMap::new();
        let mut ports: BTreeMap<String, usize> = BTreeMap::new();
        for net in NETS {
            let rail = RAILS.contains(&net);
            let on_net = || TERMINALS.iter().enumerate().filter(move |(_, &(_, _, on))| on == net);
            let Some(wires) = resistance.get(net) else {
                let node = if rail { 0 } else { sets.add() };
                for (at, _) in on_net() {
                    terminals[at] = node;
                }
                ports.insert(net.to_string(), node);
                spread.insert(net.to_string(), vec![node]);
                keep.push(node);
                continue;
            };
            wires.check(net, |_| true)?;
            let mut named = BTreeMap::new();
            for name in &wires.nodes {
                let node = sets.add();
                named.insert(name.clone(), node);
                if name == "port" {
                    if rail {
                        sets.join(node, 0);
                    }
                    ports.insert(net.to_string(), node);
                } else {
                    arrays.insert((net.to_string(), name.clone()), node);
                    spread.entry(net.to_string()).or_default().push(node);
                    if !rail {
                        keep.push(node);
                    }
                }
            }
            if !spread.contains_key(net) {
                let port = *ports.get(net).ok_or_else(|| format!("the wiring of {net} has no nodes"))?;
                spread.insert(net.to_string(), vec![port]);
            }
            for link in &wires.route {
                edges.push((named[&link.a], named[&link.b], link.ohm));
            }
            for (at, &(device, terminal, _)) in on_net() {
                let stub = wires.stub(device, terminal).expect("a checked branch");
                let node = sets.add();
                terminals[at] = node;
                if used(device, terminal) {
                    keep.push(node);
                }
                edges.push((node, named[&stub.array], stub.ohm));
            }
        }
        for net in ["in", "out", "vb"] {
            if let Some(&port) = ports.get(net) {
                keep.push(port);
            } else {
                return Err(format!("the wiring of {net} has no port node"));
            }
        }

        // SHORTS under the threshold
        for &(a, b, ohm) in &edges {
            if ohm <= merge_ohm {
                sets.join(a, b);
            }
        }
        let mut graph: Vec<BTreeMap<usize, f64>> = vec![BTreeMap::new(); sets.0.len()];
        for &(a, b, ohm) in &edges {
            let (a, b) = (sets.find(a), sets.find(b));
            if a != b && ohm > merge_ohm {
                *graph[a].entry(b).or_default() += 1.0 / ohm;
                *graph[b].entry(a).or_default() += 1.0 / ohm;
            }
        }
        let kept: std::collections::BTreeSet<usize> = keep.iter().map(|&node| sets.find(node)).filter(|&node| node != 0).collect();

        // STAR-MESH REDUCTION of the nodes that hold nothing, fewest neighbours first
        loop {
            let spare = (1..graph.len()).filter(|node| !graph[*node].is_empty() && !kept.contains(node)).min_by_key(|&node| (graph[node].len(), node));
            let Some(node) = spare else { break };
            let around: Vec<(usize, f64)> = std::mem::take(&mut graph[node]).into_iter().collect();
            let total: f64 = around.iter().map(|(_, g)| g).sum();
            for &(i, gi) in &around {
                graph[i].remove(&node);
                for &(j, gj) in &around {
                    if i != j {
                        *graph[i].entry(j).or_default() += gi * gj / total;
                    }
                }
            }
        }
        let graph: Vec<((usize, usize), f64)> = graph.iter().enumerate().flat_map(|(a, around)| around.iter().filter(move |(b, _)| a < **b).map(move |(b, g)| ((a, *b), *g))).collect();

        // NUMBERING of what is left; ground is None, and a node reduced away has no place
        let numbers: BTreeMap<usize, usize> = kept.iter().enumerate().map(|(number, &node)| (node, number)).collect();
        let mut place = |node: usize| -> Option<Node> {
            let root = sets.find(node);
            if root == 0 {
                Some(None)
            } else {
                numbers.get(&root).map(|&number| Some(number))
            }
        };
        let terminals = terminals.into_iter().map(|node| place(node).flatten()).collect();
        let arrays = arrays.into_iter().filter_map(|(key, node)| place(node).map(|node| (key, node))).collect();
        let spread = spread.into_iter().map(|(net, nodes)| (net, nodes.into_iter().filter_map(&mut place).collect())).collect();
        let ports: BTreeMap<String, Node> = ports.into_iter().filter_map(|(net, node)| place(node).map(|node| (net, node))).collect();
        let resistors = graph.into_iter().map(|((a, b), g)| (place(a).flatten(), place(b).flatten(), 1.0 / g)).filter(|(a, b, _)| a.is_some() || b.is_some()).collect();
        let input = ports.get("in").copied().flatten().ok_or("the port of in lies on ground")?;
        let output = ports.get("out").copied().flatten().ok_or("the port of out lies on ground")?;
        Ok(Places { size: numbers.len(), input, output, terminals, arrays, spread, ports, resistors })
    }

    pub fn terminal(&self, device: &str, terminal: &str) -> Node {
        self.terminals[index(device, terminal)]
    }

    pub fn port(&self, net: &str) -> Node {
        self.ports.get(net).copied().flatten()
    }

    /// The nodes that a net's wiring outside the arrays is spread over evenly. The rails and
    /// every net that is no node of the model (a resistor's body or inner node) are AC ground;
    /// the rails' own resistance is far below the impedance of their wiring capacitance.
    pub fn spread(&self, net: &str) -> Vec<Node> {
        if RAILS.contains(&net) {
            return vec![None];
        }
        self.spread.get(net).cloned().unwrap_or_else(|| vec![None])
    }

    /// The node of a net in an array, or the net spread over its nodes where it has none there.
    pub fn at_array(&self, net: &str, array: &str) -> Vec<Node> {
        if RAILS.contains(&net) {
            return vec![None];
        }
        match self.arrays.get(&(net.to_string(), array.to_string())) {
            Some(&node) => vec![node],
            None => self.spread(net),
        }
    }

    /// The array node of a net where a device's terminal has its branch, or the terminal's own
    /// node without wiring resistance.
    pub fn beside(&self, resistance: &Resistance, net: &str, device: &str, terminal: &str) -> Node {
        let array = resistance.get(net).and_then(|wires| wires.stub(device, terminal)).map(|stub| stub.array.clone());
        match array.and_then(|array| self.arrays.get(&(net.to_string(), array)).copied()) {
            Some(node) => node,
            None => self.terminal(device, terminal),
        }
    }
}
