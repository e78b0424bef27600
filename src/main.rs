use clap::{Parser, Subcommand};
use morgm::{antenna, arrays, bandgap, bench, extracted, floorplan, gds, geometry, gmid, leaves, lef, limits, netlist, ngspice, node_cap, parasitics, resistance, route, schematic, shorted, sizing, tia, tia_bench, tile, verify, wells, wiring};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

/// The net of the substrate, which the vss rings tie.
const SUBSTRATE: &str = "vss";

#[derive(Parser)]
#[command(name = "morgm", version, about = "Tables, netlists and tiles for the TIA and its bandgap on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes the TIA core, the bandgap and the block from a design file, and each array cell's part of the core
    Netlist {
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        #[arg(long, default_value = "build/design/tia.toml")]
        design: PathBuf,
        /// the pass's tree: netlists go to PASS/netlist and the benches' design values to PASS/benches
        #[arg(long, default_value = "build")]
        pass: PathBuf,
    },
    /// Lists the leaves that the cells' netlists need, for leaves.py
    Leaves {
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        /// the pass's tree: reads PASS/netlist and writes PASS/layout/leaves.json
        #[arg(long, default_value = "build")]
        pass: PathBuf,
    },
    /// Places an array's units of the core's netlist, its ring and straps, and writes its GDS, LEF and wells
    Tile {
        cell: String,
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        /// the pass's tree: reads PASS/netlist and PASS/layout, writes PASS/gds, PASS/lef and PASS/layout
        #[arg(long, default_value = "build")]
        pass: PathBuf,
    },
    /// Places the arrays of the core in the floorplan, routes the nets between them and writes the core's GDS and LEF
    Core {
        #[arg(long, default_value = "layout/floorplan.toml")]
        floorplan: PathBuf,
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        /// the pass's tree: reads PASS/netlist and PASS/layout, writes PASS/gds, PASS/lef and
        /// PASS/layout/tia_core.parasitics.json
        #[arg(long, default_value = "build")]
        pass: PathBuf,
        /// pass 2's design file, whose drawn wiring the new estimate must keep within 10%
        #[arg(long)]
        design: Option<PathBuf>,
    },
    /// Fails unless the one antenna report under a folder, from the kit's run_drc.py, holds no violation
    Antenna { folder: PathBuf },
    /// Holds each budgeted net's wiring in Magic's extraction of the core to its budget, split into the arrays that
    /// carry it and the route, and the tiler's parasitic estimate of the same nets to that extraction
    Wiring {
        #[arg(long, default_value = "build/layout/tia_core.parasitics.json")]
        estimate: PathBuf,
        /// where `signoff extract` writes CELL.spice, for the core and each array
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        /// the netlists: the core's, which the estimate must be drawn from, and each array's, whose ports are
        /// the nets it carries
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        /// the budget of each net in fF, which also names the nets held
        #[arg(long, default_value = "layout/wiring.toml")]
        budgets: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Holds the estimate's resistance of the in port to M1's gates and of M1's sources to the vss port to the
    /// same paths in Magic's extraction of the core
    Resistance {
        #[arg(long, default_value = "build/layout/tia_core.parasitics.json")]
        estimate: PathBuf,
        /// where `signoff extract` writes CELL.spice
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        /// the core's netlist, which the estimate must be drawn from
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
    },
    /// Tiles the arrays whose ring ties a well to a signal node at every pair unit of the grid, and writes their
    /// wells; with --design, holds the wells drawn for the design to the ones its sizing used
    Wells {
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        #[arg(long, default_value = "build/layout")]
        leaves: PathBuf,
        #[arg(long, default_value = "build/tables/wells.csv")]
        out: PathBuf,
        #[arg(long)]
        design: Option<PathBuf>,
    },
    /// Runs the gm/ID sweeps of both MOS kinds at every corner and writes their tables
    Gmid {
        #[arg(long, default_value = "signoff/tia.limits.toml")]
        limits: PathBuf,
        /// the leaves' pins, whose reference leaves give the extracted form's diffusions
        #[arg(long, default_value = "build/layout/leaves.pins.json")]
        pins: PathBuf,
        #[arg(long, default_value = "tests/cases/gmid")]
        decks: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        runs: PathBuf,
        #[arg(long, default_value = "build/tables/gmid")]
        out: PathBuf,
        /// ngspice runs at once, one thread each (default: one a core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Sizes the TIA core from the specification and the gm/ID tables, and predicts its figures
    Size {
        #[arg(long, default_value = "signoff/tia.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "tables/gmid")]
        tables: PathBuf,
        /// the tiler's wells at every pair unit of the grid
        #[arg(long, default_value = "tables/wells.csv")]
        wells: PathBuf,
        #[arg(long, default_value = "build/pass1/design.toml")]
        out: PathBuf,
        /// where pass 1 writes the schematic test decks of the design
        #[arg(long, default_value = "tests/cases/tia_core")]
        decks: PathBuf,
        /// pass 2: the tiler's estimate of the pass-1 layout, in place of the wiring allowance
        #[arg(long)]
        estimate: Option<PathBuf>,
        /// pass 2: the netlist that the estimate must be drawn from
        #[arg(long, default_value = "build/pass1/netlist/tia_core.spice")]
        netlist: PathBuf,
        /// pass 2: the schematic form's tables, for the prediction of the schematic benches
        #[arg(long, default_value = "tables/gmid")]
        schematic_tables: PathBuf,
        /// pass 2: the arrays, whose units scale each array's part of the estimate
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        /// where the bandgap's VBE decks are written
        #[arg(long, default_value = "tests/cases/bandgap")]
        bandgap_decks: PathBuf,
        /// run folders of the VBE decks
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// grid points sized at once (default: one a core)
        #[arg(long)]
        jobs: Option<usize>,
        /// pass 2 as a trial: each named net's wiring scaled to at most its budget, as net=fF,...;
        /// a coupling takes the smaller factor min(1, budget/total) of its two nets. Writes only to
        /// its own --out, never to either pass's design file
        #[arg(long, value_delimiter = ',', requires = "estimate")]
        budget: Vec<String>,
        /// sweeps every point of the grid in place of the coarse search, to check it (about a
        /// quarter of an hour with four workers)
        #[arg(long)]
        whole_grid: bool,
    },
    /// Reduces a bench's run folder to its figures, as the bench's post step
    Bench {
        /// bandgap, startup, ac, noise, op or core
        bench: String,
        /// the run folder (default: $SIGNOFF_DIR)
        #[arg(long)]
        folder: Option<PathBuf>,
        /// the corner whose design values apply (default: $SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
        #[arg(long, default_value = "build/benches/design.inc")]
        include: PathBuf,
    },
    /// Runs a finished run folder of the core bench again with every wiring resistor of the extracted tia_core at
    /// 1 mOhm, and prints the figures as extracted, as rerun unchanged and as shorted
    Shorted {
        /// the run folder, e.g. build/signoff/tia.sim.core/spec/core/slow after `signoff sim signoff/tia.toml core --corner slow`
        #[arg(long)]
        run: PathBuf,
        /// emptied, then given the copies OUT/extracted and OUT/shorted
        #[arg(long, default_value = "build/shorted")]
        out: PathBuf,
        /// the run's ngspice settings (default: spice/.spiceinit beside a folder above the run, where signoff writes it)
        #[arg(long)]
        spiceinit: Option<PathBuf>,
    },
    /// Holds morgm's predictions to the figures of a signoff run, each within its band
    Verify {
        #[arg(long, default_value = "build/signoff/tia/report.json")]
        report: PathBuf,
        #[arg(long, default_value = "build/design/tia.toml")]
        design: PathBuf,
        #[arg(long, default_value = "signoff/tia.agreement.toml")]
        bands: PathBuf,
        #[arg(long, default_value = "signoff/tia.limits.toml")]
        limits: PathBuf,
        /// the configuration, for the project's own rows
        #[arg(long, default_value = "signoff/tia.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// the folder of the tiler's parasitic estimates
        #[arg(long, default_value = "build/layout")]
        estimates: PathBuf,
    },
    /// Prints one column of a gm/ID table at a gm/ID, L and VDS
    Lookup {
        table: PathBuf,
        #[arg(long)]
        gm_id: f64,
        #[arg(long)]
        l: f64,
        #[arg(long)]
        vds: f64,
        /// a column's key (id, gm_id, gds_id, cgg, cgs, cgd, cdd, csb, vth, sid, vgs) or header name
        #[arg(long)]
        column: String,
    },
    /// Measures in, x and out inside each array cell, in its schematic and in Magic's extraction, at a corner's
    /// operating point of the design
    Caps {
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        #[arg(long, default_value = "build/design/tia.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        /// where `signoff extract` writes CELL.spice
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        #[arg(long, default_value = "slow")]
        corner: String,
        #[arg(long, default_value = "signoff/tia.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/caps")]
        runs: PathBuf,
    },
    /// Measures the small-signal capacitance of one port of a cell's netlist, every port held at its bias
    Cap {
        netlist: PathBuf,
        #[arg(long)]
        cell: String,
        /// a corner of the limits file
        #[arg(long)]
        corner: String,
        /// the port whose capacitance is measured
        #[arg(long)]
        node: String,
        /// the DC level of every port, as net=volts,...
        #[arg(long, value_delimiter = ',', required = true)]
        bias: Vec<String>,
        #[arg(long, default_value = "signoff/tia.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/cap")]
        runs: PathBuf,
        #[arg(long, default_value_t = 1e6)]
        frequency: f64,
    },
}

fn make_parent(path: &Path) -> Result<(), String> {
    match path.parent() {
        Some(folder) => std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display())),
        None => Ok(()),
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    make_parent(path)?;
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

fn core_netlist(path: &Path) -> Result<netlist::Subcircuit, String> {
    let cells = netlist::parse(path)?;
    cells.into_iter().find(|cell| cell.name == "tia_core").ok_or_else(|| format!("{}: no subcircuit tia_core", path.display()))
}

/// The arrays whose ring ties a well to a signal node, drawn for each reference design of the
/// sizing grid: (sizes, the array's netlist, the array).
fn well_cells(arrays: &Path) -> Result<Vec<(tia::Sizes, netlist::Subcircuit, arrays::ArrayCell)>, String> {
    let specs: Vec<arrays::ArrayCell> = arrays::read(arrays)?.cell.into_iter().filter(|cell| cell.ring.kind == arrays::RingKind::Ntap && cell.ring.net != "vdd").collect();
    let mut list = Vec::new();
    for sizes in sizing::well_references()? {
        let core = netlist::parse_text(&netlist::write(&tia::core(&sizes), "the sizing grid")?, "the sizing grid")?.remove(0);
        for spec in &specs {
            list.push((sizes.clone(), spec.netlist(&core)?, spec.clone()));
        }
    }
    Ok(list)
}

/// A corner of the limits file, by name.
fn corner_of(limits: &Path, name: &str) -> Result<limits::Corner, String> {
    limits::read_corners(limits)?.into_iter().find(|corner| corner.name == name).ok_or_else(|| format!("{}: no corner {name}", limits.display()))
}

/// The levels of --bias, each net=volts once.
fn bias_levels(list: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let mut levels = BTreeMap::new();
    for item in list {
        let (net, volts) = item.split_once('=').ok_or_else(|| format!("--bias {item}: net=volts expected"))?;
        let volts = volts.trim().parse::<f64>().ok().filter(|volts| volts.is_finite()).ok_or_else(|| format!("--bias {item}: '{volts}' is not a number of volts"))?;
        if levels.insert(net.trim().to_string(), volts).is_some() {
            return Err(format!("--bias gives {net} twice"));
        }
    }
    Ok(levels)
}

/// A path made absolute and its . and .. resolved, so that two spellings of one file compare equal.
fn plain_path(path: &Path) -> Result<PathBuf, String> {
    let absolute = std::path::absolute(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut plain = PathBuf::new();
    for part in absolute.components() {
        match part {
            std::path::Component::CurDir => {}
            std::path::Component::ParentDir => {
                plain.pop();
            }
            other => plain.push(other),
        }
    }
    Ok(plain)
}

/// The design files of the two passes, which a budget run must never write.
const PASS_DESIGNS: [&str; 2] = ["build/pass1/design.toml", "build/design/tia.toml"];

/// Threads for a parallel step: as asked, or one a core.
fn workers(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1))
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Netlist { arrays, design: path, pass } => {
            let (out, benches) = (pass.join("netlist"), pass.join("benches"));
            let design = sizing::read_design(&path)?;
            let source = path.display().to_string();
            let core = netlist::write(&tia::core(&design.sizes), &source)?;
            write(&out.join("tia_core.spice"), &core)?;
            let bandgap = design.bandgap.as_ref().ok_or_else(|| format!("{source}: no bandgap section"))?;
            write(&out.join("bandgap.spice"), &netlist::write(&bandgap::circuit(&bandgap.sizes)?, &source)?)?;
            write(&out.join("tia.spice"), &tia::top(&source))?;
            write(&benches.join("design.inc"), &sizing::design_include(&design, &source)?)?;

            // ARRAY CELLS, each the core's units of its devices
            let core_path = out.join("tia_core.spice");
            let core = core_netlist(&core_path)?;
            for cell in &arrays::read(&arrays)?.cell {
                let part = cell.netlist(&core)?;
                write(&out.join(format!("{}.spice", cell.name)), &netlist::write_parsed(&part, &core_path.display().to_string()))?;
            }
        }
        Command::Leaves { arrays, pass } => {
            let (netlists, out) = (pass.join("netlist"), pass.join("layout").join("leaves.json"));
            let core = core_netlist(&netlists.join("tia_core.spice"))?;
            let mut cells = arrays::read(&arrays)?.cell.iter().map(|cell| cell.netlist(&core)).collect::<Result<Vec<_>, _>>()?;
            cells.extend(well_cells(&arrays)?.into_iter().map(|(_, cell, _)| cell));
            let list = leaves::LeafList { leaves: leaves::requests(&cells) };
            write(&out, &(serde_json::to_string_pretty(&list).map_err(|e| e.to_string())? + "\n"))?;
        }
        Command::Tile { cell, arrays, pass } => {
            let (netlists, folder, out) = (pass.join("netlist"), pass.join("layout"), pass.clone());
            let file = arrays::read(&arrays)?;
            let spec = file.cell.iter().find(|c| c.name == cell).ok_or_else(|| format!("{}: no cell {cell}", arrays.display()))?;
            let core_path = netlists.join("tia_core.spice");
            let subcircuit = spec.netlist(&core_netlist(&core_path)?)?;
            let pins = leaves::read_pins(&folder.join("leaves.pins.json"))?;
            let tiled = tile::tile(spec, &subcircuit, &pins)?;
            let outline = tile::bounds(&tiled.drawing, &pins);
            let gds_path = out.join("gds").join(format!("{cell}.gds"));
            make_parent(&gds_path)?;
            gds::write(&tiled.drawing, &folder.join("leaves.gds"), &gds_path)?;
            let text = lef::write_mixed(&tiled.drawing, outline, &tiled.ports, &tiled.metal3)?;
            write(&out.join("lef").join(format!("{cell}.lef")), &format!("# {cell} written by morgm tile from {}\n{text}", core_path.display()))?;
            let wells = serde_json::to_string_pretty(&tile::wells(&tiled.drawing)).map_err(|error| error.to_string())?;
            write(&out.join("layout").join(format!("{cell}.wells.json")), &(wells + "\n"))?;
        }
        Command::Core { floorplan: plan_path, arrays, pass, design } => {
            let (netlists, folder, out) = (pass.join("netlist"), pass.join("layout"), pass.clone());
            let plan = floorplan::Floorplan::read(&plan_path)?;
            let file = arrays::read(&arrays)?;
            let devices: BTreeMap<String, Vec<String>> = file.cell.iter().map(|cell| (cell.name.clone(), cell.devices.clone())).collect();
            let core_path = netlists.join("tia_core.spice");
            let core = core_netlist(&core_path)?;
            let pins = leaves::read_pins(&folder.join("leaves.pins.json"))?;
            let mut tiled = std::collections::BTreeMap::new();
            for name in plan.cells() {
                let spec = file.cell.iter().find(|cell| cell.name == name).ok_or_else(|| format!("{}: {name} is no array of {}", plan_path.display(), arrays.display()))?;
                tiled.insert(name.clone(), tile::tile(spec, &spec.netlist(&core)?, &pins)?);
            }
            if let Some(missing) = file.cell.iter().find(|cell| !tiled.contains_key(&cell.name)) {
                return Err(format!("{}: the floorplan does not place {}", plan_path.display(), missing.name));
            }
            let placed = floorplan::place(&plan, &floorplan::outlines(&tiled, &pins))?;
            let mut drawing = floorplan::merge(&plan.name, &placed, &tiled);
            let mut accesses = Vec::new();
            for place in &placed {
                for (net, rect, layer) in &tiled[&place.name].accesses {
                    accesses.push(route::Access { net: net.clone(), cell: place.name.clone(), rect: rect.shifted(place.x, place.y), layer: *layer });
                }
            }
            let routed = route::route(&mut drawing, &accesses, &["in", "x", "out", "t", "vb", "iref", "nd", "vdd", "vss"], &["vdd", "vss"], &["t", "vb", "iref", "nd"], &["in", "x", "out"], &["in", "x", "out", "t"])?;

            // PORTS on the first drop of each port's net
            let mut ports = std::collections::BTreeMap::new();
            for port in &core.ports {
                let net = routed.iter().find(|net| &net.net == port).ok_or_else(|| format!("{}: the port {port} is not routed", plan.name))?;
                let rect = match plan.ports.get(port) {
                    Some(cell) => net.cells.iter().position(|other| other == cell).map(|index| net.drops[index]).ok_or_else(|| format!("{}: no drop of {port} in {cell}", plan.name))?,
                    None => net.drops[0],
                };
                drawing.add(geometry::METAL3_PIN, rect, Some(port));
                drawing.labels.push(geometry::Label { layer: geometry::METAL3_TEXT, text: port.clone(), x: rect.center_x(), y: rect.center_y() });
                ports.insert(port.clone(), rect);
            }
            let outline = tile::bounds(&drawing, &pins);
            let gds_path = out.join("gds").join(format!("{}.gds", plan.name));
            make_parent(&gds_path)?;
            gds::write(&drawing, &folder.join("leaves.gds"), &gds_path)?;
            let text = lef::write_on(&drawing, outline, &ports, geometry::METAL3)?;
            write(&out.join("lef").join(format!("{}.lef", plan.name)), &format!("# {} written by morgm core from {} and {}\n{text}", plan.name, plan_path.display(), core_path.display()))?;

            // PARASITIC ESTIMATE of every net, tied to the netlist by its digest
            let tech = ngspice::kit()?.join("libs.tech/magic/ihp-sg13g2-extract.tech");
            let values = parasitics::Values::read(&tech)?;
            let estimate = parasitics::estimate(parasitics::conductors(&drawing, &pins)?, &values, SUBSTRATE)?;
            let bytes = std::fs::read(&core_path).map_err(|error| format!("{}: {error}", core_path.display()))?;
            let tech_name = format!("$PDK_ROOT/ihp-sg13g2/libs.tech/magic/{}", tech.file_name().and_then(|name| name.to_str()).unwrap_or(""));
            let mut file = parasitics::File::new(&estimate, &plan.name, &core_path.display().to_string(), &parasitics::digest(&bytes), &tech_name, SUBSTRATE);
            for (name, array) in &tiled {
                let alone = parasitics::estimate(parasitics::conductors(&array.drawing, &pins)?, &values, SUBSTRATE)?;
                file.arrays.insert(name.clone(), parasitics::File::entries(&alone));
            }

            // WIRING RESISTANCE of each net that a unit's terminal touches, as a tree
            let lengths = sizing::array_lengths(core.instances.iter().map(|instance| (instance.device(), instance.microns("w").unwrap_or(0.0))), &devices);
            let mut arrays_placed = Vec::new();
            for place in &placed {
                let mut moved = tiled[&place.name].drawing.clone();
                moved.translate(place.x, place.y);
                let length_um = *lengths.get(&place.name).ok_or_else(|| format!("{}: no unit of the array {}", core_path.display(), place.name))?;
                arrays_placed.push(resistance::Placed { name: place.name.clone(), drawing: moved, length_um });
            }
            let labels: BTreeMap<String, (i64, i64)> = drawing.labels.iter().map(|label| (label.text.clone(), (label.x, label.y))).collect();
            let cuts = gds::cuts(&folder.join("leaves.gds"))?;
            file.resistance = resistance::trees(&arrays_placed, &routed, &labels, &pins, &cuts, &parasitics::Resistances::read(&tech)?)?;
            let text = serde_json::to_string_pretty(&file).map_err(|error| error.to_string())?;
            write(&out.join("layout").join(format!("{}.parasitics.json", plan.name)), &(text + "\n"))?;

            // PASS 2's READING of the wiring, which the drawn layout must keep
            if let Some(path) = design {
                let design = sizing::read_design(&path)?;
                let read = sizing::coupling_totals(&design.surround.coupling);
                for (net, before, after) in sizing::check_drawn(&read, &file, &["in", "x", "out", "t"]).map_err(|error| format!("{}: {error}", path.display()))? {
                    println!("morgm core: {net} {after:.2} fF drawn, {before:.2} fF read by pass 2 ({:+.1}%)", (after / before - 1.0) * 100.0);
                }
            }
        }
        Command::Wiring { estimate, extracted, netlists, arrays, budgets, pending } => {
            let report = wiring::check(&wiring::Paths { estimate, extracted, netlists, arrays, budgets, pending })?;
            print!("{}", report.text);
            if !report.faults.is_empty() {
                return Err(report.faults.join("; "));
            }
            let worst = parasitics::worst(&report.compared).ok_or("no net to compare")?;
            let over: Vec<&str> = report.splits.iter().filter(|split| !split.within()).map(|split| split.net.as_str()).collect();
            println!(
                "\nmorgm wiring: {} of {} nets within budget{}; the estimate of every net inside, the furthest {} at {:.3}",
                report.splits.len() - over.len(),
                report.splits.len(),
                if over.is_empty() { String::new() } else { format!(", {} past it and listed in signoff/pending", over.join(", ")) },
                worst.net,
                worst.ratio
            );
        }
        Command::Resistance { estimate, extracted: folder, netlists } => {
            let cell = parasitics::File::read(&estimate)?.cell;
            let netlist_path = netlists.join(format!("{cell}.spice"));
            let (file, bytes) = parasitics::File::read_of(&estimate, &netlist_path)?;
            let schematic = netlist::parse_text(&String::from_utf8_lossy(&bytes), &netlist_path.display().to_string())?;
            let schematic = schematic.into_iter().find(|subcircuit| subcircuit.name == cell).ok_or_else(|| format!("{}: no subcircuit {cell}", netlist_path.display()))?;
            let path = folder.join(format!("{cell}.spice"));
            let origin = path.display().to_string();
            let text = std::fs::read_to_string(&path).map_err(|error| format!("{origin}: {error}"))?;
            let found = extracted::read(&text, &cell, &origin)?;
            let rows = resistance::compare(&file.resistance, &found, &schematic, &origin)?;
            println!("{cell}: the estimate's path resistances ({}) against Magic's extraction ({origin})\n", estimate.display());
            print!("{}", resistance::table(&rows));
            let outside: Vec<String> = rows
                .iter()
                .filter(|row| !row.inside)
                .map(|row| format!("{} is {:.3} Ohm in the estimate and {:.3} Ohm in the extraction ({:.3})", row.path, row.estimated_ohm, row.extracted_ohm, row.ratio))
                .collect();
            if !outside.is_empty() {
                return Err(format!("outside {} to {}: {}", resistance::BAND.0, resistance::BAND.1, outside.join("; ")));
            }
        }
        Command::Antenna { folder } => {
            let path = antenna::report(&folder)?;
            let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
            let list = antenna::violations(&text, &path.display().to_string())?;
            if !list.is_empty() {
                return Err(format!("{}: {} antenna violations: {}", path.display(), list.len(), list.join(", ")));
            }
            println!("morgm antenna: {} holds no violation", path.display());
        }
        Command::Wells { arrays, leaves: folder, out, design } => {
            let pins = leaves::read_pins(&folder.join("leaves.pins.json"))?;
            if let Some(path) = design {
                let design = sizing::read_design(&path)?;
                let used = [("t", design.surround.pair_well), ("nd", design.surround.replica_well)].map(|(net, well)| (net.to_string(), well.area_um2, well.perimeter_um));
                let mut drawn = Vec::new();
                for cell in arrays::read(&arrays)?.cell {
                    let report = folder.join(format!("{}.wells.json", cell.name));
                    let text = std::fs::read_to_string(&report).map_err(|error| format!("{}: {error}", report.display()))?;
                    let list: Vec<tile::Well> = serde_json::from_str(&text).map_err(|error| format!("{}: {error}", report.display()))?;
                    drawn.extend(list.into_iter().map(|well| (well.net, well.area_um2, well.perimeter_um)));
                }
                wells::compare(&drawn, &used).map_err(|error| format!("{}: {error}", path.display()))?;
                println!("morgm wells: the wells drawn for {} are the ones its sizing used", path.display());
                return Ok(());
            }
            let mut table = wells::Table::default();
            for (sizes, cell, spec) in well_cells(&arrays)? {
                let tiled = tile::tile(&spec, &cell, &pins)?;
                for well in tile::wells(&tiled.drawing).into_iter().filter(|well| well.net == spec.ring.net) {
                    table.rows.push(wells::Row { pair_unit_um: sizes.pair_unit_um, mr_units: sizes.mr_units, net: well.net, area_um2: well.area_um2, perimeter_um: well.perimeter_um });
                }
            }
            write(&out, &table.write(&arrays.display().to_string()))?;
        }
        Command::Gmid { limits, pins, decks, runs, out, jobs } => {
            let workers = workers(jobs);
            let extracted = leaves::extracted_forms(&pins)?;
            for path in gmid::build(&limits, extracted, &decks, &runs, &out, workers)? {
                println!("morgm gmid: wrote {}", path.display());
            }
        }
        Command::Size { limits, tables, wells, out, decks, estimate, netlist: netlist_path, schematic_tables, arrays, bandgap_decks, runs, jobs, budget, whole_grid } => {
            let workers = workers(jobs);
            // A BUDGET RUN is pass 2 on scaled wiring, a trial that writes only its own file
            let budget = if budget.is_empty() { None } else { Some(sizing::Budget::parse(&budget)?) };
            if budget.is_some() {
                for design in PASS_DESIGNS {
                    if plain_path(&out)? == plain_path(Path::new(design))? {
                        return Err(format!("--budget writes a trial, not {design}: give it an --out of its own"));
                    }
                }
            }
            // PASS 1 sizes with the wiring allowance, pass 2 with the estimate of pass 1's layout
            let (mut library, targets) = match &estimate {
                None => (sizing::Library::read(&limits, &tables, &wells)?, sizing::Targets::from_limits(&limits)?),
                Some(path) => {
                    let drawn = sizing::Drawn::read(path, &netlist_path, &arrays)?;
                    if let Some(budget) = &budget {
                        budget.check_nets(&drawn.nets)?;
                    }
                    let mut library = sizing::Library::read_drawn(&limits, &tables, &schematic_tables, &wells, drawn)?;
                    library.budget = budget.clone();
                    (library, sizing::Targets::drawn(&limits)?)
                }
            };
            let plan = if whole_grid { sizing::WHOLE } else { sizing::COARSE };
            let mut design = sizing::size(&library, &targets, workers, &plan)?;
            if let sizing::Wiring::Drawn(drawn) = &library.wiring {
                design.note = format!(
                    "Pass 2: the extracted form's tables ({}), and the tiler's estimate {} of {} (digest {}), scaled to the units drawn at these sizes.",
                    tables.display(),
                    drawn.estimate,
                    netlist_path.display(),
                    drawn.digest
                );
                if let Some(budget) = &budget {
                    design.note = format!(
                        "Budget run of pass 2, a trial and no design of the build: {} The wiring of {} is scaled to at most its budget, each coupling by the smaller factor min(1, budget/total) of its two nets.",
                        design.note,
                        budget.0.keys().cloned().collect::<Vec<_>>().join(", ")
                    );
                }
            }

            // BANDGAP, for the TIA's vb and Iref
            let vbe = bandgap::vbe_runs(&library.corners, &bandgap_decks, &runs)?;
            let vnb: Vec<(String, f64)> = design.corner.iter().map(|figures| (figures.prediction.corner.clone(), figures.operating_point.vnb)).collect();
            let mismatch = bandgap::Mismatch::read(&ngspice::kit()?)?;
            let models: Vec<tia::Models> = (0..library.corners.len()).map(|index| library.models(index)).collect();
            let sized = bandgap::size(design.sizes.vb, design.sizes.iref_ua, &vnb, &vbe, &models, &mismatch)?;
            for figures in &sized.corner {
                for broken in bandgap::rules(&figures.prediction, &figures.window) {
                    println!("morgm size: bandgap rule {} at {}: {}", broken.rule, broken.corner, broken.detail);
                }
            }
            // TIA FIGURES AGAIN, with the bandgap's Iref at each corner
            library.use_bandgap(&sized)?;
            if sizing::widen_for_bandgap(&mut design.sizes, &library)? {
                println!("morgm size: RD1 or RD2 widened for the bandgap's Iref");
            }
            design.surround = library.surround(&design.sizes)?;
            design.corner = sizing::figures(&design.sizes, &design.surround, &library)?;
            design.bandgap = Some(sized);
            write(&out, &sizing::write_design(&design)?)?;
            println!("morgm size: wrote {}", out.display());
            if let (Some(budget), sizing::Wiring::Drawn(drawn)) = (&budget, &library.wiring) {
                println!("\n{}", sizing::budget_report(&design, budget, &drawn.scaled(&design.sizes)));
            }
            if estimate.is_some() {
                return Ok(());
            }
            let core = netlist::write(&tia::core(&design.sizes), &out.display().to_string())?;
            for (index, corner) in library.corners.iter().enumerate() {
                let path = decks.join(format!("{}.sp", corner.name));
                let iref = library.models(index).iref.ok_or("no bandgap Iref")?;
                write(&path, &schematic::deck(&design.sizes, &design.surround, corner, iref, &core)?)?;
            }
        }
        Command::Bench { bench: name, folder, corner, include } => {
            let from_env = |name: &str| std::env::var(name).map_err(|_| format!("{name} is not set, and no value was given"));
            let folder = match folder {
                Some(path) => path,
                None => PathBuf::from(from_env("SIGNOFF_DIR")?),
            };
            let corner = match corner {
                Some(name) => name,
                None => from_env("SIGNOFF_CORNER")?,
            };
            let figures = match name.as_str() {
                "bandgap" => bench::bandgap_figures(&folder, &corner, &include)?,
                "startup" => bench::startup_figures(&folder, &corner, &include)?,
                "ac" => tia_bench::ac_figures(&folder)?,
                "noise" => tia_bench::noise_figures(&folder)?,
                "core" => tia_bench::core_figures(&folder)?,
                "op" => tia_bench::op_figures(&folder, &include)?,
                other => return Err(format!("no bench '{other}': bandgap, startup, ac, noise, op or core")),
            };
            print!("{}", bench::format_figures(&figures));
        }
        Command::Shorted { run, out, spiceinit } => {
            let spiceinit = match spiceinit {
                Some(path) => path,
                None => shorted::find_spiceinit(&run)?,
            };
            let outcome = shorted::shorted(&run, &out, &spiceinit)?;
            print!("{}", shorted::report(&run, &outcome)?);
        }
        Command::Verify { report, design, bands, limits, config, pending, estimates } => {
            let design = sizing::read_design(&design)?;
            let bands = verify::read_bands(&bands)?;
            let pending = std::fs::read_to_string(&pending).map_err(|error| format!("{}: {error}", pending.display()))?;
            let lines = verify::verify(&report, &design, &bands, &[&limits, &config], &pending, &estimates)?;
            print!("{}", verify::table(&lines));
            let misses = lines.iter().filter(|line| line.fails()).count();
            if misses > 0 {
                return Err(format!("{misses} of {} figures lie outside their band or were not measured, and signoff/pending lists none of them", lines.len()));
            }
        }
        Command::Lookup { table, gm_id, l, vds, column } => {
            let column = gmid::Column::parse(&column)?;
            let value = gmid::read_table(&table)?.lookup(gm_id, l, vds, column)?;
            println!("{} = {}", column.header(), gmid::significant(value));
        }
        Command::Caps { arrays, design: path, netlists, extracted, corner, limits, runs } => {
            let design = sizing::read_design(&path)?;
            let corner = &corner_of(&limits, &corner)?;
            let figures = design.corner.iter().find(|figures| figures.prediction.corner == corner.name).ok_or_else(|| format!("{}: no corner {}", path.display(), corner.name))?;
            let point = &figures.operating_point;
            let levels = [("in", point.vout), ("out", point.vout), ("x", point.vx), ("t", point.vt), ("iref", point.vnb), ("nd", point.vnd), ("vb", design.sizes.vb), ("vdd", corner.vdd), ("vss", 0.0)];
            let bias: BTreeMap<String, f64> = levels.iter().map(|(net, volts)| (net.to_string(), *volts)).collect();
            println!("| cell | node | schematic fF | extracted fF |");
            println!("|---|---|---|---|");
            for cell in arrays::read(&arrays)?.cell {
                let mut measured = Vec::new();
                for (form, folder) in [("schematic", &netlists), ("extracted", &extracted)] {
                    let file = folder.join(format!("{}.spice", cell.name));
                    let text = std::fs::read_to_string(&file).map_err(|error| format!("{}: {error}", file.display()))?;
                    let ports = node_cap::ports(&text, &cell.name, &file.display().to_string())?;
                    // An array without in, x or out is not measured, and its extraction not read.
                    if form == "schematic" && !ports.iter().any(|port| ["in", "x", "out"].contains(&port.as_str())) {
                        break;
                    }
                    let levels: BTreeMap<String, f64> = ports.iter().map(|port| (port.clone(), bias.get(port).copied().unwrap_or(f64::NAN))).collect();
                    if let Some((port, _)) = levels.iter().find(|(_, volts)| volts.is_nan()) {
                        return Err(format!("{}: no level for the port {port}", file.display()));
                    }
                    for node in ["in", "x", "out"].into_iter().filter(|node| ports.iter().any(|port| port == node)) {
                        let deck = node_cap::deck(&text, &cell.name, &ports, &levels, node, corner, 1e6)?;
                        measured.push((form, node, node_cap::measure(&deck, &runs.join(format!("{}_{form}_{node}", cell.name)))?));
                    }
                }
                for (_, node, schematic) in measured.iter().filter(|(form, _, _)| *form == "schematic") {
                    let extracted = measured.iter().find(|(other, name, _)| *other == "extracted" && name == node).map(|(_, _, value)| *value).ok_or_else(|| format!("{}: no {node} in the extraction", cell.name))?;
                    println!("| {} | {node} | {schematic:.1} | {extracted:.1} |", cell.name);
                }
            }
        }
        Command::Cap { netlist, cell, corner, node, bias, limits, runs, frequency } => {
            let corner = &corner_of(&limits, &corner)?;
            let text = std::fs::read_to_string(&netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
            let ports = node_cap::ports(&text, &cell, &netlist.display().to_string())?;
            let deck = node_cap::deck(&text, &cell, &ports, &bias_levels(&bias)?, &node, corner, frequency)?;
            let value = node_cap::measure(&deck, &runs.join(format!("{cell}_{}_{node}", corner.name)))?;
            println!("{node}_ff = {value:.4}");
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("morgm: {message}");
            ExitCode::FAILURE
        }
    }
}
