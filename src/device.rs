use crate::gmid::{Column, Row, Table};
use crate::limits::Corner;

/// A MOS device at one bias: SI units, magnitudes, the whole device.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Mos {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgd: f64, // drain to gate: gate current for a drain step
    pub cdg: f64, // gate to drain: drain current for a gate step
    pub cdd: f64,
    pub sid: f64, // A^2/Hz
    pub vgs: f64,
    pub vds: f64,
    pub vdss: f64, // the model's own drain saturation voltage
}

impl Mos {
    /// VDS over the model's vdss, as the headroom row measures it.
    pub fn headroom(&self) -> f64 {
        self.vds - self.vdss
    }

    /// VDS over 2·ID/gm, the square-law saturation voltage that the bandgap's rule still uses.
    pub fn square_law_headroom(&self) -> f64 {
        self.vds - 2.0 * self.id / self.gm
    }
}

/// A device of width `w_um` at a bias inside or near the table. Past the table's last VDS
/// the current grows with the table's own gds there, and below its first VDS it falls
/// linearly to zero. Both only steer the operating-point search, and a point that settles
/// below the first VDS breaks the headroom rule anyway.
pub fn mos(table: &Table, w_um: f64, l: f64, vgs: f64, vds: f64) -> Result<Mos, String> {
    let row = bias_row(table, l, vgs, vds, &Column::ALL)?;
    let (id, gm, gds) = drive(table, &row, w_um, vgs, vds);
    let per_um = |column: Column| row.get(column) * w_um;
    Ok(Mos {
        id,
        gm,
        gds,
        cgg: per_um(Column::Cgg) * 1e-15,
        cgd: per_um(Column::Cgd) * 1e-15,
        cdg: per_um(Column::Cdg) * 1e-15,
        cdd: per_um(Column::Cdd) * 1e-15,
        sid: per_um(Column::Sid) * 1e-24,
        vgs,
        vds,
        vdss: row.get(Column::Vdss),
    })
}

/// The drain current alone, as `mos` gives it. The operating-point search calls it at every
/// step of its roots, where the other columns are not needed.
pub fn mos_current(table: &Table, w_um: f64, l: f64, vgs: f64, vds: f64) -> Result<f64, String> {
    let row = bias_row(table, l, vgs, vds, &[Column::Id, Column::GmId, Column::GdsId])?;
    Ok(drive(table, &row, w_um, vgs, vds).0)
}

const TOP_VGS: f64 = 1.2;

/// The table's row at a bias held inside its VGS and VDS.
fn bias_row(table: &Table, l: f64, vgs: f64, vds: f64, columns: &[Column]) -> Result<Row, String> {
    let drains = table.drains();
    table.columns_at_vgs(l, vds.clamp(drains[0], drains[drains.len() - 1]), vgs.clamp(0.0, TOP_VGS), columns)
}

/// ID, gm and gds of the whole device from its row, carried on past the table's VGS and VDS.
fn drive(table: &Table, row: &Row, w_um: f64, vgs: f64, vds: f64) -> (f64, f64, f64) {
    let drains = table.drains();
    let (first, last) = (drains[0], drains[drains.len() - 1]);
    let mut id = row.get(Column::Id) * w_um * 1e-6;
    let mut gm = row.get(Column::GmId) * id;
    let mut gds = row.get(Column::GdsId) * id;
    if vgs > TOP_VGS {
        id += gm * (vgs - TOP_VGS);
    } else if vgs < 0.0 {
        let scale = (row.get(Column::GmId) * vgs).exp();
        id *= scale;
        gm *= scale;
        gds *= scale;
    }
    if vds > last {
        let scale = 1.0 + gds / id * (vds - last);
        id *= scale;
        gm *= scale;
    } else if vds < first {
        let scale = vds.max(0.0) / first;
        gds = id / first;
        id *= scale;
        gm *= scale;
    }
    (id, gm, gds)
}

/// Gate capacitance of a MOS capacitor (drain, source and bulk on one node) at its gate bias.
/// The table's lowest VDS stands in for zero.
pub fn mos_capacitor(table: &Table, w_um: f64, l: f64, vgs: f64) -> Result<f64, String> {
    let row = table.at_vgs(l, table.drains()[0], vgs.clamp(0.0, TOP_VGS))?;
    Ok(row.get(Column::Cgg) * w_um * 1e-15)
}

