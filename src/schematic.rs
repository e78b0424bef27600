pub use crate::bench::printed;
use crate::limits::Corner;
use crate::tia::{self, Sizes, Surround, Well};
use crate::tia_bench;
use std::fmt::Write;
use std::path::Path;

/// A rectangle with the well's area and perimeter, for ddnwpsub's w and l.
pub fn rectangle(well: &Well) -> Result<(f64, f64), String> {
    let half = well.perimeter_um / 2.0;
    let discriminant = half * half - 4.0 * well.area_um2;
    if discriminant < 0.0 || well.area_um2 <= 0.0 {
        return Err(format!("no rectangle has an area of {} um2 and a perimeter of {} um", well.area_um2, well.perimeter_um));
    }
    let short = (half - discriminant.sqrt()) / 2.0;
    Ok((short, half - short))
}

/// The test deck of the core's schematic at one corner: the core, an ideal vb and Iref, the
/// bench's input capacitance, the wiring allowance and the wells' junctions.
pub fn deck(sizes: &Sizes, surround: &Surround, corner: &Corner, iref: f64, core: &str) -> Result<String, String> {
    let [mos, res, cap, dio] = corner.sections()?;
    let [w_in, w_x, w_out, w_t] = surround.wiring_ff;
    let (pair_w, pair_l) = rectangle(&surround.pair_well)?;
    let (replica_w, replica_l) = rectangle(&surround.replica_well)?;
    let mut text = String::new();
    let _ = writeln!(text, "tia_core schematic at corner {} ({}, {} C, {} V) against morgm's prediction", corner.name, corner.process, corner.temp, corner.vdd);
    let _ = writeln!(text, "* Written by morgm size. vb and Iref are ideal sources, Iref at the bandgap's predicted value.");
    for (library, section) in [("cornerMOSlv.lib", mos), ("cornerRES.lib", res), ("cornerCAP.lib", cap), ("cornerDIO.lib", dio)] {
        let _ = writeln!(text, ".lib {library} {section}");
    }
    let _ = writeln!(text, ".temp {}", corner.temp);
    text.push('\n');
    text.push_str(core);
    text.push('\n');
    let _ = writeln!(text, "Xdut in out vdd 0 vb iref tia_core");
    let _ = writeln!(text, "Vdd vdd 0 dc {}", corner.vdd);
    let _ = writeln!(text, "Vvb vb 0 dc {}", sizes.vb);
    let _ = writeln!(text, "Iref iref 0 dc {:.4}u", iref * 1e6);
    let _ = writeln!(text, "Iin 0 in dc 0 ac 1");
    let _ = writeln!(text, "Cin in 0 {}f", surround.cin_ff);
    let _ = writeln!(text, "* WIRING ALLOWANCE AND WELLS");
    let _ = writeln!(text, "Cwin in 0 {w_in}f");
    let _ = writeln!(text, "Cwx xdut.x 0 {w_x}f");
    let _ = writeln!(text, "Cwout out 0 {w_out}f");
    let _ = writeln!(text, "Cwt xdut.t 0 {w_t}f");
    let _ = writeln!(text, "Xpairwell xdut.t 0 ddnwpsub w={pair_w:.3}u l={pair_l:.3}u");
    let _ = writeln!(text, "Xreplicawell xdut.nd 0 ddnwpsub w={replica_w:.3}u l={replica_l:.3}u");
    let _ = writeln!(text, "\n.control");
    let _ = writeln!(text, "set filetype=ascii");
    let _ = writeln!(text, "op");
    let _ = writeln!(text, "let idd_ma = -i(vdd)*1e3");
    let _ = writeln!(text, "let vout_v = v(out)");
    let _ = writeln!(text, "let iss_ma = {}*@n.xdut.xm4_1.nsg13_lv_pmos[ids]*1e3", tia::TAIL_UNITS);
    let _ = writeln!(text, "print idd_ma vout_v iss_ma");
    let _ = writeln!(text, "ac dec {} {} {}", tia::POINTS_PER_DECADE, tia::AC_START, tia::AC_STOP);
    let _ = writeln!(text, "write ac.raw v(out)");
    let _ = writeln!(text, "noise v(out) Iin dec {} {} {}", tia::POINTS_PER_DECADE, tia::NOISE_START, tia::AC_STOP);
    let _ = writeln!(text, "setplot noise1");
    let _ = writeln!(text, "write noise.raw onoise_spectrum");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    Ok(text)
}

/// Figures measured in one run of a deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub zt_dbohm: f64,
    pub bw_ghz: f64,
    pub peaking_db: f64,
    pub in_pa_rthz: f64,
    pub idd_ma: f64,
    pub vout_v: f64,
    pub iss_ma: f64,
}

/// Reads one run folder of a deck.
pub fn measure(folder: &Path, log: &str) -> Result<Measured, String> {
    let (zt, bandwidth, peaking) = tia_bench::transimpedance(folder)?;
    let (input, _) = tia_bench::input_noise(folder, zt, bandwidth)?;
    Ok(Measured {
        zt_dbohm: 20.0 * zt.log10(),
        bw_ghz: bandwidth / 1e9,
        peaking_db: peaking,
        in_pa_rthz: input * 1e12,
        idd_ma: printed(log, "idd_ma")?,
        vout_v: printed(log, "vout_v")?,
        iss_ma: printed(log, "iss_ma")?,
    })
}
