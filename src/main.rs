use clap::{Parser, Subcommand};
use morgm::{arrays, bandgap, bench, gds, gmid, leaves, lef, netlist, ngspice, schematic, sizing, tia_bench, tile, verify};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "morgm", version, about = "Tables, netlists and tiles for the TIA and its bandgap on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes one netlist a cell from the arrays table, and the TIA core from a design file
    Netlist {
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        #[arg(long)]
        design: Option<PathBuf>,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
        #[arg(long, default_value = "build/benches")]
        benches: PathBuf,
    },
    /// Lists the leaves that the cells' netlists need, for leaves.py
    Leaves {
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        #[arg(long, default_value = "build/layout/leaves.json")]
        out: PathBuf,
    },
    /// Places a cell's units, rings and straps, and writes its GDS and LEF
    Tile {
        cell: String,
        #[arg(long, default_value = "layout/arrays.toml")]
        arrays: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        #[arg(long, default_value = "build/layout")]
        leaves: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Runs the gm/ID sweeps of both MOS kinds at every corner and writes their tables
    Gmid {
        #[arg(long, default_value = "signoff/tia.limits.toml")]
        limits: PathBuf,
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
        #[arg(long, default_value = "build/pass1/design.toml")]
        out: PathBuf,
        /// where the schematic test decks of the design are written
        #[arg(long, default_value = "tests/cases/tia_core")]
        decks: PathBuf,
        /// where the bandgap's VBE decks are written
        #[arg(long, default_value = "tests/cases/bandgap")]
        bandgap_decks: PathBuf,
        /// run folders of the VBE decks
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// grid points sized at once (default: one a core)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Reduces a bench's run folder to its figures, as the bench's post step
    Bench {
        /// bandgap, startup, ac, noise or op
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
    /// Holds morgm's predictions to the figures of a signoff run, each within its band
    Verify {
        #[arg(long, default_value = "build/signoff/tia/report.json")]
        report: PathBuf,
        #[arg(long, default_value = "build/pass1/design.toml")]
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

fn cell_netlist(netlists: &Path, name: &str) -> Result<netlist::Subcircuit, String> {
    let path = netlists.join(format!("{name}.spice"));
    let cells = netlist::parse(&path)?;
    cells.into_iter().find(|cell| cell.name == name).ok_or_else(|| format!("{}: no subcircuit {name}", path.display()))
}

/// Threads for a parallel step: as asked, or one a core.
fn workers(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1))
}

fn run(cli: Cli) -> Result<(), String> {
    match cli.command {
        Command::Netlist { arrays, design, out, benches } => {
            let file = arrays::read(&arrays)?;
            for cell in &file.cell {
                let text = netlist::write_cell(cell, &arrays.display().to_string())?;
                write(&out.join(format!("{}.spice", cell.name)), &text)?;
            }
            if let Some(path) = design {
                let design = sizing::read_design(&path)?;
                write(&out.join("tia_core.spice"), &netlist::write_tia_core(&design.sizes, &path.display().to_string())?)?;
                let bandgap = design.bandgap.as_ref().ok_or_else(|| format!("{}: no bandgap section", path.display()))?;
                write(&out.join("bandgap.spice"), &netlist::write_bandgap(&bandgap.sizes, &path.display().to_string())?)?;
                write(&out.join("tia.spice"), &netlist::write_tia(&path.display().to_string()))?;
                write(&benches.join("design.inc"), &sizing::design_include(&design, &path.display().to_string())?)?;
            }
        }
        Command::Leaves { arrays, netlists, out } => {
            let file = arrays::read(&arrays)?;
            let cells = file.cell.iter().map(|cell| cell_netlist(&netlists, &cell.name)).collect::<Result<Vec<_>, _>>()?;
            let list = leaves::LeafList { leaves: leaves::requests(&cells) };
            write(&out, &(serde_json::to_string_pretty(&list).map_err(|e| e.to_string())? + "\n"))?;
        }
        Command::Tile { cell, arrays, netlists, leaves: folder, out } => {
            let file = arrays::read(&arrays)?;
            let spec = file.cell.iter().find(|c| c.name == cell).ok_or_else(|| format!("{}: no cell {cell}", arrays.display()))?;
            let subcircuit = cell_netlist(&netlists, &cell)?;
            let pins = leaves::read_pins(&folder.join("leaves.pins.json"))?;
            let tiled = tile::tile(spec, &subcircuit, &pins)?;
            let outline = tile::bounds(&tiled.drawing, &pins);
            let gds_path = out.join("gds").join(format!("{cell}.gds"));
            make_parent(&gds_path)?;
            gds::write(&tiled.drawing, &folder.join("leaves.gds"), &gds_path)?;
            let text = lef::write(&tiled.drawing, outline, &tiled.ports)?;
            write(&out.join("lef").join(format!("{cell}.lef")), &format!("# {cell} written by morgm tile from {}\n{text}", arrays.display()))?;
            let wells = serde_json::to_string_pretty(&tile::wells(&tiled.drawing)).map_err(|error| error.to_string())?;
            write(&out.join("layout").join(format!("{cell}.wells.json")), &(wells + "\n"))?;
        }
        Command::Gmid { limits, decks, runs, out, jobs } => {
            let workers = workers(jobs);
            for path in gmid::build(&limits, &decks, &runs, &out, workers)? {
                println!("morgm gmid: wrote {}", path.display());
            }
        }
        Command::Size { limits, tables, out, decks, bandgap_decks, runs, jobs } => {
            let workers = workers(jobs);
            let mut library = sizing::Library::read(&limits, &tables)?;
            let targets = sizing::Targets::from_limits(&limits)?;
            let mut design = sizing::size(&library, &targets, workers)?;

            // BANDGAP, for the TIA's vb and Iref
            let vbe = bandgap::vbe_runs(&library.corners, &bandgap_decks, &runs)?;
            let vnb: Vec<(String, f64)> = design.corner.iter().map(|figures| (figures.prediction.corner.clone(), figures.operating_point.vnb)).collect();
            let mismatch = bandgap::Mismatch::read(&ngspice::kit()?)?;
            let sized = bandgap::size(design.sizes.vb, design.sizes.iref_ua, &vnb, &vbe, &library, &mismatch)?;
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
            design.corner = sizing::figures(&design.sizes, &design.surround, &library)?;
            design.bandgap = Some(sized);
            write(&out, &sizing::write_design(&design)?)?;
            println!("morgm size: wrote {}", out.display());
            let core = netlist::write_tia_core(&design.sizes, &out.display().to_string())?;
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
                "op" => tia_bench::op_figures(&folder, &include)?,
                other => return Err(format!("no bench '{other}': bandgap, startup, ac, noise or op")),
            };
            print!("{}", bench::format_figures(&figures));
        }
        Command::Verify { report, design, bands, limits, config, pending } => {
            let design = sizing::read_design(&design)?;
            let bands = verify::read_bands(&bands)?;
            let pending = std::fs::read_to_string(&pending).map_err(|error| format!("{}: {error}", pending.display()))?;
            let lines = verify::verify(&report, &design, &bands, &[&limits, &config], &pending)?;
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
