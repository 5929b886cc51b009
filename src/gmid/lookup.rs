use super::table::{Point, Table};
use anyhow::{Context, Result, bail};

/// One device's figures at a gm/ID, length and VDS. Voltages are magnitudes for the pfet.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs_v: f64,
    pub id_per_w_a_um: f64,
    pub gm_gds: f64,
    pub ft_hz: f64,
    pub vth_v: f64,
    pub vdsat_v: f64,
    /// (1/gm) dgm/dVGS in 1/V
    pub dgm_per_gm: f64,
}

/// One length at one VDS, VGS rising, with (1/gm) dgm/dVGS at every point.
struct Curve {
    l_um: f64,
    points: Vec<Point>,
    dgm_per_gm: Vec<f64>,
    start: usize, // first point of the strong-inversion branch, the gm/ID peak
}

fn curve(t: &Table, l_um: f64, vds_v: f64) -> Result<Curve> {
    let mut points: Vec<Point> = t.points.iter().filter(|p| p.l_um == l_um && p.vds_v == vds_v).copied().collect();
    points.sort_by(|a, b| a.vgs_v.total_cmp(&b.vgs_v));
    if points.len() < 2 {
        bail!("{} {}: {} point(s) at L = {l_um} um, VDS = {vds_v} V; a look-up needs a VGS sweep", t.kind.model(), t.corner, points.len());
    }

    // The branch runs down from the top of the sweep while gm/ID keeps rising, so it ends at the
    // peak nearest strong inversion. The kit's weak-inversion tail is not monotonic at every
    // corner and is never used.
    let n = points.len();
    let mut start = n - 1;
    while start > 0 && points[start - 1].gm_id_per_v > points[start].gm_id_per_v {
        start -= 1;
    }
    if start == n - 1 {
        bail!("{} {}: gm/ID does not fall with VGS at the top of the sweep (L = {l_um} um, VDS = {vds_v} V)", t.kind.model(), t.corner);
    }

    // Differences of ln gm along the branch, one-sided at its ends. A gm that is not positive
    // gives a NaN, which a look-up near it reports.
    let ln_gm: Vec<f64> = points
        .iter()
        .map(|p| {
            let gm = p.gm_id_per_v * p.id_per_w_a_um;
            if gm > 0.0 { gm.ln() } else { f64::NAN }
        })
        .collect();
    let dgm_per_gm = (0..n)
        .map(|i| {
            let (a, b) = (i.saturating_sub(1).max(start), (i + 1).min(n - 1));
            if i < start { f64::NAN } else { (ln_gm[b] - ln_gm[a]) / (points[b].vgs_v - points[a].vgs_v) }
        })
        .collect();
    Ok(Curve { l_um, points, dgm_per_gm, start })
}

fn lerp(a: f64, b: f64, f: f64) -> f64 {
    a + (b - a) * f
}

/// The figures a fraction `f` of the way from point `k` of a curve to the next. ID/W is
/// interpolated in its logarithm, which is exact for an exponential and close to a square law over
/// a 10 mV step.
fn between(c: &Curve, k: usize, f: f64) -> Bias {
    let (a, b) = (&c.points[k], &c.points[k + 1]);
    Bias {
        vgs_v: lerp(a.vgs_v, b.vgs_v, f),
        id_per_w_a_um: lerp(a.id_per_w_a_um.ln(), b.id_per_w_a_um.ln(), f).exp(),
        gm_gds: lerp(a.gm_gds, b.gm_gds, f),
        ft_hz: lerp(a.ft_hz, b.ft_hz, f),
        vth_v: lerp(a.vth_v, b.vth_v, f),
        vdsat_v: lerp(a.vdsat_v, b.vdsat_v, f),
        dgm_per_gm: lerp(c.dgm_per_gm[k], c.dgm_per_gm[k + 1], f),
    }
}