// PASSIVES FROM THE KIT'S MODEL CARDS
pub const RPPD_SHEET_OHM: f64 = 260.0; // typical sheet resistance
pub const RPPD_HEAD_OHM_UM: f64 = 35.0; // one contact head, times width
// The subcircuit widens the drawn width by 6 nm and the r3_cmc card by another 6 nm.
pub const RPPD_WIDTH_BIAS_UM: f64 = 0.012;
pub const RPPD_MIN_UM: f64 = 0.5; // the kit's least width and length
const RPPD_TC1: f64 = 170e-6;
const RPPD_TC2: f64 = 0.4e-6;
const RPPD_HEAD_TC1: f64 = -950e-6;
const RPPD_AREA_F_PER_UM2: f64 = 90e-18;
const RPPD_EDGE_F_PER_UM: f64 = 25e-18;
const RPPD_HEAD_UM: f64 = 0.86;
const CMIM_AREA_F_PER_UM2: f64 = 1.5e-15;
const CMIM_EDGE_F_PER_UM: f64 = 40e-18;
const NOMINAL_C: f64 = 27.0;

/// The rppd sheet resistance of a corner's resistor section.
pub fn rppd_sheet(corner: &Corner) -> Result<f64, String> {
    Ok(match corner.res_corner()? {
        "bcs" => 234.0,
        "wcs" => 286.0,
        _ => 260.0,
    })
}

/// One straight rppd segment at a corner's sheet resistance and temperature.
pub fn rppd_ohm_at(w: f64, l: f64, corner: &Corner) -> Result<f64, String> {
    let rise = corner.temp - NOMINAL_C;
    let body = rppd_sheet(corner)? * l / (w + RPPD_WIDTH_BIAS_UM) * (1.0 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise);
    let heads = 2.0 * RPPD_HEAD_OHM_UM / w * (1.0 + RPPD_HEAD_TC1 * rise);
    Ok(body + heads)
}

/// Resistance of one straight rppd segment (w and l in um) at the typical corner.
pub fn rppd_ohm(w: f64, l: f64) -> f64 {
    RPPD_SHEET_OHM * l / (w + RPPD_WIDTH_BIAS_UM) + 2.0 * RPPD_HEAD_OHM_UM / w
}

/// Body length that gives `ohm` at width w, on the 10 nm grid. The PCell centres its contacts
/// on the body, so an odd number of 5 nm steps puts them off the 5 nm drawing grid.
pub fn rppd_length(w: f64, ohm: f64) -> Result<f64, String> {
    let body = ohm - 2.0 * RPPD_HEAD_OHM_UM / w;
    let l = body * (w + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET_OHM;
    let l = (l / 0.01).round() / 100.0;
    if l < RPPD_MIN_UM {
        return Err(format!("an rppd segment of {ohm} ohm at w {w} um needs l {l:.3} um, under the kit's {} um", RPPD_MIN_UM));
    }
    Ok(l)
}

/// The capacitance to the substrate at each end of one rppd segment.
pub fn rppd_end_capacitance(w: f64, l: f64) -> f64 {
    let length = l + RPPD_HEAD_UM;
    RPPD_AREA_F_PER_UM2 * 0.5 * length * w + RPPD_EDGE_F_PER_UM * (length + w)
}

pub fn cmim_scale(corner: &Corner) -> Result<f64, String> {
    Ok(match corner.cap_corner()? {
        "bcs" => 0.9,
        "wcs" => 1.1,
        _ => 1.0,
    })
}

/// A cap_cmim of w by l um at a corner.
pub fn cmim(w: f64, l: f64, corner: &Corner) -> Result<f64, String> {
    Ok(cmim_scale(corner)? * CMIM_AREA_F_PER_UM2 * w * l + CMIM_EDGE_F_PER_UM * 2.0 * (w + l))
}

/// The kit's ddnwpsub junction (n-well to substrate, no deep-well spacing) at a reverse bias,
/// from its 27 C area, edge and corner terms. It reads about 1% low at 75 C and 8% high at -40 C.
pub fn nwell_junction(area_um2: f64, perimeter_um: f64, reverse: f64) -> f64 {
    let v = reverse.max(0.0);
    let area = 70.13e-18 * area_um2 / (1.0 + v / 0.3357).powf(0.3874);
    let edge = 471.3008e-18 * perimeter_um / (1.0 + v / 0.6372219).powf(0.2842892);
    let corner = 389.8354e-18 * 14.4 / (1.0 + v / 0.51).powf(0.3029153);
    area + edge + corner
}
