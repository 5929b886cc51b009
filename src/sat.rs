use crate::benches::{BIQUAD_INSTANCE, biquad_fixture, enabled_fixture, saturated};
use crate::bias::{Built, MODEL_LIB, first_seen, netlist_devices, pdk_root, placed};
use crate::circuits::biquad;
use crate::circuits::cf::Cell;
use crate::netlist::Subckt;
use crate::ngspice;
use crate::sizing::headroom::Condition;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

/// Least |Vds| - |Vdsat| that a device meant to be saturated may have, mV.
pub const LIMIT_MV: f64 = 50.0;

const SHOWN: usize = 6; // devices named on the last line

const fn at(corner: &'static str, temp_c: f64) -> Condition<'static> {
    Condition { corner, temp_c, vdd: 3.0 }
}

/// The low supply on every process, cold and hot.
pub const POINTS: [Condition<'static>; 10] = [
    at("tt", -40.0),
    at("tt", 125.0),
    at("ss", -40.0),
    at("ss", 125.0),
    at("ff", -40.0),
    at("ff", 125.0),
    at("sf", -40.0),
    at("sf", 125.0),
    at("fs", -40.0),
    at("fs", 125.0),
];

/// How a point is named in reports and as the key of its run's output.
pub fn label(at: &Condition) -> String {
    format!("{} {} C {:.1} V", at.corner, at.temp_c, at.vdd)
}

/// The run folder of a point, under the check's work folder.
pub fn folder(at: &Condition) -> String {
    format!("{}_{}C_{:.1}V", at.corner, at.temp_c, at.vdd)
}

/// The run folder of a point of the whole biquad.
pub fn biquad_folder(at: &Condition) -> String {
    format!("biquad_{}", folder(at))
}

/// One device that must be saturated while its cell is enabled.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    /// the cell's row label: the cell (cf1) or the instance path in the biquad (biquad/Xcf1)
    pub cell: String,
    pub device: String,
    pub role: String,
    pub model: &'static str,
    pub within: String, // ngspice's path of the instance that holds it (xs1, x1.xbias)
    /// the name of the deck's `name = value` line that carries its margin in mV
    pub probe: String,
    /// where the netlist must hold it, for the report
    pub source: String,
    /// whether the netlist has the device
    pub in_netlist: bool,
}

/// The deck line name of a device's margin in the cell instance XS`k`.
pub fn probe(k: usize, device: &str) -> String {
    format!("mg_s{k}_{}", device.to_ascii_lowercase())
}

/// Every device of the cells whose role needs saturation (benches::saturated).
pub fn required(cells: &[Cell]) -> Vec<Device> {
    let mut out = Vec::new();
    for (k, cell) in cells.iter().enumerate() {
        for d in cell.subckt.devices.iter().filter(|d| saturated(&d.role)) {
            out.push(Device {
                cell: cell.subckt.name.clone(),
                device: d.name.clone(),
                role: d.role.clone(),
                model: d.kind.model(),
                within: format!("xs{}", k + 1),
                probe: probe(k + 1, &d.name),
                source: format!("{}.spice", cell.subckt.name),
                in_netlist: true,
            });
        }
    }
    out
}

/// The operating-point deck of one point: every cell enabled as in the bias check, printing
/// `probe = margin` in mV for every required device the netlists have. Paths must be absolute.
pub fn deck(cells: &[Cell], ib_ua: f64, lib: &Path, netlists: &[PathBuf], devices: &[Device], at: Condition) -> String {
    let mut o = String::new();
    writeln!(o, "cf sat: saturation margin of every device that must be saturated, {}", label(&at)).unwrap();
    writeln!(o, "* Written by incufo sat (src/sat.rs) from the cells' device lists.").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}", lib.display(), at.corner, at.temp_c).unwrap();
    for n in netlists {
        writeln!(o, ".include {}", n.display()).unwrap();
    }
    o.push_str(&enabled_fixture(cells, &format!("{}", at.vdd), &format!("{ib_ua}u")));
    writeln!(o, ".control\nset num_threads=1\nop").unwrap();
    o.push_str(&margins(devices));
    writeln!(o, ".endc\n.end").unwrap();
    o
}

