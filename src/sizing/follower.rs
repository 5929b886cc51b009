use super::targets::{Role, Targets};
use crate::circuits::cf::Sizes;
use crate::gmid::lookup;
use crate::gmid::mismatch::{self, Half, Matching};
use crate::gmid::table::Table;
use crate::netlist::MosKind;
use anyhow::{Context, Result, bail};

/// Lengths the copies may take when their length comes from the offset row: the table's grid.
pub const OFFSET_LENGTHS_UM: [f64; 6] = [0.5, 0.75, 1.0, 2.0, 4.0, 8.0];
/// Finger widths are drawn on a grid of 1/FINGER_STEPS_PER_UM um.
pub const FINGER_STEPS_PER_UM: f64 = 100.0;
/// The kit's least drawn width of a 5 V device, um.
pub const MIN_WIDTH_UM: f64 = 0.42;

/// One size key as sized.
#[derive(Clone, Debug, PartialEq)]
pub struct Sized {
    pub key: String,
    pub kind: MosKind,
    pub id_ua: f64,
    pub gm_id: f64,
    pub vgs_v: f64,
    pub vdsat_v: f64,
    /// (1/gm) dgm/dVgs, 1/V
    pub gm_slope: f64,
    pub l_um: f64,
    /// total width as looked up, before the finger grid
    pub w_looked_up_um: f64,
    pub finger_w_um: f64,
    pub fingers: u32,
    /// the least width bound the looked-up width
    pub at_min_width: bool,
    pub why: String,
}

impl Sized {
    pub fn w_um(&self) -> f64 {
        self.finger_w_um * self.fingers as f64
    }

    /// The device as the mismatch estimates see it.
    pub fn half(&self) -> Half {
        Half { kind: self.kind, w_um: self.w_um(), l_um: self.l_um, gm_id: self.gm_id, gm_slope: self.gm_slope }
    }
}

/// What the offset row asked of the copies and what they give.
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetChoice {
    pub l_um: f64,
    pub budget_ua: f64,
    pub sigma_iz_ua: f64,
    /// sigma(Iz) at every length tried, shortest first
    pub tried: Vec<(f64, f64)>,
}

/// The tables at the targets' condition, one a device kind.
pub struct Tables {
    pub nfet: Table,
    pub pfet: Table,
}

impl Tables {
    pub fn of(&self, kind: MosKind) -> &Table {
        if kind.is_p() { &self.pfet } else { &self.nfet }
    }
}

/// The current a role names, from the bias plan, uA.
pub fn current_ua(sizes: &Sizes, name: &str) -> Result<f64> {
    Ok(match name {
        "iq" => sizes.iq(),
        "pair_p" => sizes.unit() * sizes.ptail_nf as f64 / 2.0,
        "pair_n" => sizes.ia(),
        "unit" => sizes.unit(),
        other => bail!("no current named {other}"),
    })
}

/// The finger width on the drawing grid, never under the kit's least width.
fn finger(w_um: f64, fingers: u32) -> (f64, bool) {
    let f = (w_um / fingers as f64 * FINGER_STEPS_PER_UM).round() / FINGER_STEPS_PER_UM;
    if f < MIN_WIDTH_UM { (MIN_WIDTH_UM, true) } else { (f, false) }
}

/// Sizes one role at length `l_um`.
fn size_role(t: &Table, role: &Role, id_ua: f64, l_um: f64) -> Result<Sized> {
    let id_a = id_ua * 1e-6;
    let vds = role.vds_v;
    let (gm_id, b) = match (role.gm_id, role.vgs_v) {
        (Some(g), _) => (g, lookup::bias(t, g, l_um, vds)?),
        (None, Some(v)) => {
            let (b, g) = lookup::at_vgs(t, v, l_um, vds)?;
            (g, b)
        }
        (None, None) => bail!("role {}: no target", role.key),
    };
    let (vgs, vdsat, w) = (b.vgs_v, b.vdsat_v, id_a / b.id_per_w_a_um);
    let (finger_w_um, at_min_width) = finger(w, role.fingers);
    Ok(Sized {
        key: role.key.clone(),
        kind: role.mos_kind(),
        id_ua,
        gm_id,
        vgs_v: vgs,
        vdsat_v: vdsat,
        gm_slope: b.dgm_per_gm,
        l_um,
        w_looked_up_um: w,
        finger_w_um,
        fingers: role.fingers,
        at_min_width,
        why: role.why.clone(),
    })
}

