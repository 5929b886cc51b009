use crate::circuits::cf::{Cell, Sizes};
use crate::ngspice;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The kit's combined model library, under the kit's root folder.
pub const MODEL_LIB: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

const SHOWN: usize = 6; // devices named on the last line

/// Allowed deviation of |id| from the design current, in percent, by the device's role.
pub fn band_pct(role: &str) -> f64 {
    let copy = role.starts_with("push-pull")
        || role.starts_with("+ output")
        || ["PMOS cascode", "PMOS second cascode", "NMOS cascode"].contains(&role);
    // Push-pull copies sit some 9 % under iq at tt: their drains sit at 0.3 to 0.6 V, their driver diodes' at 1 to 1.3 V.
    if copy { 15.0 } else { 10.0 }
}

/// One device with a design current, as the generator describes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Designed {
    pub cell: String,
    pub device: String,
    pub role: String,
    pub design_ua: f64,
    pub band_pct: f64,
    pub model: &'static str,
    pub instance: usize, // the cell's instance XS<instance> in the deck
    /// the name of the deck's `name = value` line that carries its drain current
    pub probe: String,
    /// whether the cell's netlist file has the device
    pub in_netlist: bool,
}

/// One device judged.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub device: String,
    pub role: String,
    pub design_ua: f64,
    pub measured_ua: Option<f64>,
    pub band_pct: f64,
    /// why the device fails, if it does
    pub fault: Option<String>,
}

impl Row {
    /// Signed deviation of the measured current from the design, in percent.
    pub fn deviation_pct(&self) -> Option<f64> {
        self.measured_ua.map(|m| (m - self.design_ua) / self.design_ua * 100.0)
    }
}

/// The outcome of a check: every designed device's row, and the netlist devices the design lacks.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Verdict {
    pub rows: Vec<Row>,
    pub strangers: Vec<(String, String)>,
}

impl Verdict {
    pub fn pass(&self) -> bool {
        self.strangers.is_empty() && self.rows.iter().all(|r| r.fault.is_none())
    }

    pub fn failures(&self) -> Vec<&Row> {
        self.rows.iter().filter(|r| r.fault.is_some()).collect()
    }

    /// Failures, worst first: those with no measurement, then by the size of the deviation.
    pub fn failures_by_size(&self) -> Vec<&Row> {
        let mut out = self.failures();
        out.sort_by(|a, b| {
            let size = |r: &Row| r.deviation_pct().map_or(f64::INFINITY, f64::abs);
            size(b).total_cmp(&size(a))
        });
        out
    }

    /// The measured device of `cell` that uses the most of its band, first one on a tie.
    pub fn worst(&self, cell: &str) -> Option<&Row> {
        let used = |r: &Row| r.deviation_pct().map(|d| d.abs() / r.band_pct);
        let mut worst: Option<&Row> = None;
        for r in self.rows.iter().filter(|r| r.cell == cell) {
            let Some(u) = used(r) else { continue };
            if worst.is_none_or(|w| u > used(w).unwrap()) {
                worst = Some(r);
            }
        }
        worst
    }

    fn cells(&self) -> Vec<&str> {
        first_seen(self.rows.iter().map(|r| r.cell.as_str()))
    }

    /// Every device: role, design, measured, deviation, band.
    pub fn table(&self) -> String {
        let mut o = String::new();
        writeln!(o, "{:<5} {:<10} {:<42} {:>9} {:>9} {:>8} {:>6}", "cell", "device", "role", "design", "measured", "dev %", "band").unwrap();
        for r in &self.rows {
            writeln!(
                o,
                "{:<5} {:<10} {:<42} {:>9.3} {:>9} {:>8} {:>6}{}",
                r.cell,
                r.device,
                r.role,
                r.design_ua,
                r.measured_ua.map_or("-".into(), |m| format!("{m:.3}")),
                r.deviation_pct().map_or("-".into(), |d| format!("{d:+.2}")),
                format!("{:.0}", r.band_pct),
                if r.fault.is_some() { "  FAIL" } else { "" }
            )
            .unwrap();
        }
        o
    }