/// The control lines that print every probed device's margin in mV.
fn margins(devices: &[Device]) -> String {
    let mut o = String::new();
    for d in devices.iter().filter(|d| d.in_netlist) {
        let path = format!("@m.{}.x{}.m{}", d.within, d.device.to_ascii_lowercase(), d.model);
        writeln!(o, "let {} = (abs({path}[vds]) - abs({path}[vdsat]))*1000\nprint {}", d.probe, d.probe).unwrap();
    }
    o
}

// WHOLE BIQUAD

/// The row label of an instance inside the biquad.
pub fn biquad_label(instance: &str) -> String {
    format!("{}/{instance}", biquad::NAME)
}

/// The deck line name of a device's margin in the biquad's instance `instance`.
pub fn biquad_probe(instance: &str, device: &str) -> String {
    format!("mg_{}_{}", instance.to_ascii_lowercase(), device.to_ascii_lowercase())
}

/// What the biquad's netlist holds for the check.
#[derive(Clone, Debug, PartialEq)]
pub struct Inside {
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// devices of the netlist that the design lacks (instance label, device)
    pub strangers: Vec<(String, String)>,
}

/// The biquad's ports in the netlist `path`, every device that must be saturated in the bias
/// cell's and each follower's instance, and the netlist's devices that the design lacks.
pub fn biquad_required(bias: &Subckt, cells: &[Cell], path: &Path) -> Result<Inside> {
    let mut subckts = vec![bias];
    subckts.extend(cells.iter().map(|c| &c.subckt));
    let names: Vec<&str> = subckts.iter().map(|c| c.name.as_str()).collect();
    let (ports, instances) = placed(path, biquad::NAME, &names)?;
    let mut devices = Vec::new();
    let mut strangers = Vec::new();
    for i in &instances {
        let cell = subckts.iter().find(|c| c.name == i.cell).expect("placed names a known cell");
        if i.nets.len() != cell.ports.len() {
            bail!("{}: {} has {} nets, {} has {} ports", path.display(), i.name, i.nets.len(), cell.name, cell.ports.len());
        }
        let present = netlist_devices(path, &cell.name)?;
        let known: std::collections::BTreeSet<String> = cell.devices.iter().map(|d| d.name.to_ascii_uppercase()).collect();
        strangers.extend(present.difference(&known).map(|d| (biquad_label(&i.name), d.clone())));
        for d in cell.devices.iter().filter(|d| saturated(&d.role)) {
            devices.push(Device {
                cell: biquad_label(&i.name),
                device: d.name.clone(),
                role: d.role.clone(),
                model: d.kind.model(),
                within: format!("{BIQUAD_INSTANCE}.{}", i.name.to_ascii_lowercase()),
                probe: biquad_probe(&i.name, &d.name),
                source: format!("{}.spice, .subckt {}", biquad::NAME, cell.name),
                in_netlist: present.contains(&d.name.to_ascii_uppercase()),
            });
        }
    }
    Ok(Inside { ports, devices, strangers })
}

/// The operating-point deck of the whole biquad at one point, enabled, printing `probe = margin`
/// in mV for every required device the netlist has. Paths must be absolute.
pub fn biquad_deck(lib: &Path, netlist: &Path, ports: &[String], devices: &[Device], at: Condition) -> Result<String> {
    let mut o = String::new();
    writeln!(o, "biquad sat: saturation margin of every device that must be saturated, {}", label(&at)).unwrap();
    writeln!(o, "* Written by incufo sat (src/sat.rs) from the cells' device lists.").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}\n.include {}", lib.display(), at.corner, at.temp_c, netlist.display()).unwrap();
    o.push_str(&biquad_fixture(ports, at.vdd, at.vdd)?);
    writeln!(o, ".control\nset num_threads=1").unwrap();
    // The first Newton iterations from the junction guesses can throw a resistor body's nets far
    // enough to overflow its expression, so the operating point starts with gmin stepping, as in
    // the biquad's ac bench.
    writeln!(o, "optran 0 1 1 100n 10u 0\nop").unwrap();
    o.push_str(&margins(devices));
    writeln!(o, ".endc\n.end").unwrap();
    Ok(o)
}

