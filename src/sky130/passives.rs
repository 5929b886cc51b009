use anyhow::{Result, bail};

pub const RES_XHIGH_PO: &str = "sky130_fd_pr__res_xhigh_po";
pub const CAP_MIM: &str = "sky130_fd_pr__cap_mim_m3_1";

/// res_xhigh_po at tt, 27 C, as the combined library writes it: body rs (l - 0.0592)/(w - 0.056),
/// and a head of 188.2/(w - 0.056 + 1.41) at each end.
pub const RS_OHM_SQ: f64 = 2000.0;
pub const RES_DL_UM: f64 = 0.0592;
pub const RES_DW_UM: f64 = 0.056;
pub const HEAD_OHM_UM: f64 = 188.2;
pub const HEAD_W_UM: f64 = 1.41;
/// The width the biquad's resistors are drawn at (the kit's 5.73 um device).
pub const RES_W_UM: f64 = 5.73;

/// cap_mim_m3_1 at tt: 2 fF/um2 over (w + 0.15)(l + 0.15).
pub const MIM_F_PER_UM2: f64 = 2e-15;
pub const MIM_DW_UM: f64 = 0.15;

/// One head's resistance at width w, ohm.
pub fn head_ohm(w_um: f64) -> f64 {
    HEAD_OHM_UM / (w_um - RES_DW_UM + HEAD_W_UM)
}

/// Resistance of one segment of width w and length l, heads included, ohm.
pub fn segment_ohm(w_um: f64, l_um: f64) -> f64 {
    RS_OHM_SQ * (l_um - RES_DL_UM) / (w_um - RES_DW_UM) + 2.0 * head_ohm(w_um)
}

/// The length of each of `segments` equal segments in series that give `r_ohm` in all, um,
/// on a 0.01 um grid.
pub fn segment_length_um(r_ohm: f64, w_um: f64, segments: u32) -> Result<f64> {
    let body = r_ohm / segments as f64 - 2.0 * head_ohm(w_um);
    if !(body > 0.0) {
        bail!("{r_ohm} ohm in {segments} segments leaves no body after the heads");
    }
    let l = body * (w_um - RES_DW_UM) / RS_OHM_SQ + RES_DL_UM;
    Ok((l * 100.0).round() / 100.0)
}

/// Capacitance of one MIM of w x l, F.
pub fn mim_farad(w_um: f64, l_um: f64) -> f64 {
    MIM_F_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)
}

/// The side of a square MIM of capacitance c, um, on a 0.01 um grid.
pub fn mim_side_um(c_farad: f64) -> Result<f64> {
    if !(c_farad > 0.0) {
        bail!("a capacitor of {c_farad} F");
    }
    let side = (c_farad / MIM_F_PER_UM2).sqrt() - MIM_DW_UM;
    Ok((side * 100.0).round() / 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hand_values() {
        // 5.73 x 50 um: 2000 x 49.9408 / 5.674 + 2 x 188.2 / 7.084 = 17656.5 ohm (ngspice, tt: 17656.47)
        assert!((segment_ohm(5.73, 50.0) - 17656.5).abs() < 0.1, "{}", segment_ohm(5.73, 50.0));
        // 20 x 20 um: 2 fF x 20.15^2 = 812.05 fF (ngspice, tt: 812.045)
        assert!((mim_farad(20.0, 20.0) - 812.045e-15).abs() < 1e-18);
        let l = segment_length_um(40e3, 5.73, 4).unwrap();
        assert!((4.0 * segment_ohm(5.73, l) / 40e3 - 1.0).abs() < 1e-4);
        let s = mim_side_um(3e-12).unwrap();
        assert!((mim_farad(s, s) / 3e-12 - 1.0).abs() < 1e-3);
        assert!(segment_length_um(100.0, 5.73, 4).is_err());
        assert!(mim_side_um(0.0).is_err());
    }
}