    /// The worst device of each cell, every device outside its band and the last line.
    pub fn summary(&self) -> String {
        let mut o = String::new();
        writeln!(o, "{:<5} {:<10} {:<42} {:>9} {:>9} {:>8} {:>6}", "cell", "worst", "role", "design", "measured", "dev %", "band").unwrap();
        for cell in self.cells() {
            match self.worst(cell) {
                Some(r) => writeln!(
                    o,
                    "{:<5} {:<10} {:<42} {:>9.3} {:>9.3} {:>+8.2} {:>6.0}",
                    r.cell,
                    r.device,
                    r.role,
                    r.design_ua,
                    r.measured_ua.unwrap(),
                    r.deviation_pct().unwrap(),
                    r.band_pct
                )
                .unwrap(),
                None => writeln!(o, "{cell:<5} no device measured").unwrap(),
            }
        }
        let failures = self.failures_by_size();
        for r in &failures {
            writeln!(o, "outside: {} {} ({}): {}", r.cell, r.device, r.role, r.fault.as_deref().unwrap()).unwrap();
        }
        for (cell, device) in &self.strangers {
            writeln!(o, "outside: {cell} {device}: in the netlist, not in the design").unwrap();
        }
        if self.pass() {
            writeln!(o, "bias: PASS").unwrap();
        } else {
            let mut names: Vec<String> = self.strangers.iter().map(|(c, d)| format!("{c} {d}")).collect();
            names.extend(failures.iter().map(|r| format!("{} {}", r.cell, r.device)));
            let more = names.len().saturating_sub(SHOWN);
            let tail = if more > 0 { format!(" and {more} more") } else { String::new() };
            writeln!(o, "bias: FAIL {} device(s) outside: {}{tail}", names.len(), names[..names.len().min(SHOWN)].join(", ")).unwrap();
        }
        o
    }
}

/// Each name once, in the order of first appearance.
pub fn first_seen<'a>(names: impl IntoIterator<Item = &'a str>) -> Vec<&'a str> {
    let mut out: Vec<&str> = Vec::new();
    for n in names {
        if !out.contains(&n) {
            out.push(n);
        }
    }
    out
}

/// The deck line name of a device's drain current in the cell instance XS`k`.
fn probe(k: usize, device: &str) -> String {
    format!("id_s{k}_{}", device.to_ascii_lowercase())
}

/// Every device of the cells that has a design current; a design current that is not a positive
/// number is an error.
pub fn designed(cells: &[Cell]) -> Result<Vec<Designed>> {
    let mut out = Vec::new();
    for (k, cell) in cells.iter().enumerate() {
        for d in &cell.subckt.devices {
            let Some(ua) = d.id_ua else { continue };
            if !(ua.is_finite() && ua > 0.0) {
                bail!("{} {}: design current {ua} uA; a bias check needs a positive one", cell.subckt.name, d.name);
            }
            out.push(Designed {
                cell: cell.subckt.name.clone(),
                device: d.name.clone(),
                role: d.role.clone(),
                design_ua: ua,
                band_pct: band_pct(&d.role),
                model: d.kind.model(),
                instance: k + 1,
                probe: probe(k + 1, &d.name),
                in_netlist: true,
            });
        }
    }
    Ok(out)
}