/// What a point's run gave: its `name = value` lines, or why it gave none.
pub type Output = std::result::Result<BTreeMap<String, Vec<f64>>, String>;

/// One device's margins, one a point (none where its point gave no value).
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub cell: String,
    pub device: String,
    pub role: String,
    pub mv: Vec<Option<f64>>,
    /// why the device fails, if it does
    pub fault: Option<String>,
}

impl Row {
    /// The least margin and its point's index, the first point on a tie.
    pub fn least(&self) -> Option<(usize, f64)> {
        let mut out: Option<(usize, f64)> = None;
        for (i, m) in self.mv.iter().enumerate() {
            if let Some(m) = *m {
                if out.is_none_or(|(_, least)| m < least) {
                    out = Some((i, m));
                }
            }
        }
        out
    }
}

/// The outcome of a check: every required device's row, the points that gave no output and the
/// netlist devices the design lacks.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Verdict {
    pub points: Vec<String>,
    pub rows: Vec<Row>,
    pub broken: Vec<(String, String)>,
    pub strangers: Vec<(String, String)>,
}

/// The least margin of a cell: the row, the point's index and the margin.
pub type Least<'a> = (&'a Row, usize, f64);

impl Verdict {
    pub fn pass(&self) -> bool {
        !self.points.is_empty()
            && !self.rows.is_empty()
            && self.broken.is_empty()
            && self.strangers.is_empty()
            && self.rows.iter().all(|r| r.fault.is_none())
    }

    /// Failing devices, those with no least first, then by their least margin.
    pub fn failures(&self) -> Vec<&Row> {
        let mut out: Vec<&Row> = self.rows.iter().filter(|r| r.fault.is_some()).collect();
        out.sort_by(|a, b| {
            let least = |r: &Row| r.least().map_or(f64::NEG_INFINITY, |l| l.1);
            least(a).total_cmp(&least(b))
        });
        out
    }