/// The figures of one curve where gm/ID equals the target, between the grid points that bracket it.
fn on_curve(t: &Table, c: &Curve, gm_id: f64) -> Result<Bias> {
    let branch = &c.points[c.start..];
    let peak = branch[0].gm_id_per_v;
    let least = branch[branch.len() - 1].gm_id_per_v;
    if gm_id > peak || gm_id < least {
        bail!(
            "gm/ID {gm_id} /V is outside {least:.4}..{peak:.4} /V, the strong-inversion side of the peak at VGS = {} V ({} {} {} C, L = {} um, VDS = {} V)",
            branch[0].vgs_v,
            t.kind.model(),
            t.corner,
            t.temp_c,
            c.l_um,
            branch[0].vds_v
        );
    }
    let j = (0..branch.len() - 1).find(|&j| branch[j + 1].gm_id_per_v <= gm_id).unwrap_or(branch.len() - 2);
    let f = (branch[j].gm_id_per_v - gm_id) / (branch[j].gm_id_per_v - branch[j + 1].gm_id_per_v);
    let bias = between(c, c.start + j, f);
    if !bias.dgm_per_gm.is_finite() {
        bail!("gm is not positive next to gm/ID {gm_id} /V at L = {} um", c.l_um);
    }
    Ok(bias)
}

/// The table's VDS that matches `vds_v`, and the table's length at `l_um` or the two around it.
fn grid(t: &Table, l_um: f64, vds_v: f64) -> Result<(f64, Vec<f64>)> {
    let mut vds_all: Vec<f64> = Vec::new();
    for p in &t.points {
        if !vds_all.contains(&p.vds_v) {
            vds_all.push(p.vds_v);
        }
    }
    vds_all.sort_by(f64::total_cmp);
    let Some(&vds) = vds_all.iter().find(|&&v| (v - vds_v).abs() <= 1e-9 * v) else {
        bail!("VDS {vds_v} V is not in the {} {} {} C table, which holds {vds_all:?} V and is not interpolated in VDS", t.kind.model(), t.corner, t.temp_c);
    };
    let mut lengths: Vec<f64> = Vec::new();
    for p in t.points.iter().filter(|p| p.vds_v == vds) {
        if !lengths.contains(&p.l_um) {
            lengths.push(p.l_um);
        }
    }
    lengths.sort_by(f64::total_cmp);
    let (shortest, longest) = (lengths[0], lengths[lengths.len() - 1]);
    if !(l_um.is_finite() && l_um >= shortest && l_um <= longest) {
        bail!("L {l_um} um is outside the {} {} {} C table's {shortest}..{longest} um", t.kind.model(), t.corner, t.temp_c);
    }
    if let Some(&l) = lengths.iter().find(|&&l| (l - l_um).abs() <= 1e-9 * l) {
        return Ok((vds, vec![l]));
    }
    let i = lengths.iter().position(|&l| l > l_um).unwrap();
    Ok((vds, vec![lengths[i - 1], lengths[i]]))
}

/// Every figure at one gm/ID, length and VDS.
///
/// VDS must be one of the table's (no interpolation in VDS, since 0.3 V is in triode at low gm/ID
/// and a straight line between the two would be wrong there). Between the table's lengths every
/// figure is interpolated linearly in ln L, the positive ones (ID/W, gm/gds, fT) in their logarithm
/// as well. That is exact for any power of L, which is how ID/W (1/L), gm/gds (L) and fT (1/L to
/// 1/L^2) scale at fixed gm/ID; the voltages move little with L and take the same weights.
pub fn bias(t: &Table, gm_id: f64, l_um: f64, vds_v: f64) -> Result<Bias> {
    if !(gm_id.is_finite() && gm_id > 0.0) {
        bail!("gm/ID {gm_id} /V: a look-up needs a positive number");
    }

    let (vds, lengths) = grid(t, l_um, vds_v)?;
    if let [l] = lengths[..] {
        return on_curve(t, &curve(t, l, vds)?, gm_id);
    }
    let (short, long) = (lengths[0], lengths[1]);
    let a = on_curve(t, &curve(t, short, vds)?, gm_id)?;
    let b = on_curve(t, &curve(t, long, vds)?, gm_id)?;
    across_lengths(&a, &b, short, long, l_um).with_context(|| format!("at gm/ID {gm_id} /V"))
}