/// Judges the drain currents (in A, as ngspice prints them) against the design.
pub fn judge(design: &[Designed], values: &BTreeMap<String, Vec<f64>>) -> Result<Verdict> {
    let mut rows = Vec::new();
    for d in design {
        if !(d.design_ua.is_finite() && d.design_ua > 0.0) {
            bail!("{} {}: design current {} uA; a bias check needs a positive one", d.cell, d.device, d.design_ua);
        }
        let measured = values.get(&d.probe).and_then(|v| v.last()).map(|a| a.abs() * 1e6);
        let fault = match measured {
            _ if !d.in_netlist => Some(format!("missing from {}.spice", d.cell)),
            None => Some(format!("no line '{} = value' in the ngspice output", d.probe)),
            Some(m) if !m.is_finite() => Some(format!("drain current {m} is not a number")),
            Some(m) => {
                let dev = (m - d.design_ua) / d.design_ua * 100.0;
                (dev.abs() > d.band_pct).then(|| {
                    format!("{m:.3} uA against {:.3} uA design, {dev:+.1} % beyond +-{:.0} %", d.design_ua, d.band_pct)
                })
            }
        };
        rows.push(Row {
            cell: d.cell.clone(),
            device: d.device.clone(),
            role: d.role.clone(),
            design_ua: d.design_ua,
            measured_ua: measured.filter(|_| d.in_netlist),
            band_pct: d.band_pct,
            fault,
        });
    }
    Ok(Verdict { rows, strangers: Vec::new() })
}

/// Device names of subcircuit `cell` in a netlist file: instances without their prefix X, any
/// other element by its whole name.
pub fn netlist_devices(path: &Path, cell: &str) -> Result<BTreeSet<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the netlist {}", path.display()))?;
    let mut inside = false;
    let mut closed = false;
    let mut out = BTreeSet::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_ascii_lowercase();
        if first == ".subckt" && words.get(1).is_some_and(|n| n.eq_ignore_ascii_case(cell)) {
            inside = true;
        } else if inside && first == ".ends" {
            inside = false;
            closed = true;
        } else if inside && !first.starts_with(['*', '+', '.']) {
            let name = first.strip_prefix('x').filter(|n| !n.is_empty()).unwrap_or(&first);
            out.insert(name.to_ascii_uppercase());
        }
    }
    if !closed {
        bail!("{}: no complete .subckt {cell}", path.display());
    }
    Ok(out)
}

/// A cell instance inside a block's netlist: its name, its nets and the cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

/// The ports of subcircuit `top` in a netlist file and its instances of the `known` cells, in the
/// order of the file. Every known cell must be instanced exactly once.
pub fn placed(path: &Path, top: &str, known: &[&str]) -> Result<(Vec<String>, Vec<Placed>)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the netlist {}", path.display()))?;
    let mut ports = None;
    let mut out: Vec<Placed> = Vec::new();
    let mut closed = false;
    for (n, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let low = first.to_ascii_lowercase();
        if low == ".subckt" && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(top)) {
            if ports.is_some() {
                bail!("{} line {}: a second .subckt {top}", path.display(), n + 1);
            }
            ports = Some(words[2..].iter().map(|w| w.to_string()).collect::<Vec<_>>());
            continue;
        }
        if ports.is_none() || closed || low.starts_with('*') {
            continue;
        }
        if low == ".ends" {
            closed = true;
            continue;
        }
        if low.starts_with('+') {
            bail!("{} line {}: a continuation line inside {top}: {}", path.display(), n + 1, line.trim());
        }
        let Some(last) = words.last().filter(|_| low.starts_with('x') && words.len() > 1) else { continue };
        let Some(cell) = known.iter().find(|k| k.eq_ignore_ascii_case(last)) else { continue };
        out.push(Placed { name: first.to_string(), cell: cell.to_string(), nets: words[1..words.len() - 1].iter().map(|w| w.to_string()).collect() });
    }
    let Some(ports) = ports.filter(|_| closed) else {
        bail!("{}: no complete .subckt {top}", path.display());
    };
    for k in known {
        let count = out.iter().filter(|p| p.cell.eq_ignore_ascii_case(k)).count();
        if count != 1 {
            bail!("{}: {top} holds {count} instances of {k}, expected one", path.display());
        }
    }
    Ok((ports, out))
}