    /// The least margin of `cell` over every point, or at point `only`; the first device on a tie.
    pub fn least(&self, cell: &str, only: Option<usize>) -> Option<Least<'_>> {
        let mut out: Option<Least> = None;
        for r in self.rows.iter().filter(|r| r.cell == cell) {
            let found = match only {
                None => r.least(),
                Some(i) => r.mv.get(i).copied().flatten().map(|m| (i, m)),
            };
            if let Some((i, m)) = found {
                if out.is_none_or(|(_, _, least)| m < least) {
                    out = Some((r, i, m));
                }
            }
        }
        out
    }

    fn cells(&self) -> Vec<&str> {
        first_seen(self.rows.iter().map(|r| r.cell.as_str()))
    }

    /// Another check's rows at the same points, after this one's.
    pub fn merge(&mut self, other: Verdict) -> Result<()> {
        if other.points != self.points {
            bail!("sat: the verdicts to merge are at different points ({} and {})", self.points.join(", "), other.points.join(", "));
        }
        self.rows.extend(other.rows);
        self.broken.extend(other.broken);
        self.strangers.extend(other.strangers);
        Ok(())
    }

    /// The width of the cell column: the longest label, at least 5.
    fn width(&self) -> usize {
        self.rows.iter().map(|r| r.cell.len()).chain(self.strangers.iter().map(|s| s.0.len())).fold(5, usize::max)
    }

    /// Every device's margin at every point, mV.
    pub fn table(&self) -> String {
        let mut o = String::new();
        let w = self.width();
        write!(o, "{:<w$} {:<10} {:<42}", "cell", "device", "role").unwrap();
        for p in &self.points {
            write!(o, " {:>8}", short(p)).unwrap();
        }
        writeln!(o).unwrap();
        for r in &self.rows {
            write!(o, "{:<w$} {:<10} {:<42}", r.cell, r.device, r.role).unwrap();
            for m in &r.mv {
                write!(o, " {:>8}", m.map_or("-".into(), |m| format!("{m:.1}"))).unwrap();
            }
            writeln!(o, "{}", if r.fault.is_some() { "  FAIL" } else { "" }).unwrap();
        }
        o
    }

    /// Each cell's least margin at every point and over all of them, the failures and the last line.
    pub fn summary(&self) -> String {
        let mut o = String::new();
        let w = self.width();
        writeln!(o, "least saturation margin, mV, limit {LIMIT_MV:.0} mV").unwrap();
        write!(o, "{:<w$}", "cell").unwrap();
        for p in &self.points {
            write!(o, " {:>8}", short(p)).unwrap();
        }
        writeln!(o).unwrap();
        for cell in self.cells() {
            write!(o, "{cell:<w$}").unwrap();
            for i in 0..self.points.len() {
                let least = self.least(cell, Some(i)).map_or("-".into(), |l| format!("{:.1}", l.2));
                write!(o, " {least:>8}").unwrap();
            }
            writeln!(o).unwrap();
        }
        writeln!(o, "{:<w$} {:>8}  {:<16} {:<10} {}", "cell", "least", "point", "device", "role").unwrap();
        for cell in self.cells() {
            match self.least(cell, None) {
                Some((r, i, m)) => writeln!(o, "{cell:<w$} {m:>8.1}  {:<16} {:<10} {}", self.points[i], r.device, r.role).unwrap(),
                None => writeln!(o, "{cell:<w$} no device measured").unwrap(),
            }
        }

        let failures = self.failures();
        for (point, why) in &self.broken {
            writeln!(o, "no result: {point}: {why}").unwrap();
        }
        for r in &failures {
            writeln!(o, "fails: {} {} ({}): {}", r.cell, r.device, r.role, r.fault.as_deref().unwrap()).unwrap();
        }
        for (cell, device) in &self.strangers {
            writeln!(o, "fails: {cell} {device}: in the netlist, not in the design").unwrap();
        }
        if self.pass() {
            writeln!(o, "sat: PASS every device at least {LIMIT_MV:.0} mV from the edge of saturation at {} points", self.points.len()).unwrap();
        } else {
            let mut names: Vec<String> = self.strangers.iter().map(|(c, d)| format!("{c} {d}")).collect();
            names.extend(failures.iter().map(|r| match r.least() {
                Some((i, m)) => format!("{} {} {m:.1} mV at {}", r.cell, r.device, self.points[i]),
                None => format!("{} {}", r.cell, r.device),
            }));
            let more = names.len().saturating_sub(SHOWN);
            let tail = if more > 0 { format!(" and {more} more") } else { String::new() };
            let mut line = format!("sat: FAIL {} device(s): {}{tail}", names.len(), names[..names.len().min(SHOWN)].join(", "));
            if !self.broken.is_empty() {
                let points: Vec<&str> = self.broken.iter().map(|b| b.0.as_str()).collect();
                line = format!("{line}; {} point(s) without a result: {}", points.len(), points.join(", "));
            }
            if self.points.is_empty() || self.rows.is_empty() {
                line = format!("{line}; nothing to judge");
            }
            writeln!(o, "{line}").unwrap();
        }
        o
    }
}

/// A point's column heading: process and temperature.
fn short(label: &str) -> String {
    label.split(" C ").next().unwrap_or(label).to_string()
}