/// Two lengths' figures interpolated to `l_um` between them: linear in ln L, the positive ones
/// (ID/W, gm/gds, fT) in their logarithm as well.
fn across_lengths(a: &Bias, b: &Bias, short: f64, long: f64, l_um: f64) -> Result<Bias> {
    for (name, x, y) in [("gm/gds", a.gm_gds, b.gm_gds), ("fT", a.ft_hz, b.ft_hz)] {
        if !(x > 0.0 && y > 0.0) {
            bail!("{name} is not positive between L = {short} and {long} um");
        }
    }
    let f = (l_um / short).ln() / (long / short).ln();
    let power = |x: f64, y: f64| lerp(x.ln(), y.ln(), f).exp();
    Ok(Bias {
        vgs_v: lerp(a.vgs_v, b.vgs_v, f),
        id_per_w_a_um: power(a.id_per_w_a_um, b.id_per_w_a_um),
        gm_gds: power(a.gm_gds, b.gm_gds),
        ft_hz: power(a.ft_hz, b.ft_hz),
        vth_v: lerp(a.vth_v, b.vth_v, f),
        vdsat_v: lerp(a.vdsat_v, b.vdsat_v, f),
        dgm_per_gm: lerp(a.dgm_per_gm, b.dgm_per_gm, f),
    })
}

/// The figures of one curve at a VGS on its strong-inversion branch.
fn on_curve_at_vgs(t: &Table, c: &Curve, vgs_v: f64) -> Result<Bias> {
    let branch = &c.points[c.start..];
    let (low, high) = (branch[0].vgs_v, branch[branch.len() - 1].vgs_v);
    if !(vgs_v >= low && vgs_v <= high) {
        bail!(
            "VGS {vgs_v} V is outside {low}..{high} V, the strong-inversion branch ({} {} {} C, L = {} um, VDS = {} V)",
            t.kind.model(),
            t.corner,
            t.temp_c,
            c.l_um,
            branch[0].vds_v
        );
    }
    let j = (0..branch.len() - 1).find(|&j| branch[j + 1].vgs_v >= vgs_v).unwrap();
    let f = (vgs_v - branch[j].vgs_v) / (branch[j + 1].vgs_v - branch[j].vgs_v);
    Ok(between(c, c.start + j, f))
}

/// Every figure at one VGS, length and VDS, with gm/ID in place of VGS as the first field's
/// companion: returns the Bias and the gm/ID there. Lengths are interpolated as in `bias`.
pub fn at_vgs(t: &Table, vgs_v: f64, l_um: f64, vds_v: f64) -> Result<(Bias, f64)> {
    if !(vgs_v.is_finite() && vgs_v > 0.0) {
        bail!("VGS {vgs_v} V: a look-up needs a positive number (a magnitude for the pfet)");
    }
    let (vds, lengths) = grid(t, l_um, vds_v)?;
    let gm_id_of = |c: &Curve| -> Result<f64> {
        let branch = &c.points[c.start..];
        let j = (0..branch.len() - 1).find(|&j| branch[j + 1].vgs_v >= vgs_v).unwrap_or(branch.len() - 2);
        let (a, b) = (&branch[j], &branch[j + 1]);
        Ok(lerp(a.gm_id_per_v, b.gm_id_per_v, (vgs_v - a.vgs_v) / (b.vgs_v - a.vgs_v)))
    };
    if let [l] = lengths[..] {
        let c = curve(t, l, vds)?;
        return Ok((on_curve_at_vgs(t, &c, vgs_v)?, gm_id_of(&c)?));
    }
    let (short, long) = (lengths[0], lengths[1]);
    let (ca, cb) = (curve(t, short, vds)?, curve(t, long, vds)?);
    let (a, b) = (on_curve_at_vgs(t, &ca, vgs_v)?, on_curve_at_vgs(t, &cb, vgs_v)?);
    let bias = across_lengths(&a, &b, short, long, l_um).with_context(|| format!("at VGS {vgs_v} V"))?;
    let f = (l_um / short).ln() / (long / short).ln();
    Ok((bias, lerp(gm_id_of(&ca)?, gm_id_of(&cb)?, f)))
}