/// The operating-point deck: every cell enabled, X open, outputs held at 1.5 V, IBIAS pushed in by
/// an ideal source; prints `probe = id` for every designed device the netlists have. Paths must be absolute.
pub fn deck(cells: &[Cell], sizes: &Sizes, model_lib: &Path, netlists: &[PathBuf], design: &[Designed]) -> String {
    let mut o = String::new();
    writeln!(o, "cf bias: quiescent drain current of every biased device, tt 27 C 3.3 V").unwrap();
    writeln!(o, "* Written by incufo bias (src/bias.rs) from the cells' device lists.").unwrap();
    writeln!(o, ".lib {} tt\n.temp 27", model_lib.display()).unwrap();
    for n in netlists {
        writeln!(o, ".include {}", n.display()).unwrap();
    }
    o.push_str(&crate::benches::enabled_fixture(cells, "3.3", &format!("{}u", sizes.ib)));
    writeln!(o, ".control\nset num_threads=1\nop").unwrap();
    for d in design.iter().filter(|d| d.in_netlist) {
        let device = d.device.to_ascii_lowercase();
        writeln!(o, "let {} = @m.xs{}.x{device}.m{}[id]\nprint {}", d.probe, d.instance, d.model, d.probe).unwrap();
    }
    writeln!(o, ".endc\n.end").unwrap();
    o
}

/// The cells' netlist files `<cell>.spice` as built: their absolute paths, the devices each holds,
/// and the devices a netlist holds that its cell's design lacks (cell, device).
pub struct Built {
    pub files: Vec<PathBuf>,
    pub present: BTreeMap<String, BTreeSet<String>>,
    pub strangers: Vec<(String, String)>,
}

impl Built {
    pub fn read(cells: &[Cell], netlists: &Path) -> Result<Built> {
        let mut built = Built { files: Vec::new(), present: BTreeMap::new(), strangers: Vec::new() };
        for cell in cells {
            let name = &cell.subckt.name;
            let path = netlists.join(format!("{name}.spice"));
            let path = std::fs::canonicalize(&path).with_context(|| format!("{name}: no netlist {}", path.display()))?;
            let devices = netlist_devices(&path, name)?;
            let known: BTreeSet<String> = cell.subckt.devices.iter().map(|d| d.name.to_ascii_uppercase()).collect();
            built.strangers.extend(devices.difference(&known).map(|d| (name.clone(), d.clone())));
            built.present.insert(name.clone(), devices);
            built.files.push(path);
        }
        Ok(built)
    }

    /// Whether the netlist of `cell` holds `device`.
    pub fn has(&self, cell: &str, device: &str) -> bool {
        self.present.get(cell).is_some_and(|d| d.contains(&device.to_ascii_uppercase()))
    }
}

/// The kit's root folder, from $PDK_ROOT.
pub fn pdk_root() -> Result<PathBuf> {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).context("PDK_ROOT is not set: it must name the folder that holds sky130A")
}