/// Judges the margins that each point's run printed. `outputs` is keyed by `label`; a point with no
/// output, a run that failed, a device with no value at a point that ran and a margin under the
/// limit all fail.
pub fn judge(devices: &[Device], points: &[Condition], outputs: &BTreeMap<String, Output>) -> Verdict {
    let labels: Vec<String> = points.iter().map(label).collect();
    let mut broken = Vec::new();
    let mut ran: Vec<Option<&BTreeMap<String, Vec<f64>>>> = Vec::new();
    for l in &labels {
        match outputs.get(l) {
            None => {
                broken.push((l.clone(), "no run".to_string()));
                ran.push(None);
            }
            Some(Err(why)) => {
                broken.push((l.clone(), why.clone()));
                ran.push(None);
            }
            Some(Ok(values)) => ran.push(Some(values)),
        }
    }

    let mut rows = Vec::new();
    for d in devices {
        let mut mv = Vec::new();
        let mut faults = Vec::new();
        let mut silent = Vec::new();
        for (l, values) in labels.iter().zip(&ran) {
            let Some(values) = values else {
                mv.push(None);
                continue;
            };
            let value = if d.in_netlist { values.get(&d.probe).and_then(|v| v.last().copied()) } else { None };
            match value {
                Some(m) if m.is_finite() => mv.push(Some(m)),
                Some(m) => {
                    faults.push(format!("margin {m} at {l} is not a number"));
                    mv.push(None);
                }
                None => {
                    silent.push(l.as_str());
                    mv.push(None);
                }
            }
        }
        if !d.in_netlist {
            faults.insert(0, format!("missing from {}", d.source));
        } else if !silent.is_empty() {
            faults.insert(0, format!("no line '{} = value' at {}", d.probe, silent.join(", ")));
        }
        let row = Row { cell: d.cell.clone(), device: d.device.clone(), role: d.role.clone(), mv, fault: None };
        let under: Vec<&str> = row.mv.iter().zip(&labels).filter(|(m, _)| m.is_some_and(|m| m < LIMIT_MV)).map(|(_, l)| l.as_str()).collect();
        if let (Some((i, m)), false) = (row.least(), under.is_empty()) {
            faults.push(format!("{m:.1} mV at {}, under {LIMIT_MV:.0} mV at {} of {} points ({})", labels[i], under.len(), labels.len(), under.join(", ")));
        }
        rows.push(Row { fault: (!faults.is_empty()).then(|| faults.join("; ")), ..row });
    }
    Verdict { points: labels, rows, broken, strangers: Vec::new() }
}

/// Runs the deck that `deck` writes for every point, `jobs` ngspice runs at a time, each in
/// `work`/`folder`(point).
fn run_points(points: &[Condition], work: &Path, jobs: usize, folder: fn(&Condition) -> String, deck: &(dyn Fn(Condition) -> Result<String> + Sync)) -> BTreeMap<String, Output> {
    let next = AtomicUsize::new(0);
    let outputs = Mutex::new(BTreeMap::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(points.len()) {
            scope.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    let Some(&at) = points.get(i) else { break };
                    let output = deck(at).and_then(|text| ngspice::run(&work.join(folder(&at)), &text)).map_err(|e| format!("{e:#}"));
                    outputs.lock().unwrap().insert(label(&at), output);
                }
            });
        }
    });
    outputs.into_inner().unwrap()
}

/// Refuses a work folder that holds anything but the check's own runs and table.
fn refuse_foreign(work: &Path, points: &[Condition]) -> Result<()> {
    let mut folders: Vec<String> = points.iter().map(folder).collect();
    folders.extend(points.iter().map(biquad_folder));
    let mut allowed: Vec<&str> = folders.iter().map(String::as_str).collect();
    allowed.push("table.txt");
    ngspice::refuse_foreign(work, &allowed, "sat run").map_err(|e| anyhow::anyhow!("{e}; name a folder of its own with --work"))
}

fn model_lib() -> Result<PathBuf> {
    let lib = pdk_root()?.join(MODEL_LIB);
    if !lib.is_file() {
        bail!("no model library {} (set PDK_ROOT to the kit's folder)", lib.display());
    }
    Ok(lib)
}

/// Runs the check on the netlists `<cell>.spice` in `netlists`, at `points`, in the folder `work`
/// (one folder a point, made anew).
pub fn check(cells: &[Cell], ib_ua: f64, netlists: &Path, work: &Path, points: &[Condition], jobs: usize) -> Result<Verdict> {
    if jobs == 0 {
        bail!("sat: jobs must be at least 1");
    }
    let mut devices = required(cells);
    let built = Built::read(cells, netlists)?;
    for d in &mut devices {
        d.in_netlist = built.has(&d.cell, &d.device);
    }
    let Built { files, strangers, .. } = built;

    // OPERATING POINTS
    refuse_foreign(work, points)?;
    let table = work.join("table.txt");
    if table.exists() {
        std::fs::remove_file(&table).with_context(|| format!("removing {}", table.display()))?;
    }
    let lib = model_lib()?;
    let outputs = run_points(points, work, jobs, folder, &|at| Ok(deck(cells, ib_ua, &lib, &files, &devices, at)));
    let mut verdict = judge(&devices, points, &outputs);
    verdict.strangers = strangers;
    Ok(verdict)
}