/// The gm/ID that look-ups accept at this length and VDS (least, peak), in 1/V. Between the
/// table's lengths it is the range that both neighbours share.
pub fn gm_id_range(t: &Table, l_um: f64, vds: f64) -> Result<(f64, f64)> {
    let (vds, lengths) = grid(t, l_um, vds)?;
    let mut range = (0.0, f64::INFINITY);
    for l in lengths {
        let c = curve(t, l, vds)?;
        range.0 = f64::max(range.0, c.points[c.points.len() - 1].gm_id_per_v);
        range.1 = f64::min(range.1, c.points[c.start].gm_id_per_v);
    }
    if range.0 > range.1 {
        bail!("no gm/ID is inside the strong-inversion branch of both lengths next to L = {l_um} um");
    }
    Ok(range)
}

/// Drain current per width (A/um).
pub fn id_per_w(t: &Table, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    Ok(bias(t, gm_id, l_um, vds)?.id_per_w_a_um)
}

/// Width (um) that carries `id_a` at this gm/ID.
pub fn width_um(t: &Table, id_a: f64, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    if !(id_a.is_finite() && id_a > 0.0) {
        bail!("drain current {id_a} A: a width needs a positive current (a magnitude for the pfet)");
    }
    Ok(id_a / id_per_w(t, gm_id, l_um, vds)?)
}

/// Gate-source voltage (V).
pub fn vgs(t: &Table, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    Ok(bias(t, gm_id, l_um, vds)?.vgs_v)
}

/// gm/gds.
pub fn intrinsic_gain(t: &Table, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    Ok(bias(t, gm_id, l_um, vds)?.gm_gds)
}

/// gm / (2 pi Cgg) in Hz.
pub fn ft_hz(t: &Table, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    Ok(bias(t, gm_id, l_um, vds)?.ft_hz)
}

/// Saturation voltage (V).
pub fn vdsat(t: &Table, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    Ok(bias(t, gm_id, l_um, vds)?.vdsat_v)
}

