use crate::bias::{Designed, designed};
use crate::circuits::cf::Cell;
use crate::ngspice;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// One operating condition of the kit's combined library.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Condition<'a> {
    pub corner: &'a str,
    pub temp_c: f64,
    pub vdd: f64,
}

/// Where the stacks have the least room: slow devices, cold, low supply.
pub const WORST: Condition<'static> = Condition { corner: "ss", temp_c: -40.0, vdd: 3.0 };
/// Where the targets are read.
pub const TYPICAL: Condition<'static> = Condition { corner: "tt", temp_c: 27.0, vdd: 3.3 };

/// What the operating point gives for one biased device.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub id_a: f64,
    pub gm_id: f64,
    /// |Vds| - |Vdsat|, V
    pub margin_v: f64,
}

/// The operating-point deck: every cell enabled as in the bias check, printing drain current,
/// gm and the saturation margin of every biased device.
pub fn deck(cells: &[Cell], ib_ua: f64, lib: &Path, netlists: &[PathBuf], design: &[Designed], at: Condition) -> String {
    let mut o = String::new();
    writeln!(o, "cf headroom: operating point of every biased device at {} {} C {} V", at.corner, at.temp_c, at.vdd).unwrap();
    writeln!(o, "* Written by incufo size (src/sizing/headroom.rs) from the cells' device lists.").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}", lib.display(), at.corner, at.temp_c).unwrap();
    for n in netlists {
        writeln!(o, ".include {}", n.display()).unwrap();
    }
    o.push_str(&crate::benches::enabled_fixture(cells, &format!("{}", at.vdd), &format!("{ib_ua}u")));
    writeln!(o, ".control\nset num_threads=1\nop").unwrap();
    for d in design {
        let path = format!("@m.xs{}.x{}.m{}", d.instance, d.device.to_ascii_lowercase(), d.model);
        let p = d.probe.trim_start_matches("id_");
        writeln!(o, "let id_{p} = abs({path}[id])\nprint id_{p}").unwrap();
        writeln!(o, "let gm_{p} = {path}[gm]\nprint gm_{p}").unwrap();
        writeln!(o, "let mg_{p} = abs({path}[vds]) - abs({path}[vdsat])\nprint mg_{p}").unwrap();
    }
    writeln!(o, ".endc\n.end").unwrap();
    o
}

/// Reads every device's three figures; a missing or unparsed one fails.
pub fn read(design: &[Designed], values: &BTreeMap<String, Vec<f64>>) -> Result<BTreeMap<String, Point>> {
    let mut out = BTreeMap::new();
    for d in design {
        let p = d.probe.trim_start_matches("id_");
        let [id, gm, margin]: [f64; 3] = ngspice::require(values, &[&format!("id_{p}"), &format!("gm_{p}"), &format!("mg_{p}")])?
            .try_into()
            .unwrap();
        if !(id > 0.0) {
            bail!("{} {}: no drain current", d.cell, d.device);
        }
        out.insert(d.probe.clone(), Point { id_a: id, gm_id: gm / id, margin_v: margin });
    }
    Ok(out)
}

/// Runs the deck at `at` on the netlists `<cell>.spice` in `netlists`, in `work` (made anew).
pub fn run(cells: &[Cell], ib_ua: f64, netlists: &Path, work: &Path, at: Condition) -> Result<(Vec<Designed>, BTreeMap<String, Point>)> {
    let design = designed(cells)?;
    let files = cells
        .iter()
        .map(|c| {
            let p = netlists.join(format!("{}.spice", c.subckt.name));
            std::fs::canonicalize(&p).with_context(|| format!("no netlist {}", p.display()))
        })
        .collect::<Result<Vec<_>>>()?;
    let lib = crate::bias::pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !lib.is_file() {
        bail!("no model library {}", lib.display());
    }
    let values = ngspice::run(work, &deck(cells, ib_ua, &lib, &files, &design, at))
        .with_context(|| format!("the operating point at {} {} C {} V did not run", at.corner, at.temp_c, at.vdd))?;
    let points = read(&design, &values)?;
    Ok((design, points))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn one() -> Vec<Designed> {
        vec![Designed {
            cell: "cf1".into(),
            device: "MP_X".into(),
            role: "push-pull PMOS".into(),
            design_ua: 8.0,
            band_pct: 10.0,
            model: "sky130_fd_pr__pfet_g5v0d10v5",
            instance: 1,
            probe: "id_s1_mp_x".into(),
            in_netlist: true,
        }]
    }

    #[test]
    fn reads_each_figure() {
        let v = ngspice::parse_values("id_s1_mp_x = 8e-6\ngm_s1_mp_x = 4.8e-5\nmg_s1_mp_x = 0.05\n").unwrap();
        let p = read(&one(), &v).unwrap();
        assert!((p["id_s1_mp_x"].gm_id - 6.0).abs() < 1e-9);
        assert_eq!(p["id_s1_mp_x"].margin_v, 0.05);
    }

    #[test]
    fn missing_or_dead_device_fails() {
        let v = ngspice::parse_values("id_s1_mp_x = 8e-6\ngm_s1_mp_x = 4.8e-5\n").unwrap();
        assert!(read(&one(), &v).is_err());
        let v = ngspice::parse_values("id_s1_mp_x = 0\ngm_s1_mp_x = 0\nmg_s1_mp_x = 0.05\n").unwrap();
        assert!(read(&one(), &v).is_err());
    }

    #[test]
    fn deck_names_the_condition() {
        let text = deck(&[], 10.0, Path::new("/kit/sky130.lib.spice"), &[], &one(), WORST);
        assert!(text.contains(".lib /kit/sky130.lib.spice ss\n.temp -40\n"));
        assert!(text.contains("let mg_s1_mp_x = abs(@m.xs1.xmp_x.msky130_fd_pr__pfet_g5v0d10v5[vds])"));
    }
}