/// Runs the check on the netlists `<cell>.spice` in `netlists`, in the folder `work` (made anew).
pub fn check(cells: &[Cell], sizes: &Sizes, netlists: &Path, work: &Path) -> Result<Verdict> {
    let mut design = designed(cells)?;
    let built = Built::read(cells, netlists)?;
    for d in &mut design {
        d.in_netlist = built.has(&d.cell, &d.device);
    }
    let Built { files, strangers, .. } = built;

    // OPERATING POINT
    ngspice::refuse_foreign(work, &["table.txt"], "bias run").map_err(|e| anyhow::anyhow!("{e}; name a folder of its own with --work"))?;
    let lib = pdk_root()?.join(MODEL_LIB);
    if !lib.is_file() {
        bail!("no model library {} (set PDK_ROOT to the kit's folder)", lib.display());
    }
    let text = deck(cells, sizes, &lib, &files, &design);
    let values = ngspice::run(work, &text).context("the bias deck did not run")?;
    let mut verdict = judge(&design, &values)?;
    verdict.strangers = strangers;
    Ok(verdict)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuits::cf::cells;

    fn unit(cell: &str, device: &str, design_ua: f64) -> Designed {
        Designed {
            cell: cell.into(),
            device: device.into(),
            role: "bias mirror".into(),
            design_ua,
            band_pct: 10.0,
            model: crate::sky130::NFET5,
            instance: 1,
            probe: probe(1, device),
            in_netlist: true,
        }
    }

    /// ngspice's values of the given devices' drain currents, in uA.
    fn values(ua: &[(&str, f64)]) -> BTreeMap<String, Vec<f64>> {
        ua.iter().map(|(d, v)| (probe(1, d), vec![v * 1e-6])).collect()
    }

    #[test]
    fn band_edges_on_either_side() {
        let design = [unit("cf1", "MN_A", 2.0)];
        for (ua, pass) in [(2.19, true), (2.21, false), (1.81, true), (1.79, false), (-2.19, true), (-2.21, false)] {
            let v = judge(&design, &values(&[("MN_A", ua)])).unwrap();
            assert_eq!(v.pass(), pass, "{ua} uA against 2 uA +-10 %");
        }
    }

    #[test]
    fn worst_device_in_either_order() {
        let (a, b) = (unit("cf1", "MN_A", 2.0), unit("cf1", "MN_B", 2.0));
        let ua = values(&[("MN_A", 2.08), ("MN_B", 1.86)]);
        for design in [vec![a.clone(), b.clone()], vec![b, a]] {
            let v = judge(&design, &ua).unwrap();
            assert!(v.pass());
            let w = v.worst("cf1").unwrap();
            assert_eq!(w.device, "MN_B");
            assert!((w.deviation_pct().unwrap() + 7.0).abs() < 1e-9);
        }
    }

    #[test]
    fn worst_device_is_the_one_nearest_its_band() {
        let mut copy = unit("cf1", "MP_X", 8.0);
        copy.band_pct = 15.0;
        let v = judge(&[copy, unit("cf1", "MN_A", 2.0)], &values(&[("MP_X", 7.2), ("MN_A", 2.16)])).unwrap();
        assert_eq!(v.worst("cf1").unwrap().device, "MN_A", "8 % of 10 uses more band than 10 % of 15");
    }

    #[test]
    fn device_without_a_value_fails() {
        let v = judge(&[unit("cf1", "MN_A", 2.0), unit("cf1", "MN_B", 2.0)], &values(&[("MN_A", 2.0)])).unwrap();
        assert!(!v.pass());
        assert_eq!(v.failures().len(), 1);
        assert_eq!(v.failures()[0].device, "MN_B");
        assert!(v.summary().ends_with("bias: FAIL 1 device(s) outside: cf1 MN_B\n"), "{}", v.summary());
    }

    #[test]
    fn device_missing_from_the_netlist_fails_first() {
        let mut gone = unit("cf1", "MN_B", 2.0);
        gone.in_netlist = false;
        let v = judge(&[unit("cf1", "MN_A", 2.0), gone], &values(&[("MN_A", 2.5)])).unwrap();
        let f = v.failures_by_size();
        assert_eq!((f[0].device.as_str(), f[1].device.as_str()), ("MN_B", "MN_A"));
        assert!(f[0].fault.as_deref().unwrap().contains("missing from cf1.spice"));
    }

    #[test]
    fn garbled_value_fails() {
        assert!(ngspice::parse_values("id_s1_mn_a = 2.0e-06x\n").is_err());
        let mut v = values(&[]);
        v.insert(probe(1, "MN_A"), vec![f64::NAN]);
        assert!(!judge(&[unit("cf1", "MN_A", 2.0)], &v).unwrap().pass());
    }

    #[test]
    fn zero_design_current_is_an_error() {
        let e = judge(&[unit("cf1", "MN_A", 0.0)], &values(&[("MN_A", 0.0)])).unwrap_err();
        assert!(e.to_string().contains("design current 0 uA"), "{e}");
        let mut c = cells(&Sizes::default()).unwrap();
        c[1].subckt.devices.iter_mut().find(|d| d.name == "MN_B2_2").unwrap().id_ua = Some(0.0);
        let e = designed(&c).unwrap_err();
        assert!(e.to_string().contains("cf2") && e.to_string().contains("positive"), "{e}");
    }

    #[test]
    fn missing_netlist_is_an_error() {
        let z = Sizes::default();
        let c = cells(&z).unwrap();
        let nowhere = std::env::temp_dir().join("incufo-bias-no-such-folder");
        let e = check(&c, &z, &nowhere, &std::env::temp_dir().join("incufo-bias-unused")).unwrap_err();
        assert!(e.to_string().contains("cf1: no netlist"), "{e}");
    }

    #[test]
    fn work_folder_with_other_files_is_refused() {
        let dir = std::env::temp_dir().join(format!("incufo-bias-work-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("run.log"), "").unwrap();
        std::fs::write(dir.join("table.txt"), "").unwrap();
        let refuse = |d: &Path| ngspice::refuse_foreign(d, &["table.txt"], "bias run");
        assert!(refuse(&dir).is_ok());
        std::fs::write(dir.join("cf1.spice"), "").unwrap();
        assert!(refuse(&dir).unwrap_err().to_string().contains("cf1.spice"));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn netlist_devices_and_strangers() {
        let dir = std::env::temp_dir().join(format!("incufo-bias-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("t.spice");
        std::fs::write(&path, "* t\n.subckt other A\nXMN_O A A A A n\n.ends\n.subckt t A B\nXMN_A A B 0 0 n\nR1 A B 1k\n.ends t\n").unwrap();
        let found = netlist_devices(&path, "t").unwrap();
        assert_eq!(found.into_iter().collect::<Vec<_>>(), ["MN_A", "R1"]);
        assert!(netlist_devices(&path, "u").is_err(), "no such subcircuit");
        std::fs::write(&path, ".subckt t A B\nXMN_A A B 0 0 n\n").unwrap();
        assert!(netlist_devices(&path, "t").is_err(), "no .ends");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn every_conducting_device_has_a_design_current_and_a_probe() {
        let z = Sizes::default();
        let c = cells(&z).unwrap();
        let design = designed(&c).unwrap();
        let text = deck(&c, &z, Path::new("/kit/sky130.lib.spice"), &[PathBuf::from("/n/cf1.spice")], &design);
        for (k, cell) in c.iter().enumerate() {
            for d in &cell.subckt.devices {
                let path = format!("@m.xs{}.x{}.m", k + 1, d.name.to_lowercase());
                assert_eq!(d.id_ua.is_some(), crate::benches::saturated(&d.role), "{} {}", cell.subckt.name, d.name);
                assert_eq!(text.contains(&path), d.id_ua.is_some(), "{} {}", cell.subckt.name, d.name);
            }
        }
        assert!(text.contains(".lib /kit/sky130.lib.spice tt\n.temp 27\n") && text.contains("set num_threads=1\nop\n"));
        assert!(text.contains("IB_S1 0 ibias_s1 10u"));
    }

    #[test]
    fn copies_get_their_own_band() {
        for cell in cells(&Sizes::default()).unwrap() {
            for d in cell.subckt.devices.iter().filter(|d| d.id_ua.is_some()) {
                let tag = d.name.rsplit('_').next().unwrap();
                let replica = tag == "X" || (tag.starts_with('Z') && tag[1..].parse::<u32>().is_ok());
                assert_eq!(band_pct(&d.role) == 15.0, replica, "{} {} ({})", cell.subckt.name, d.name, d.role);
            }
        }
    }
}