/// (1/gm) dgm/dVGS (1/V): a threshold step dVt changes gm by this times dVt.
pub fn dgm_per_gm(t: &Table, gm_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    Ok(bias(t, gm_id, l_um, vds)?.dgm_per_gm)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::table::{Origin, read};
    use crate::netlist::MosKind;

    // Synthetic device: ID/W = K/L (VGS - 0.5)^2 with gm/ID = 2/(VGS - 0.5) from 0.6 V up, a weak
    // tail below it that dips to 18 /V first, gm/gds = 10 L, fT = 1e9/L^2, VDSAT = VGS - 0.5.
    const K: f64 = 1e-5;

    fn point(l: f64, vds: f64, vgs: f64, tail_gm_id: f64) -> Point {
        let vov = vgs - 0.5;
        let (id, gm_id) = if vgs < 0.58 - 1e-9 {
            (K / l * 0.01 * (-(0.6 - vgs) * tail_gm_id).exp(), tail_gm_id)
        } else if vgs < 0.6 - 1e-9 {
            (K / l * 0.01 * (-(0.6 - vgs) * 18.0).exp(), 18.0)
        } else {
            (K / l * vov * vov, 2.0 / vov)
        };
        Point {
            l_um: l,
            vds_v: vds,
            vgs_v: vgs,
            id_per_w_a_um: id,
            gm_id_per_v: gm_id,
            gm_gds: 10.0 * l,
            ft_hz: 1e9 / (l * l),
            vth_v: 0.5,
            vdsat_v: vov.max(0.05),
        }
    }

    /// Lengths 0.5, 1, 2 and 8 um, VDS 0.3 and 1.5 V, VGS 0.5 to 1.5 V in 10 mV steps; the weak
    /// tail holds gm/ID `tail` (the peak of the strong branch is 20 /V at 0.6 V).
    fn table(tail: f64) -> Table {
        let mut points = Vec::new();
        for l in [0.5, 1.0, 2.0, 8.0] {
            for vds in [0.3, 1.5] {
                for k in 50..=150 {
                    points.push(point(l, vds, k as f64 / 100.0, tail));
                }
            }
        }
        Table { kind: MosKind::Nfet5, corner: "tt".into(), temp_c: 27.0, w_um: 10.0, nf: 1, origin: Origin::Sweep, points }
    }

    fn close(a: f64, b: f64, rel: f64) -> bool {
        (a - b).abs() <= rel * b.abs()
    }

    #[test]
    fn grid_points_come_back_exactly() {
        let t = table(15.0);
        // VGS 0.75 V: gm/ID 8 /V
        let b = bias(&t, 8.0, 2.0, 1.5).unwrap();
        assert!(close(b.vgs_v, 0.75, 1e-12), "{b:?}");
        assert!(close(b.id_per_w_a_um, K / 2.0 * 0.0625, 1e-12));
        assert!(close(b.gm_gds, 20.0, 1e-12));
        assert!(close(b.ft_hz, 2.5e8, 1e-12));
        assert!(close(b.vdsat_v, 0.25, 1e-12));
        assert!(close(width_um(&t, 10e-6, 8.0, 2.0, 1.5).unwrap(), 10e-6 / (K / 2.0 * 0.0625), 1e-12));
    }

    #[test]
    fn between_lengths_a_power_of_l_is_exact() {
        let t = table(15.0);
        for l in [0.7, 1.5, 3.0, 7.9] {
            let b = bias(&t, 8.0, l, 0.3).unwrap();
            assert!(close(b.id_per_w_a_um, K / l * 0.0625, 1e-12), "L {l}: {b:?}");
            assert!(close(b.gm_gds, 10.0 * l, 1e-12));
            assert!(close(b.ft_hz, 1e9 / (l * l), 1e-12));
            assert!(close(b.vgs_v, 0.75, 1e-12));
        }
    }

    #[test]
    fn between_grid_points_of_vgs() {
        let t = table(15.0);
        // gm/ID 9 /V: VOV 2/9, between 0.72 and 0.73 V
        let b = bias(&t, 9.0, 1.0, 1.5).unwrap();
        let vov = 2.0 / 9.0;
        assert!((b.vgs_v - 0.5 - vov).abs() < 2e-4, "{b:?}");
        assert!(close(b.id_per_w_a_um, K * vov * vov, 2e-3), "{b:?}");
        // (1/gm) dgm/dVGS = 1/VOV for a square law
        assert!(close(b.dgm_per_gm, 1.0 / vov, 2e-3), "{b:?}");
        assert!(close(dgm_per_gm(&t, 4.0, 1.0, 1.5).unwrap(), 2.0, 1e-3));
    }

    #[test]
    fn edges_of_gm_id_hold_and_just_past_them_fail() {
        let t = table(15.0);
        // peak 2/0.1 = 20 /V at 0.6 V, least 2/1.0 = 2 /V at 1.5 V
        assert!(close(vgs(&t, 20.0, 1.0, 1.5).unwrap(), 0.6, 1e-12));
        assert!(close(vgs(&t, 2.0, 1.0, 1.5).unwrap(), 1.5, 1e-12));
        let above = bias(&t, 20.0 * (1.0 + 1e-9), 1.0, 1.5).unwrap_err().to_string();
        assert!(above.contains("outside") && above.contains("L = 1 um"), "{above}");
        assert!(bias(&t, 2.0 * (1.0 - 1e-9), 1.0, 1.5).is_err());
        assert!(bias(&t, 20.0 * (1.0 + 1e-9), 1.5, 1.5).is_err(), "between lengths");
        assert!(bias(&t, 0.0, 1.0, 1.5).is_err());
        assert!(bias(&t, f64::NAN, 1.0, 1.5).is_err());
    }

    #[test]
    fn edges_of_length_hold_and_just_past_them_fail() {
        let t = table(15.0);
        assert!(close(id_per_w(&t, 8.0, 0.5, 1.5).unwrap(), K / 0.5 * 0.0625, 1e-12));
        assert!(close(id_per_w(&t, 8.0, 8.0, 1.5).unwrap(), K / 8.0 * 0.0625, 1e-12));
        let short = bias(&t, 8.0, 0.5 * (1.0 - 1e-6), 1.5).unwrap_err().to_string();
        assert!(short.contains("outside") && short.contains("0.5..8 um"), "{short}");
        assert!(bias(&t, 8.0, 8.0 * (1.0 + 1e-6), 1.5).is_err());
        assert!(bias(&t, 8.0, f64::NAN, 1.5).is_err());
    }

    #[test]
    fn only_the_tables_vds_is_looked_up() {
        let t = table(15.0);
        assert!(ft_hz(&t, 8.0, 1.0, 0.3).is_ok());
        assert!(ft_hz(&t, 8.0, 1.0, 1.5).is_ok());
        for vds in [0.29, 0.31, 0.9, 1.49, 1.51] {
            let e = ft_hz(&t, 8.0, 1.0, vds).unwrap_err().to_string();
            assert!(e.contains("not in the"), "{vds}: {e}");
        }
    }

    #[test]
    fn the_branch_ends_at_the_peak_nearest_strong_inversion() {
        // A weak tail above the strong peak (25 /V) and below it (15 /V): the branch is the same.
        for tail in [25.0, 15.0] {
            let t = table(tail);
            assert!(close(vgs(&t, 20.0, 1.0, 1.5).unwrap(), 0.6, 1e-12), "tail {tail}");
            assert!(bias(&t, 20.5, 1.0, 1.5).is_err(), "tail {tail}");
            assert!(bias(&t, 24.0, 1.0, 1.5).is_err(), "tail {tail}");
        }
    }

    #[test]
    fn row_order_does_not_matter() {
        let t = table(25.0);
        let mut r = t.clone();
        r.points.reverse();
        for (gm_id, l) in [(20.0, 1.0), (9.0, 1.5), (2.0, 8.0)] {
            assert_eq!(bias(&t, gm_id, l, 1.5).unwrap(), bias(&r, gm_id, l, 1.5).unwrap());
        }
        assert!(bias(&r, 20.0 * (1.0 + 1e-9), 1.0, 1.5).is_err());
        assert!(bias(&r, 2.0 * (1.0 - 1e-9), 1.0, 1.5).is_err());
    }

    #[test]
    fn a_length_short_of_points_fails() {
        let mut t = table(15.0);
        t.points.retain(|p| !(p.l_um == 2.0 && p.vds_v == 1.5 && p.vgs_v > 0.5));
        assert!(bias(&t, 8.0, 2.0, 1.5).is_err());
        assert!(bias(&t, 8.0, 1.5, 1.5).is_err());
        assert!(bias(&t, 8.0, 1.5, 0.3).is_ok());
    }

    #[test]
    fn a_flat_top_of_the_sweep_fails() {
        let mut t = table(15.0);
        for p in t.points.iter_mut().filter(|p| p.vgs_v == 1.5) {
            p.gm_id_per_v = 2.0 / 0.99;
        }
        assert!(bias(&t, 8.0, 1.0, 1.5).is_err());
    }

    #[test]
    fn range_of_gm_id() {
        let t = table(25.0);
        for (l, vds) in [(1.0, 1.5), (1.5, 0.3)] {
            let (least, peak) = gm_id_range(&t, l, vds).unwrap();
            assert!(close(least, 2.0, 1e-12) && close(peak, 20.0, 1e-12), "L {l}: {least} {peak}");
        }
        assert!(gm_id_range(&t, 8.5, 1.5).is_err());
        assert!(gm_id_range(&t, 1.0, 1.0).is_err());

        // Unequal neighbours in either order: the shared range is the narrower one.
        for (a, b) in [(1.0, 2.0), (2.0, 1.0)] {
            let mut u = table(15.0);
            for p in u.points.iter_mut().filter(|p| p.l_um == a && p.vgs_v == 1.5) {
                p.gm_id_per_v = 1.5;
            }
            for p in u.points.iter_mut().filter(|p| p.l_um == b && p.vgs_v == 0.6) {
                p.gm_id_per_v = 19.0;
            }
            assert_eq!(gm_id_range(&u, 1.5, 1.5).unwrap(), (2.0, 19.0), "{a} {b}");
            assert!(bias(&u, 19.0, 1.5, 1.5).is_ok());
            assert!(bias(&u, 19.0 * (1.0 + 1e-9), 1.5, 1.5).is_err());
            assert!(bias(&u, 2.0 * (1.0 - 1e-9), 1.5, 1.5).is_err());
            assert!(bias(&u, 1.7, a, 1.5).is_ok());
        }
    }

    #[test]
    fn a_width_needs_a_positive_current() {
        let t = table(15.0);
        assert!(width_um(&t, 0.0, 8.0, 1.0, 1.5).is_err());
        assert!(width_um(&t, -1e-6, 8.0, 1.0, 1.5).is_err());
        assert!(close(intrinsic_gain(&t, 8.0, 1.0, 1.5).unwrap(), 10.0, 1e-12));
        assert!(close(vdsat(&t, 8.0, 1.0, 1.5).unwrap(), 0.25, 1e-12));
    }

    #[test]
    fn a_table_read_back_looks_up_the_same() {
        let t = table(15.0);
        let back = read(&t.write()).unwrap();
        let (a, b) = (bias(&t, 9.0, 1.5, 1.5).unwrap(), bias(&back, 9.0, 1.5, 1.5).unwrap());
        assert!(close(a.id_per_w_a_um, b.id_per_w_a_um, 1e-8));
        assert!(close(a.vgs_v, b.vgs_v, 1e-8));
    }

    #[test]
    fn vgs_look_ups_inside_and_outside() {
        let t = table(15.0);
        // VGS 0.75 V is Vov 0.25 V: gm/ID 8 /V, ID/W = K/L 0.0625
        let (b, g) = at_vgs(&t, 0.75, 2.0, 1.5).unwrap();
        assert!(close(g, 8.0, 1e-12) && close(b.id_per_w_a_um, K / 2.0 * 0.0625, 1e-12), "{b:?} {g}");
        // between L 2 and 8 um the 1/L law comes back exactly at 4 um
        let (b, _) = at_vgs(&t, 0.75, 4.0, 1.5).unwrap();
        assert!(close(b.id_per_w_a_um, K / 4.0 * 0.0625, 1e-9), "{b:?}");
        // the top of the sweep is the edge; the weak tail under the peak is never used
        assert!(at_vgs(&t, 1.5, 2.0, 1.5).is_ok());
        assert!(at_vgs(&t, 1.501, 2.0, 1.5).is_err());
        assert!(at_vgs(&t, 0.6, 2.0, 1.5).is_ok());
        assert!(at_vgs(&t, 0.59, 2.0, 1.5).is_err());
        assert!(at_vgs(&t, 0.75, 9.0, 1.5).is_err());
        assert!(at_vgs(&t, 0.75, 2.0, 0.9).is_err());
        assert!(at_vgs(&t, f64::NAN, 2.0, 1.5).is_err());
    }
}