/// Runs the check on the whole biquad, `netlists`/biquad.spice, enabled at `points`, in folders
/// `biquad_<point>` of `work`. A point without a result is named as a biquad point.
pub fn check_biquad(bias: &Subckt, cells: &[Cell], netlists: &Path, work: &Path, points: &[Condition], jobs: usize) -> Result<Verdict> {
    if jobs == 0 {
        bail!("sat: jobs must be at least 1");
    }
    let path = netlists.join(format!("{}.spice", biquad::NAME));
    let path = std::fs::canonicalize(&path).with_context(|| format!("{}: no netlist {}", biquad::NAME, path.display()))?;
    let Inside { ports, devices, strangers } = biquad_required(bias, cells, &path)?;
    // ports other than the generator's fail here, not once a point
    biquad_fixture(&ports, 3.0, 3.0)?;

    // OPERATING POINTS
    refuse_foreign(work, points)?;
    let lib = model_lib()?;
    let outputs = run_points(points, work, jobs, biquad_folder, &|at| biquad_deck(&lib, &path, &ports, &devices, at));
    let mut verdict = judge_biquad(&devices, points, &outputs);
    verdict.strangers = strangers;
    Ok(verdict)
}

/// `judge` for the runs of the whole biquad: a point without a result is named as the biquad's.
pub fn judge_biquad(devices: &[Device], points: &[Condition], outputs: &BTreeMap<String, Output>) -> Verdict {
    let mut verdict = judge(devices, points, outputs);
    for (point, _) in &mut verdict.broken {
        *point = format!("{} {point}", biquad::NAME);
    }
    verdict
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuits::cf::{Sizes, cells};
    use std::collections::BTreeSet;

    #[test]
    fn ten_points_at_the_low_supply() {
        let labels: BTreeSet<String> = POINTS.iter().map(label).collect();
        assert_eq!(labels.len(), 10);
        for corner in ["tt", "ss", "ff", "sf", "fs"] {
            for temp in ["-40", "125"] {
                assert!(labels.contains(&format!("{corner} {temp} C 3.0 V")), "{corner} {temp}");
            }
        }
        let folders: BTreeSet<String> = POINTS.iter().map(folder).collect();
        assert_eq!(folders.len(), 10);
    }

    #[test]
    fn every_conducting_device_is_probed_and_no_switch() {
        let c = cells(&Sizes::default()).unwrap();
        let devices = required(&c);
        let text = deck(&c, 10.0, Path::new("/kit/sky130.lib.spice"), &[PathBuf::from("/n/cf1.spice")], &devices, POINTS[3]);
        for (k, cell) in c.iter().enumerate() {
            for d in &cell.subckt.devices {
                let path = format!("@m.xs{}.x{}.m", k + 1, d.name.to_lowercase());
                assert_eq!(text.contains(&path), saturated(&d.role), "{} {} ({})", cell.subckt.name, d.name, d.role);
            }
        }
        assert_eq!(text.matches("\nprint mg_s").count(), devices.len());
        assert!(text.contains(".lib /kit/sky130.lib.spice ss\n.temp 125\n.include /n/cf1.spice\n"));
        assert!(text.contains("VDD_S1 avdd_s1 0 3\n") && text.contains("IB_S1 0 ibias_s1 10u"));
        assert!(text.contains("let mg_s1_mn_x = (abs(@m.xs1.xmn_x.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs("));
    }

    #[test]
    fn device_missing_from_the_netlist_is_not_probed_and_fails() {
        let c = cells(&Sizes::default()).unwrap();
        let mut devices = required(&c);
        devices[0].in_netlist = false;
        let text = deck(&c, 10.0, Path::new("/kit/lib"), &[], &devices, POINTS[0]);
        assert!(!text.contains(&format!("let {} =", devices[0].probe)));
        let mut values: BTreeMap<String, Vec<f64>> = devices.iter().map(|d| (d.probe.clone(), vec![200.0])).collect();
        values.remove(&devices[0].probe);
        let outputs = BTreeMap::from([(label(&POINTS[0]), Ok(values))]);
        let v = judge(&devices, &POINTS[..1], &outputs);
        assert!(!v.pass());
        assert_eq!(v.failures().len(), 1);
        assert!(v.failures()[0].fault.as_deref().unwrap().starts_with("missing from cf1.spice"));
    }

    #[test]
    fn biquad_deck_probes_each_instance_and_holds_the_biquad_enabled() {
        let z = Sizes::default();
        let c = cells(&z).unwrap();
        let bias = crate::circuits::bias::cell(&crate::circuits::bias::BiasSizes::default()).unwrap();
        let dir = std::env::temp_dir().join(format!("incufo-sat-biquad-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("biquad.spice");
        let plan = crate::circuits::biquad_core::Plan { r_ohm: 35e3, f0_hz: 1.0159e6, q0: 0.7071, rx1_ohm: 4452.0, rx3_ohm: 4452.0 };
        let drawn = crate::circuits::biquad_core::draw(&plan).unwrap();
        std::fs::write(&path, crate::circuits::biquad::netlist(&bias, &c, &drawn).unwrap()).unwrap();
        let Inside { ports, devices, strangers } = biquad_required(&bias, &c, &path).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(strangers.is_empty() && devices.iter().all(|d| d.in_netlist));
        let wanted = |s: &Subckt| s.devices.iter().filter(|d| saturated(&d.role)).count();
        assert_eq!(devices.len(), wanted(&bias) + c.iter().map(|c| wanted(&c.subckt)).sum::<usize>());

        let text = biquad_deck(Path::new("/kit/lib"), Path::new("/n/biquad.spice"), &ports, &devices, POINTS[7]).unwrap();
        assert!(text.contains(".lib /kit/lib sf\n.temp 125\n.include /n/biquad.spice\n"));
        assert!(text.contains("VDD avdd 0 3\nVDVDD dvdd 0 3\nVEN en 0 3\nIIN 0 iin 0\nX1 avdd 0 dvdd 0 en iin ilp ibp ihp biquad\n"));
        assert!(text.contains("VLP ilp 0 1.5\nVBP ibp 0 1.5\nVHP ihp 0 1.5\n"));
        assert!(text.contains("optran 0 1 1 100n 10u 0\nop\n"));
        assert!(text.contains("let mg_xbias_mp_o1_1 = (abs(@m.x1.xbias.xmp_o1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs("));
        assert!(text.contains("let mg_xcf3_mn_z3 = (abs(@m.x1.xcf3.xmn_z3.msky130_fd_pr__nfet_g5v0d10v5[vds])"));
        for skipped in ["xmn_rn", "xmp_su1", "xmn_suk", "xmn_cref_1", "xmp_kpb", "xmp_inv", "xenbuf"] {
            assert!(!text.contains(&format!(".{skipped}.")), "{skipped}");
        }
        assert_eq!(text.matches("\nprint mg_").count(), devices.len());

        let mut swapped = ports.clone();
        swapped.swap(6, 7);
        assert!(biquad_deck(Path::new("/kit/lib"), Path::new("/n/biquad.spice"), &swapped, &devices, POINTS[0]).is_err(), "ports out of order");
    }

    #[test]
    fn nothing_to_judge_fails() {
        assert!(!judge(&[], &POINTS, &BTreeMap::new()).pass());
        assert!(!Verdict::default().pass());
    }

    #[test]
    fn missing_netlist_or_no_jobs_is_an_error() {
        let c = cells(&Sizes::default()).unwrap();
        let nowhere = std::env::temp_dir().join("incufo-sat-no-such-folder");
        let unused = std::env::temp_dir().join("incufo-sat-unused");
        let e = check(&c, 10.0, &nowhere, &unused, &POINTS, 2).unwrap_err();
        assert!(e.to_string().contains("cf1: no netlist"), "{e}");
        assert!(check(&c, 10.0, &nowhere, &unused, &POINTS, 0).is_err());
    }
}