/// sigma of one output's offset current for copies of the push-pull halves `p` and `n`, uA.
pub fn sigma_iz_ua(m: &Matching, p: &Sized, n: &Sized) -> f64 {
    1e6 * mismatch::sigma_iz(m, p.id_ua * 1e-6, &p.half(), &n.half())
}

/// The shortest length of the grid at which the copies meet the offset budget. A - output's offset
/// comes from its copy of the push-pull (`p`, `n`); a + output turns its copy round in a crossed
/// mirror (`pm`, `nm`), whose mismatch adds, so the budget is held by the + output where there is one.
fn offset_length(t: &Tables, m: &Matching, roles: &[&Role], iq: f64, budget_ua: f64) -> Result<OffsetChoice> {
    let find = |key: &str| roles.iter().find(|r| r.key == key).copied();
    let (Some(p), Some(n)) = (find("p"), find("n")) else {
        bail!("a length from the offset row needs the push-pull roles p and n");
    };
    let mirror = match (find("pm"), find("nm")) {
        (Some(pm), Some(nm)) => Some((pm, nm)),
        (None, None) => None,
        _ => bail!("the + output's mirror needs both roles pm and nm"),
    };
    let mut tried = Vec::new();
    for &l in &OFFSET_LENGTHS_UM {
        let pair = |a: &Role, b: &Role| -> Option<f64> {
            let sa = size_role(&t.pfet, a, iq, l).ok()?;
            let sb = size_role(&t.nfet, b, iq, l).ok()?;
            Some(sigma_iz_ua(m, &sa, &sb))
        };
        let Some(copy) = pair(p, n) else { continue };
        let sigma = match mirror {
            Some((pm, nm)) => match pair(pm, nm) {
                Some(turn) => copy.hypot(turn),
                None => continue,
            },
            None => copy,
        };
        tried.push((l, sigma));
        if sigma <= budget_ua {
            return Ok(OffsetChoice { l_um: l, budget_ua, sigma_iz_ua: sigma, tried });
        }
    }
    bail!("no length of {OFFSET_LENGTHS_UM:?} um brings sigma(Iz) to {budget_ua:.3} uA: {tried:?}")
}

/// Every role of the targets sized over the bias plan `plan`; the keys not named keep the plan's sizes.
pub fn size(targets: &Targets, tables: &Tables, m: &Matching, plan: &Sizes, budget_ua: f64) -> Result<(Sizes, Vec<Sized>, Option<OffsetChoice>)> {
    let iq = plan.iq();
    let offset_roles: Vec<&Role> = targets.role.iter().filter(|r| r.l_from_offset).collect();
    let choice = if offset_roles.is_empty() {
        None
    } else {
        for r in &offset_roles {
            if r.current != "iq" {
                bail!("role {}: a length from the offset row needs the push-pull current iq", r.key);
            }
        }
        Some(offset_length(tables, m, &offset_roles, iq, budget_ua)?)
    };

    let mut out = plan.clone();
    let mut rows = Vec::new();
    for role in &targets.role {
        let l = match (role.l_um, &choice) {
            (Some(l), _) => l,
            (None, Some(c)) => c.l_um,
            (None, None) => bail!("role {}: no length", role.key),
        };
        let id = current_ua(plan, &role.current)?;
        let s = size_role(tables.of(role.mos_kind()), role, id, l).with_context(|| format!("role {}", role.key))?;
        set(&mut out, &s)?;
        rows.push(s);
    }
    Ok((out, rows, choice))
}

/// Puts a sized key into the sizes.
fn set(z: &mut Sizes, s: &Sized) -> Result<()> {
    let t = (s.finger_w_um, s.l_um, s.fingers);
    let unit = |fingers: u32| -> Result<(f64, f64)> {
        if fingers != 1 {
            bail!("{}: a one-finger unit, given {fingers} fingers", s.key);
        }
        Ok((s.finger_w_um, s.l_um))
    };
    match s.key.as_str() {
        "p" => z.p = t,
        "n" => z.n = t,
        "pm" => z.pm = t,
        "nm" => z.nm = t,
        "pc" => z.pc = t,
        "nc" => z.nc = t,
        "pc2" => z.pc2 = t,
        "nc2" => z.nc2 = t,
        "a" => z.a = t,
        "an" => z.an = t,
        "anc" => z.anc = t,
        "nb" => z.nb = unit(s.fingers)?,
        "pb" => z.pb = unit(s.fingers)?,
        "vcp" => z.vcp = unit(s.fingers)?,
        "vcn" => z.vcn = unit(s.fingers)?,
        "vcp2" => z.vcp2 = unit(s.fingers)?,
        other => bail!("{other} is no size key of the follower a table can size"),
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingers_snap_to_the_grid_and_the_least_width() {
        assert_eq!(finger(7.994, 2), (4.0, false));
        assert_eq!(finger(8.044, 2), (4.02, false));
        assert_eq!(finger(0.3, 1), (MIN_WIDTH_UM, true));
        assert_eq!(finger(0.84, 2), (0.42, false));
    }

    #[test]
    fn currents_follow_the_plan() {
        let z = Sizes::default();
        assert_eq!(current_ua(&z, "unit").unwrap(), 2.0);
        assert_eq!(current_ua(&z, "pair_n").unwrap(), 12.0);
        assert_eq!(current_ua(&z, "pair_p").unwrap(), 8.0);
        assert_eq!(current_ua(&z, "iq").unwrap(), 8.0);
        assert!(current_ua(&z, "tail").is_err());
    }

    use crate::gmid::table::{Origin, Point};

    /// A square-law device: ID/W = K/L (VGS - 0.5)^2, so gm/ID = 2/(VGS - 0.5), on the grid lengths.
    const K: f64 = 1e-5;

    fn square_law(kind: MosKind) -> Table {
        let mut points = Vec::new();
        for l in OFFSET_LENGTHS_UM {
            for vds in [0.3, 1.5] {
                for k in 52..=330 {
                    let vgs = k as f64 / 100.0;
                    let vov = vgs - 0.5;
                    points.push(Point {
                        l_um: l,
                        vds_v: vds,
                        vgs_v: vgs,
                        id_per_w_a_um: K / l * vov * vov,
                        gm_id_per_v: 2.0 / vov,
                        gm_gds: 10.0 * l,
                        ft_hz: 1e9,
                        vth_v: 0.5,
                        vdsat_v: vov,
                    });
                }
            }
        }
        Table { kind, corner: "tt".into(), temp_c: 27.0, w_um: 10.0, nf: 1, origin: Origin::Sweep, points }
    }

    fn tables() -> Tables {
        Tables { nfet: square_law(MosKind::Nfet5), pfet: square_law(MosKind::Pfet5) }
    }

    fn targets(extra: &str) -> Targets {
        Targets::parse(&format!(
            "name = \"cf\"\ncorner = \"tt\"\ntemp_c = 27.0\noffset_row = \"iz_offset_mc\"\noffset_draws_sigma = 3.5\n\n\
             [[role]]\nkey = \"p\"\nkind = \"pfet\"\ncurrent = \"iq\"\ngm_id = 5.0\nl_from_offset = true\nfingers = 2\nvds_v = 0.3\nwhy = \"copy\"\n\n\
             [[role]]\nkey = \"n\"\nkind = \"nfet\"\ncurrent = \"iq\"\ngm_id = 5.0\nl_from_offset = true\nfingers = 2\nvds_v = 0.3\nwhy = \"copy\"\n{extra}"
        ))
        .unwrap()
    }

    const MATCHING: Matching = Matching { nfet_v_um: 8.2e-3, pfet_v_um: 12e-3 };

    #[test]
    fn widths_follow_the_square_law() {
        // gm/ID 5 is Vov 0.4 V: ID/W = K/L 0.16, so 8 uA at L 0.5 um (a loose budget) takes 2.5 um
        let (z, rows, choice) = size(&targets(""), &tables(), &MATCHING, &Sizes::default(), 10.0).unwrap();
        assert_eq!(choice.unwrap().l_um, 0.5);
        let n = rows.iter().find(|r| r.key == "n").unwrap();
        assert!((n.w_looked_up_um - 8e-6 / (K / 0.5 * 0.16)).abs() < 1e-6, "{n:?}");
        assert!((n.vgs_v - 0.9).abs() < 1e-9 && (n.vdsat_v - 0.4).abs() < 1e-9);
        assert_eq!(z.n, (n.finger_w_um, 0.5, 2));
    }

    #[test]
    fn offset_takes_the_shortest_length_that_meets_the_budget() {
        let t = tables();
        let all = |budget: f64| size(&targets(""), &t, &MATCHING, &Sizes::default(), budget);
        assert_eq!(all(1e9).unwrap().2.unwrap().l_um, 0.5);
        let err = format!("{:#}", all(0.0).unwrap_err());
        assert!(err.contains("no length"), "{err}");
        let sigmas: Vec<(f64, f64)> = {
            let mut v = Vec::new();
            for l in OFFSET_LENGTHS_UM {
                let tp = &t.pfet;
                let tn = &t.nfet;
                let role = |k: &str| targets("").role.into_iter().find(|r| r.key == k).unwrap();
                let p = size_role(tp, &role("p"), 8.0, l).unwrap();
                let n = size_role(tn, &role("n"), 8.0, l).unwrap();
                v.push((l, sigma_iz_ua(&MATCHING, &p, &n)));
            }
            v
        };
        assert!(sigmas.windows(2).all(|w| w[1].1 < w[0].1), "sigma falls with L: {sigmas:?}");
        let s2 = sigmas.iter().find(|(l, _)| *l == 2.0).unwrap().1;
        // just over L 2 um's sigma picks 2 um; just under it, 4 um
        assert_eq!(all(s2 * 1.0001).unwrap().2.unwrap().l_um, 2.0);
        assert_eq!(all(s2 * 0.9999).unwrap().2.unwrap().l_um, 4.0);
    }

    #[test]
    fn a_plus_output_adds_its_mirror() {
        let mirror = "\n[[role]]\nkey = \"pm\"\nkind = \"pfet\"\ncurrent = \"iq\"\ngm_id = 5.0\nl_from_offset = true\nfingers = 2\nvds_v = 0.3\nwhy = \"m\"\n\n\
            [[role]]\nkey = \"nm\"\nkind = \"nfet\"\ncurrent = \"iq\"\ngm_id = 5.0\nl_from_offset = true\nfingers = 2\nvds_v = 0.3\nwhy = \"m\"\n";
        let t = tables();
        let copy = size(&targets(""), &t, &MATCHING, &Sizes::default(), 1e9).unwrap().2.unwrap();
        let plus = size(&targets(mirror), &t, &MATCHING, &Sizes::default(), 1e9).unwrap().2.unwrap();
        assert!((plus.sigma_iz_ua / copy.sigma_iz_ua - 2f64.sqrt()).abs() < 1e-9);
        let half = mirror.split("\n\n[[role]]").next().unwrap();
        assert!(size(&targets(half), &t, &MATCHING, &Sizes::default(), 1e9).is_err());
    }

    #[test]
    fn a_vgs_target_and_an_unknown_key() {
        let extra = "\n[[role]]\nkey = \"vcn\"\nkind = \"nfet\"\ncurrent = \"unit\"\nvgs_v = 1.5\nl_um = 4.0\nfingers = 1\nvds_v = 1.5\nwhy = \"level\"\n";
        let (z, rows, _) = size(&targets(extra), &tables(), &MATCHING, &Sizes::default(), 10.0).unwrap();
        let v = rows.iter().find(|r| r.key == "vcn").unwrap();
        // Vov 1 V: ID/W = K/4, so 2 uA takes 0.8 um, gm/ID 2 /V
        assert!((v.w_looked_up_um - 0.8).abs() < 1e-9 && (v.gm_id - 2.0).abs() < 1e-9, "{v:?}");
        assert_eq!(z.vcn, (0.8, 4.0));
        let bad = extra.replace("key = \"vcn\"", "key = \"cx\"");
        assert!(size(&targets(&bad), &tables(), &MATCHING, &Sizes::default(), 10.0).is_err());
    }
}
