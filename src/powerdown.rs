use crate::benches::{BIQUAD_INSTANCE, biquad_fixture, biquad_node};
use crate::bias::{Placed, placed};
use crate::circuits::cf::{Cell, Clamps};
use crate::circuits::{biquad, bias as bias_cell};
use crate::netlist::{Mos, MosKind, Subckt};
use crate::{bias, ngspice, sky130};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Farthest a clamped net may sit from its rail with EN low, mV.
pub const LIMIT_MV: f64 = 50.0;

/// The follower's signal inputs: with EN low nothing drives them, and the pairs on them are cut
/// through their tails.
const INPUTS: [&str; 2] = ["VREF", "X"];

const SHOWN: usize = 6; // failures named on the last line

/// One operating condition of the check.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub corner: &'static str,
    pub temp_c: f64,
    pub vdd: f64,
}

pub const POINTS: [Point; 3] = [
    Point { corner: "tt", temp_c: 27.0, vdd: 3.3 },
    Point { corner: "ss", temp_c: -40.0, vdd: 3.0 },
    Point { corner: "ff", temp_c: 125.0, vdd: 3.6 },
];

impl Point {
    pub fn label(&self) -> String {
        format!("{} {} C {:.1} V", self.corner, self.temp_c, self.vdd)
    }

    fn folder(&self) -> String {
        format!("{}_{}_{}", self.corner, self.temp_c, self.vdd)
    }

    fn biquad_folder(&self) -> String {
        format!("biquad_{}", self.folder())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rail {
    Avdd,
    Avss,
}

impl Rail {
    pub fn name(self) -> &'static str {
        match self {
            Rail::Avdd => "AVDD",
            Rail::Avss => "AVSS",
        }
    }
}

/// One clamped net at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub cell: String,
    pub net: String,
    pub rail: Rail,
    pub volts: Option<f64>,
    /// |V(net) - V(rail)|, mV
    pub distance_mv: Option<f64>,
}

impl Reading {
    pub fn pass(&self) -> bool {
        self.distance_mv.is_some_and(|d| d <= LIMIT_MV)
    }
}

/// Every clamped net of every cell at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct PointVerdict {
    pub point: Point,
    pub readings: Vec<Reading>,
}

impl PointVerdict {
    /// The measured net of `cell` (of every cell if none) farthest from its rail, first one on a tie.
    pub fn worst(&self, cell: Option<&str>) -> Option<&Reading> {
        let mut worst: Option<&Reading> = None;
        for r in self.readings.iter().filter(|r| cell.is_none_or(|c| r.cell == c)) {
            let Some(d) = r.distance_mv else { continue };
            if worst.is_none_or(|w| d > w.distance_mv.unwrap()) {
                worst = Some(r);
            }
        }
        worst
    }
}

/// A biased device that the structural rule does not accept, or a device that the netlist and
/// the generator do not agree on.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub cell: String,
    pub device: String,
    pub reason: String,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Verdict {
    pub points: Vec<PointVerdict>,
    pub structure: Vec<Finding>,
}

impl Verdict {
    pub fn failed_nets(&self) -> Vec<(&Point, &Reading)> {
        self.points.iter().flat_map(|p| p.readings.iter().filter(|r| !r.pass()).map(move |r| (&p.point, r))).collect()
    }

    pub fn pass(&self) -> bool {
        !self.points.is_empty() && self.structure.is_empty() && self.failed_nets().is_empty()
    }

    /// Another check's readings at the same points and its findings, after this one's.
    pub fn merge(&mut self, other: Verdict) -> Result<()> {
        let labels = |v: &Verdict| v.points.iter().map(|p| p.point.label()).collect::<Vec<_>>();
        if labels(self) != labels(&other) {
            bail!("powerdown: the verdicts to merge are at different points ({} and {})", labels(self).join(", "), labels(&other).join(", "));
        }
        for (mine, theirs) in self.points.iter_mut().zip(other.points) {
            mine.readings.extend(theirs.readings);
        }
        self.structure.extend(other.structure);
        Ok(())
    }

    /// Each cell's worst net at each point, every failure and the last line.
    pub fn summary(&self) -> String {
        let mut o = String::new();
        let w = self.points.iter().flat_map(|p| p.readings.iter().map(|r| r.cell.len())).fold(5, usize::max);
        writeln!(o, "{:<16} {:<w$} {:<10} {:<5} {:>8} {:>10}", "point", "cell", "worst net", "rail", "V", "uV off").unwrap();
        for p in &self.points {
            let mut cells: Vec<&str> = Vec::new();
            for r in &p.readings {
                if !cells.contains(&r.cell.as_str()) {
                    cells.push(&r.cell);
                }
            }
            for cell in cells {
                match p.worst(Some(cell)) {
                    Some(r) => writeln!(
                        o,
                        "{:<16} {:<w$} {:<10} {:<5} {:>8.4} {:>10.2}",
                        p.point.label(),
                        r.cell,
                        r.net,
                        r.rail.name(),
                        r.volts.unwrap(),
                        r.distance_mv.unwrap() * 1000.0
                    )
                    .unwrap(),
                    None => writeln!(o, "{:<16} {cell:<w$} no net measured", p.point.label()).unwrap(),
                }
            }
        }
        let nets = self.failed_nets();
        for (point, r) in &nets {
            let what = match (r.volts, r.distance_mv) {
                (Some(v), Some(d)) => format!("{v:.4} V, {d:.1} mV from {} (limit {LIMIT_MV} mV)", r.rail.name()),
                _ => format!("no line '{} = value' in the ngspice output", r.net),
            };
            writeln!(o, "fail: {} {} {}: {what}", point.label(), r.cell, r.net).unwrap();
        }
        for f in &self.structure {
            writeln!(o, "fail: {} {}: {}", f.cell, f.device, f.reason).unwrap();
        }
        if self.pass() {
            let n: usize = self.points.iter().map(|p| p.readings.len()).sum();
            writeln!(o, "powerdown: PASS {n} clamped net readings at {} points, every biased device cut", self.points.len()).unwrap();
        } else {
            let mut names: Vec<String> = nets.iter().map(|(p, r)| format!("{} {} at {}", r.cell, r.net, p.label())).collect();
            names.extend(self.structure.iter().map(|f| format!("{} {}", f.cell, f.device)));
            if self.points.is_empty() {
                names.push("no point run".into());
            }
            let more = names.len().saturating_sub(SHOWN);
            let tail = if more > 0 { format!(" and {more} more") } else { String::new() };
            writeln!(o, "powerdown: FAIL {}{tail}", names[..names.len().min(SHOWN)].join(", ")).unwrap();
        }
        o
    }
}

// STRUCTURAL RULE

/// Whether a device is off with EN low: a PMOS gated by AVDD or a net clamped to it, an NMOS
/// gated by AVSS or a net clamped to it.
pub fn off(d: &Mos, clamps: &Clamps) -> bool {
    let (rail, nets) = if d.kind.is_p() { ("AVDD", &clamps.to_avdd) } else { ("AVSS", &clamps.to_avss) };
    d.g.eq_ignore_ascii_case(rail) || nets.iter().any(|n| n.eq_ignore_ascii_case(&d.g))
}

/// The rails that `start` reaches through the channels of conducting devices other than
/// `devices[skip]`. Chains stop at a rail. Nets in lower case.
fn rails_from(devices: &[Mos], skip: usize, start: &str, conducts: &[bool]) -> (bool, bool) {
    let (mut avdd, mut avss) = (false, false);
    let mut seen = BTreeSet::from([start.to_string()]);
    let mut queue = vec![start.to_string()];
    while let Some(net) = queue.pop() {
        match net.as_str() {
            "avdd" => avdd = true,
            "avss" => avss = true,
            _ => {
                for (j, d) in devices.iter().enumerate() {
                    if j == skip || !conducts[j] {
                        continue;
                    }
                    for (a, b) in [(&d.d, &d.s), (&d.s, &d.d)] {
                        if *a == net && seen.insert(b.clone()) {
                            queue.push(b.clone());
                        }
                    }
                }
            }
        }
    }
    (avdd, avss)
}

/// The biased devices (those with a design current) that power-down does not cut, each with why.
/// A biased device that is not off must have its gate on VREF or X or on the gate and drain of a
/// biased diode-connected device of its own kind (itself included), and no chain of conducting
/// channels may join one end of its channel to AVDD and the other to AVSS. Every device conducts
/// except those that are off.
pub fn rule(devices: &[Mos], clamps: &Clamps) -> Vec<(String, String)> {
    // SPICE nets ignore case
    let low = |n: &String| n.to_ascii_lowercase();
    let clamps = &Clamps { to_avdd: clamps.to_avdd.iter().map(low).collect(), to_avss: clamps.to_avss.iter().map(low).collect() };
    let devices: &[Mos] = &devices.iter().map(|d| Mos { d: low(&d.d), g: low(&d.g), s: low(&d.s), b: low(&d.b), ..d.clone() }).collect::<Vec<_>>();
    let conducts: Vec<bool> = devices.iter().map(|d| !off(d, clamps)).collect();
    let diode_node = |net: &str, kind: MosKind| devices.iter().any(|d| d.id_ua.is_some() && d.kind == kind && d.g == net && d.d == net);
    let mut out = Vec::new();
    for (i, d) in devices.iter().enumerate() {
        if d.id_ua.is_none() || !conducts[i] {
            continue;
        }
        if !INPUTS.iter().any(|n| n.eq_ignore_ascii_case(&d.g)) && !diode_node(&d.g, d.kind) {
            let (rail, kind) = if d.kind.is_p() { ("AVDD", "PMOS") } else { ("AVSS", "NMOS") };
            out.push((
                d.name.clone(),
                format!("gate on {}, which is not clamped to {rail}, not a signal input (VREF, X) and not the node of a biased diode-connected {kind}", d.g),
            ));
        }
        let (d_avdd, d_avss) = rails_from(devices, i, &d.d, &conducts);
        let (s_avdd, s_avss) = rails_from(devices, i, &d.s, &conducts);
        if (d_avdd && s_avss) || (d_avss && s_avdd) {
            out.push((d.name.clone(), "in a chain of conducting channels from AVDD to AVSS that no clamped gate turns off".into()));
        }
    }
    out
}

/// The devices of subcircuit `cell` as `path` wires them, each with the generator's design current
/// and role; and the devices on which the two disagree, under the label `label`.
pub fn wired(cell: &Subckt, path: &Path, label: &str) -> Result<(Vec<Mos>, Vec<Finding>)> {
    let name = &cell.name;
    let file = path.file_name().map_or_else(|| path.display().to_string(), |f| f.to_string_lossy().into_owned());
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the netlist {}", path.display()))?;
    let design: BTreeMap<String, &Mos> = cell.devices.iter().map(|d| (d.name.to_ascii_uppercase(), d)).collect();
    let mut devices = Vec::new();
    let mut findings = Vec::new();
    let mut seen = BTreeSet::new();
    let (mut inside, mut closed) = (false, false);
    for (n, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let low = first.to_ascii_lowercase();
        if low == ".subckt" && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name)) {
            inside = true;
            continue;
        }
        if !inside || low.starts_with('*') {
            continue;
        }
        if low == ".ends" {
            inside = false;
            closed = true;
            continue;
        }
        let kind = match words.get(5) {
            Some(m) if m.eq_ignore_ascii_case(sky130::NFET5) => MosKind::Nfet5,
            Some(m) if m.eq_ignore_ascii_case(sky130::PFET5) => MosKind::Pfet5,
            _ => bail!("{} line {}: not an instance of a 5 V MOS device: {}", path.display(), n + 1, line.trim()),
        };
        let Some(device) = low.strip_prefix('x').filter(|d| !d.is_empty()).map(|d| d.to_ascii_uppercase()) else {
            bail!("{} line {}: not a subcircuit instance: {}", path.display(), n + 1, line.trim());
        };
        if !seen.insert(device.clone()) {
            bail!("{} line {}: {device} twice", path.display(), n + 1);
        }
        let Some(d) = design.get(&device) else {
            findings.push(Finding { cell: label.into(), device, reason: format!("in {file}, not in the design") });
            continue;
        };
        let mut d = (*d).clone();
        (d.kind, d.d, d.g, d.s, d.b) = (kind, words[1].into(), words[2].into(), words[3].into(), words[4].into());
        devices.push(d);
    }
    if !closed {
        bail!("{}: no complete .subckt {name}", path.display());
    }
    for device in design.keys().filter(|d| !seen.contains(*d)) {
        findings.push(Finding { cell: label.into(), device: design[device].name.clone(), reason: format!("in the design, missing from {file}") });
    }
    Ok((devices, findings))
}

/// The structural part on the netlists `<cell>.spice` in `netlists`.
pub fn structure(cells: &[Cell], netlists: &Path) -> Result<Vec<Finding>> {
    let mut out = Vec::new();
    for cell in cells {
        let name = &cell.subckt.name;
        let (devices, mut findings) = wired(&cell.subckt, &netlists.join(format!("{name}.spice")), name)?;
        out.append(&mut findings);
        let clamps = cell.clamps();
        out.extend(rule(&devices, &clamps).into_iter().map(|(device, reason)| Finding { cell: name.clone(), device, reason }));
    }
    Ok(out)
}

/// The structural part on the bias cell and the followers as the biquad's netlist `path` holds
/// them, each under its instance's label.
pub fn biquad_structure(bias: &Subckt, cells: &[Cell], path: &Path) -> Result<Vec<Finding>> {
    let (_, instances) = biquad_instances(bias, cells, path)?;
    let mut out = Vec::new();
    for i in &instances {
        let (cell, clamps) = clamped_cell(bias, cells, &i.cell);
        let label = biquad_label(&i.name);
        let (devices, mut findings) = wired(cell, path, &label)?;
        out.append(&mut findings);
        out.extend(rule(&devices, &clamps).into_iter().map(|(device, reason)| Finding { cell: label.clone(), device, reason }));
    }
    Ok(out)
}

/// The generator's subcircuit named `name` and its clamp list.
fn clamped_cell<'a>(bias: &'a Subckt, cells: &'a [Cell], name: &str) -> (&'a Subckt, Clamps) {
    if name == bias.name {
        return (bias, bias_cell::clamps());
    }
    let cell = cells.iter().find(|c| c.subckt.name == name).expect("placed names a known cell");
    (&cell.subckt, cell.clamps())
}

/// The biquad's ports and its instances of the bias cell and the followers in the netlist `path`,
/// each with one net a port.
fn biquad_instances(bias: &Subckt, cells: &[Cell], path: &Path) -> Result<(Vec<String>, Vec<Placed>)> {
    let mut names = vec![bias.name.as_str()];
    names.extend(cells.iter().map(|c| c.subckt.name.as_str()));
    let (ports, instances) = placed(path, biquad::NAME, &names)?;
    for i in &instances {
        let (cell, _) = clamped_cell(bias, cells, &i.cell);
        if i.nets.len() != cell.ports.len() {
            bail!("{}: {} has {} nets, {} has {} ports", path.display(), i.name, i.nets.len(), cell.name, cell.ports.len());
        }
    }
    Ok((ports, instances))
}

/// The row label of an instance inside the biquad.
pub fn biquad_label(instance: &str) -> String {
    format!("{}/{instance}", biquad::NAME)
}

// CLAMPED NETS

/// The deck line name of a clamped net's voltage in the cell instance XS`k`.
pub fn probe(k: usize, net: &str) -> String {
    format!("pd_s{k}_{}", net.to_ascii_lowercase())
}

/// One clamped net as a deck reads it: the deck's node and the name of the line that prints it.
#[derive(Clone, Debug, PartialEq)]
pub struct Clamped {
    pub cell: String,
    pub net: String,
    pub rail: Rail,
    pub node: String,
    pub probe: String,
}

/// A cell's clamped nets, each with its rail.
fn rails(clamps: &Clamps) -> Vec<(&String, Rail)> {
    clamps.to_avdd.iter().map(|n| (n, Rail::Avdd)).chain(clamps.to_avss.iter().map(|n| (n, Rail::Avss))).collect()
}

/// The fixture's node on port `port` of the cell instance XS`k`.
fn fixture_node(k: usize, port: &str) -> String {
    match port {
        "AVSS" => "0".to_string(),
        "EN" => "en".into(),
        "VREF" => "vref".into(),
        p => format!("{}_s{k}", p.to_ascii_lowercase()),
    }
}

/// Every clamped net of the cells in the fixture.
pub fn fixture_nets(cells: &[Cell]) -> Vec<Clamped> {
    let mut out = Vec::new();
    for (k, cell) in cells.iter().enumerate() {
        let k = k + 1;
        for (net, rail) in rails(&cell.clamps()) {
            let node = match cell.subckt.ports.contains(net) {
                true => fixture_node(k, net),
                false => format!("xs{k}.{}", net.to_ascii_lowercase()),
            };
            out.push(Clamped { cell: cell.subckt.name.clone(), net: net.clone(), rail, node, probe: probe(k, net) });
        }
    }
    out
}

/// Every cell as instance XS1, XS2, ... with EN low, on its own AVDD, X open, every output held at
/// 1.5 V.
fn fixture(cells: &[Cell], vdd: f64) -> String {
    let mut o = String::new();
    writeln!(o, "VREF vref 0 1.5\nVEN en 0 0").unwrap();
    // IBIAS has no source: the bias cell that feeds it in the biquad is powered down by the same EN.
    for (k, cell) in cells.iter().enumerate() {
        let k = k + 1;
        let line: Vec<String> = cell.subckt.ports.iter().map(|p| fixture_node(k, p)).collect();
        writeln!(o, "VDD_S{k} avdd_s{k} 0 {vdd}").unwrap();
        writeln!(o, "XS{k} {} {}", line.join(" "), cell.subckt.name).unwrap();
        for i in 1..=cell.outputs.len() {
            writeln!(o, "VZ{i}_S{k} z{i}_s{k} 0 1.5").unwrap();
        }
    }
    o
}

/// The control lines that print every clamped net's voltage; two nets that print alike are an error.
fn prints(nets: &[Clamped]) -> Result<String> {
    let mut o = String::new();
    let mut probes = BTreeSet::new();
    for n in nets {
        if !probes.insert(n.probe.as_str()) {
            bail!("{}: two clamped nets print as {}", n.cell, n.probe);
        }
        writeln!(o, "let {} = v({})\nprint {}", n.probe, n.node, n.probe).unwrap();
    }
    Ok(o)
}

/// The operating-point deck at one point, printing every clamped net's voltage. Paths must be absolute.
pub fn deck(cells: &[Cell], point: &Point, model_lib: &Path, netlists: &[PathBuf]) -> Result<String> {
    let mut o = String::new();
    writeln!(o, "cf powerdown: every clamped net with EN low, {}", point.label()).unwrap();
    writeln!(o, "* Written by incufo powerdown (src/powerdown.rs) from the generator's clamp lists.").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}", model_lib.display(), point.corner, point.temp_c).unwrap();
    for n in netlists {
        writeln!(o, ".include {}", n.display()).unwrap();
    }
    o.push_str(&fixture(cells, point.vdd));
    writeln!(o, ".control\nset num_threads=1\nop").unwrap();
    o.push_str(&prints(&fixture_nets(cells))?);
    writeln!(o, ".endc\n.end").unwrap();
    Ok(o)
}

// WHOLE BIQUAD

/// The deck line name of a clamped net's voltage in the biquad's instance `instance`.
pub fn biquad_probe(instance: &str, net: &str) -> String {
    format!("pd_{}_{}", instance.to_ascii_lowercase(), net.to_ascii_lowercase())
}

/// Every clamped net of the bias cell's and each follower's instance in the biquad, in the order
/// of `instances`. A net on a port is read where the instance joins it.
pub fn biquad_nets(bias: &Subckt, cells: &[Cell], instances: &[Placed]) -> Vec<Clamped> {
    let top = BIQUAD_INSTANCE;
    let mut out = Vec::new();
    for i in instances {
        let (cell, clamps) = clamped_cell(bias, cells, &i.cell);
        for (net, rail) in rails(&clamps) {
            let node = match cell.ports.iter().position(|p| p.eq_ignore_ascii_case(net)) {
                Some(k) if biquad::PORTS.contains(&i.nets[k].as_str()) => biquad_node(&i.nets[k]),
                Some(k) => format!("{top}.{}", i.nets[k].to_ascii_lowercase()),
                None => format!("{top}.{}.{}", i.name.to_ascii_lowercase(), net.to_ascii_lowercase()),
            };
            out.push(Clamped { cell: biquad_label(&i.name), net: net.clone(), rail, node, probe: biquad_probe(&i.name, net) });
        }
    }
    out
}

/// The operating-point deck of the whole biquad with EN low at one point, printing every clamped
/// net's voltage. Paths must be absolute.
pub fn biquad_deck(point: &Point, model_lib: &Path, netlist: &Path, ports: &[String], nets: &[Clamped]) -> Result<String> {
    let mut o = String::new();
    writeln!(o, "biquad powerdown: every clamped net with EN low, {}", point.label()).unwrap();
    writeln!(o, "* Written by incufo powerdown (src/powerdown.rs) from the generator's clamp lists.").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}\n.include {}", model_lib.display(), point.corner, point.temp_c, netlist.display()).unwrap();
    o.push_str(&biquad_fixture(ports, point.vdd, 0.0)?);
    // gmin stepping first, as in the biquad's ac bench: the first Newton iterations can overflow
    // a resistor body's expression
    writeln!(o, ".control\nset num_threads=1\noptran 0 1 1 100n 10u 0\nop").unwrap();
    o.push_str(&prints(nets)?);
    writeln!(o, ".endc\n.end").unwrap();
    Ok(o)
}

/// Judges the voltages (V, as ngspice prints them) of one point.
pub fn judge_nets(nets: &[Clamped], point: &Point, values: &BTreeMap<String, Vec<f64>>) -> PointVerdict {
    let mut readings = Vec::new();
    for n in nets {
        let volts = values.get(&n.probe).and_then(|v| v.last().copied()).filter(|v| v.is_finite());
        let level = if n.rail == Rail::Avdd { point.vdd } else { 0.0 };
        readings.push(Reading { cell: n.cell.clone(), net: n.net.clone(), rail: n.rail, volts, distance_mv: volts.map(|v| (v - level).abs() * 1000.0) });
    }
    PointVerdict { point: *point, readings }
}

/// Judges the fixture's voltages of one point.
pub fn judge(cells: &[Cell], point: &Point, values: &BTreeMap<String, Vec<f64>>) -> PointVerdict {
    judge_nets(&fixture_nets(cells), point, values)
}

/// What a point's run printed.
type Values = BTreeMap<String, Vec<f64>>;

/// Runs each point's deck, `jobs` at a time, in `work`/`folder`(point); the values in the order of POINTS.
fn run_points(decks: Vec<(&'static Point, String)>, work: &Path, folder: fn(&Point) -> String, jobs: usize) -> Result<Vec<(&'static Point, Values)>> {
    let queue = Mutex::new(decks.into_iter());
    let results = Mutex::new(Vec::new());
    std::thread::scope(|s| {
        for _ in 0..jobs.clamp(1, POINTS.len()) {
            s.spawn(|| {
                loop {
                    let Some((point, text)) = queue.lock().unwrap().next() else { break };
                    let dir = work.join(folder(point));
                    let values = ngspice::run(&dir, &text).with_context(|| format!("the power-down deck at {} did not run ({})", point.label(), folder(point)));
                    results.lock().unwrap().push((point, values));
                }
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(p, _)| POINTS.iter().position(|q| q == *p));
    results.into_iter().map(|(p, v)| Ok((p, v?))).collect()
}

/// Refuses a work folder that holds anything but the check's own runs and summary.
fn refuse_foreign(work: &Path) -> Result<()> {
    let mut folders: Vec<String> = POINTS.iter().map(Point::folder).collect();
    folders.extend(POINTS.iter().map(Point::biquad_folder));
    let mut allowed: Vec<&str> = folders.iter().map(String::as_str).collect();
    allowed.push("summary.txt");
    ngspice::refuse_foreign(work, &allowed, "power-down run").map_err(|e| anyhow::anyhow!("{e}; name a folder of its own with --work"))
}

fn model_lib() -> Result<PathBuf> {
    let lib = bias::pdk_root()?.join(bias::MODEL_LIB);
    if !lib.is_file() {
        bail!("no model library {} (set PDK_ROOT to the kit's folder)", lib.display());
    }
    Ok(lib)
}

/// Runs the check on the netlists `<cell>.spice` in `netlists`: the structural rule, then one
/// ngspice run a point, each in a folder of its own under `work`, `jobs` at a time.
pub fn check(cells: &[Cell], netlists: &Path, work: &Path, jobs: usize) -> Result<Verdict> {
    let structure = structure(cells, netlists)?;
    let mut files = Vec::new();
    for cell in cells {
        let path = netlists.join(format!("{}.spice", cell.subckt.name));
        files.push(std::fs::canonicalize(&path).with_context(|| format!("{}: no netlist {}", cell.subckt.name, path.display()))?);
    }

    // ONE RUN A POINT
    refuse_foreign(work)?;
    let lib = model_lib()?;
    let mut decks = Vec::new();
    for point in &POINTS {
        decks.push((point, deck(cells, point, &lib, &files)?));
    }
    let points = run_points(decks, work, Point::folder, jobs)?.into_iter().map(|(point, values)| judge(cells, point, &values)).collect();
    Ok(Verdict { points, structure })
}

/// Runs the check on the whole biquad, `netlists`/biquad.spice: the structural rule on the bias
/// cell and the followers as it holds them, then one run a point with EN low in folders
/// `biquad_<point>` of `work`.
pub fn check_biquad(bias: &Subckt, cells: &[Cell], netlists: &Path, work: &Path, jobs: usize) -> Result<Verdict> {
    let path = netlists.join(format!("{}.spice", biquad::NAME));
    let path = std::fs::canonicalize(&path).with_context(|| format!("{}: no netlist {}", biquad::NAME, path.display()))?;
    let structure = biquad_structure(bias, cells, &path)?;
    let (ports, instances) = biquad_instances(bias, cells, &path)?;
    let nets = biquad_nets(bias, cells, &instances);

    // ONE RUN A POINT
    refuse_foreign(work)?;
    let lib = model_lib()?;
    let mut decks = Vec::new();
    for point in &POINTS {
        decks.push((point, biquad_deck(point, &lib, &path, &ports, &nets)?));
    }
    let points = run_points(decks, work, Point::biquad_folder, jobs)?.into_iter().map(|(point, values)| judge_nets(&nets, point, &values)).collect();
    Ok(Verdict { points, structure })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuits::cf::{Polarity, Sizes, cells, follower};

    fn cf1() -> Cell {
        follower("cf1", &[Polarity::Plus, Polarity::Minus], false, &Sizes::default()).unwrap()
    }

    /// ngspice's values for cell 1 at the given nets; every other clamped net of `cell` at its rail.
    fn values(cell: &Cell, vdd: f64, set: &[(&str, f64)]) -> BTreeMap<String, Vec<f64>> {
        let c = cell.clamps();
        let mut out: BTreeMap<String, Vec<f64>> = c.to_avdd.iter().map(|n| (probe(1, n), vec![vdd])).collect();
        out.extend(c.to_avss.iter().map(|n| (probe(1, n), vec![0.0])));
        for (net, v) in set {
            out.insert(probe(1, net), vec![*v]);
        }
        out
    }

    const TT: Point = POINTS[0];

    fn point_pass(cell: &Cell, set: &[(&str, f64)]) -> bool {
        let p = judge(std::slice::from_ref(cell), &TT, &values(cell, 3.3, set));
        Verdict { points: vec![p], structure: vec![] }.pass()
    }

    #[test]
    fn limit_on_either_rail() {
        let c = cf1();
        for (net, v, pass) in [
            ("vcp2", 3.2501, true),
            ("vcp2", 3.2499, false),
            ("vcp2", 3.3499, true),
            ("vcp2", 3.3501, false),
            ("gnm_Z1", 0.0499, true),
            ("gnm_Z1", 0.0501, false),
            ("IBIAS", -0.0499, true),
            ("IBIAS", -0.0501, false),
        ] {
            assert_eq!(point_pass(&c, &[(net, v)]), pass, "{net} at {v} V");
        }
    }

    #[test]
    fn worst_net_in_either_order() {
        let c = cf1();
        let v = values(&c, 3.3, &[("gp", 3.288), ("nb", 0.030)]);
        let mut p = judge(std::slice::from_ref(&c), &TT, &v);
        for _ in 0..2 {
            let w = p.worst(Some("cf1")).unwrap();
            assert_eq!((w.net.as_str(), w.rail), ("nb", Rail::Avss));
            assert!((w.distance_mv.unwrap() - 30.0).abs() < 1e-9);
            p.readings.reverse();
        }
        let v = values(&c, 3.3, &[("gp", 3.250), ("nb", 0.030)]);
        let mut p = judge(std::slice::from_ref(&c), &TT, &v);
        for _ in 0..2 {
            assert_eq!(p.worst(None).unwrap().net, "gp");
            p.readings.reverse();
        }
    }

    #[test]
    fn missing_or_garbled_value_fails() {
        let c = cf1();
        let mut v = values(&c, 3.3, &[]);
        v.remove(&probe(1, "vcn"));
        let p = judge(std::slice::from_ref(&c), &TT, &v);
        let verdict = Verdict { points: vec![p], structure: vec![] };
        assert!(!verdict.pass());
        assert!(verdict.summary().contains("fail: tt 27 C 3.3 V cf1 vcn: no line"), "{}", verdict.summary());
        assert!(ngspice::parse_values("pd_s1_vcn = 1.2e-8x\n").is_err());
        assert!(ngspice::parse_values("pd_s1_vcn = nan\n").is_err());
        assert!(!point_pass(&c, &[("vcn", f64::NAN)]));
        assert!(!Verdict::default().pass(), "no point run");
    }

    #[test]
    fn deck_prints_every_clamped_net() {
        let z = Sizes::default();
        let c = cells(&z).unwrap();
        let text = deck(&c, &POINTS[1], Path::new("/kit/sky130.lib.spice"), &[PathBuf::from("/n/cf1.spice")]).unwrap();
        assert!(text.contains(".lib /kit/sky130.lib.spice ss\n.temp -40\n") && text.contains("VEN en 0 0\n"));
        assert!(text.contains("VDD_S3 avdd_s3 0 3\n") && !text.contains("IB_S"));
        assert!(text.contains("XS1 avdd_s1 0 en ibias_s1 vref x_s1 z1_s1 z2_s1 cf1\n"));
        assert!(text.contains("let pd_s1_ibias = v(ibias_s1)\n") && text.contains("let pd_s3_gpm_z2 = v(xs3.gpm_z2)\n"));
        let n: usize = c.iter().map(|c| c.clamps().to_avdd.len() + c.clamps().to_avss.len()).sum();
        assert_eq!(text.matches("\nprint pd_s").count(), n);
    }

    #[test]
    fn landed_cells_are_cut() {
        let mut z = Sizes::default();
        for dummy in [false, true] {
            z.cf2.dummy = dummy;
            for c in cells(&z).unwrap() {
                assert_eq!(rule(&c.subckt.devices, &c.clamps()), vec![], "{}", c.subckt.name);
            }
        }
        assert_eq!(moved(&cf1(), "MN_AT_3", "NB"), vec![], "nets ignore case");
    }

    fn moved(cell: &Cell, device: &str, gate: &str) -> Vec<(String, String)> {
        let mut devices = cell.subckt.devices.clone();
        devices.iter_mut().find(|d| d.name == device).unwrap().g = gate.into();
        rule(&devices, &cell.clamps())
    }

    #[test]
    fn tail_unit_off_its_clamped_net_fails() {
        let c = cf1();
        let found = moved(&c, "MN_AT_3", "sbp");
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].0, "MN_AT_3");
        assert!(found[0].1.starts_with("gate on sbp"), "{}", found[0].1);
        // a PMOS tail unit on an NMOS bias net is on in power-down
        let found = moved(&c, "MP_AT_2", "nb");
        assert!(found.iter().any(|f| f.0 == "MP_AT_2" && f.1.contains("not clamped to AVDD")), "{found:?}");
    }

    fn device(name: &str, kind: MosKind, d: &str, g: &str, s: &str, biased: bool) -> Mos {
        Mos { id_ua: biased.then_some(2.0), ..Mos::new(name, kind, d, g, s, s, 1.0, 1.0, 1, "test") }
    }

    #[test]
    fn a_diode_fed_by_a_pair_is_cut_only_through_an_off_tail() {
        use MosKind::{Nfet5 as N, Pfet5 as P};
        let clamps = Clamps { to_avdd: vec!["pb".into()], to_avss: vec![] };
        let tail = |g: &str| device("MP_T", P, "tail", g, "AVDD", true);
        let branch = |g: &str| {
            vec![tail(g), device("MP_A", P, "a", "X", "tail", true), device("MN_D", N, "a", "a", "AVSS", true), device("MN_M", N, "m", "a", "AVSS", true), device("MP_K", P, "pb", "EN", "AVDD", false)]
        };
        assert_eq!(rule(&branch("pb"), &clamps), vec![]);
        let found: BTreeSet<String> = rule(&branch("gx"), &clamps).into_iter().map(|f| f.0).collect();
        assert_eq!(found, BTreeSet::from(["MP_T".into(), "MP_A".into(), "MN_D".into()]), "the tail on gx conducts");
        // a second, uncut path beside the cut one
        let mut two = branch("pb");
        two.push(device("MP_B", P, "a", "AVSS", "AVDD", false));
        let found: BTreeSet<String> = rule(&two, &clamps).into_iter().map(|f| f.0).collect();
        assert_eq!(found, BTreeSet::from(["MN_D".into()]));
    }

    // WHOLE BIQUAD

    fn bias() -> Subckt {
        bias_cell::cell(&bias_cell::BiasSizes::default()).unwrap()
    }

    fn drawn() -> crate::circuits::biquad_core::Drawn {
        let plan = crate::circuits::biquad_core::Plan { r_ohm: 35e3, f0_hz: 1.0159e6, q0: 0.7071, rx1_ohm: 4452.0, rx3_ohm: 4452.0 };
        crate::circuits::biquad_core::draw(&plan).unwrap()
    }

    /// The generator's instances of the bias cell and the followers in the biquad.
    fn instances() -> Vec<Placed> {
        let block = biquad::top(&bias(), &drawn()).unwrap();
        let known = ["bias", "cf1", "cf2", "cf3"];
        block.instances.iter().filter(|i| known.contains(&i.cell.as_str())).map(|i| Placed { name: i.name.clone(), cell: i.cell.clone(), nets: i.nets.clone() }).collect()
    }

    fn biquad_values(nets: &[Clamped], vdd: f64, set: &[(&str, f64)]) -> BTreeMap<String, Vec<f64>> {
        let mut out: BTreeMap<String, Vec<f64>> = nets.iter().map(|n| (n.probe.clone(), vec![if n.rail == Rail::Avdd { vdd } else { 0.0 }])).collect();
        for (probe, v) in set {
            out.insert(probe.to_string(), vec![*v]);
        }
        out
    }

    #[test]
    fn biquad_nets_are_read_where_each_instance_joins_them() {
        let c = cells(&Sizes::default()).unwrap();
        let nets = biquad_nets(&bias(), &c, &instances());
        let node = |cell: &str, net: &str| nets.iter().find(|n| n.cell == cell && n.net == net).unwrap_or_else(|| panic!("{cell} {net}")).node.clone();
        assert_eq!(node("biquad/Xbias", "VREF"), "x1.vref");
        assert_eq!(node("biquad/Xbias", "pb"), "x1.xbias.pb");
        assert_eq!(node("biquad/Xbias", "su"), "x1.xbias.su");
        assert_eq!(node("biquad/Xcf1", "IBIAS"), "x1.ib1");
        assert_eq!(node("biquad/Xcf3", "IBIAS"), "x1.ib3");
        assert_eq!(node("biquad/Xcf3", "gnm_Z2"), "x1.xcf3.gnm_z2");
        let bias_nets = bias_cell::clamps().to_avdd.len() + bias_cell::clamps().to_avss.len();
        let follower_nets: usize = c.iter().map(|c| c.clamps().to_avdd.len() + c.clamps().to_avss.len()).sum();
        assert_eq!(nets.len(), bias_nets + follower_nets);

        let ports: Vec<String> = biquad::PORTS.iter().map(|p| p.to_string()).collect();
        let text = biquad_deck(&POINTS[2], Path::new("/kit/lib"), Path::new("/n/biquad.spice"), &ports, &nets).unwrap();
        assert!(text.contains(".lib /kit/lib ff\n.temp 125\n.include /n/biquad.spice\n"));
        assert!(text.contains("VDD avdd 0 3.6\nVDVDD dvdd 0 3.6\nVEN en 0 0\nIIN 0 iin 0\nX1 avdd 0 dvdd 0 en iin ilp ibp ihp biquad\n"));
        assert!(text.contains("let pd_xbias_vref = v(x1.vref)\n") && text.contains("let pd_xcf2_ibias = v(x1.ib2)\n"));
        assert_eq!(text.matches("\nprint pd_x").count(), nets.len());
        let mut swapped = ports.clone();
        swapped.swap(0, 1);
        assert!(biquad_deck(&POINTS[2], Path::new("/kit/lib"), Path::new("/n/biquad.spice"), &swapped, &nets).is_err());
    }

    #[test]
    fn biquad_limit_on_either_rail() {
        let c = cells(&Sizes::default()).unwrap();
        let nets = biquad_nets(&bias(), &c, &instances());
        for (probe, v, pass) in [
            ("pd_xbias_pb", 3.2501, true),
            ("pd_xbias_pb", 3.2499, false),
            ("pd_xbias_vcp", 3.3499, true),
            ("pd_xbias_vcp", 3.3501, false),
            ("pd_xbias_vref", 0.0499, true),
            ("pd_xbias_vref", 0.0501, false),
            ("pd_xbias_su", -0.0499, true),
            ("pd_xbias_su", -0.0501, false),
            ("pd_xcf2_ibias", 0.0501, false),
        ] {
            let p = judge_nets(&nets, &TT, &biquad_values(&nets, 3.3, &[(probe, v)]));
            assert_eq!(Verdict { points: vec![p], structure: vec![] }.pass(), pass, "{probe} at {v} V");
        }
    }

    #[test]
    fn biquad_worst_net_in_either_order_and_a_missing_one_fails() {
        let c = cells(&Sizes::default()).unwrap();
        let nets = biquad_nets(&bias(), &c, &instances());
        let v = biquad_values(&nets, 3.3, &[("pd_xbias_vgp", 0.030), ("pd_xcf1_gp", 3.280)]);
        let mut p = judge_nets(&nets, &TT, &v);
        for _ in 0..2 {
            let w = p.worst(None).unwrap();
            assert_eq!((w.cell.as_str(), w.net.as_str()), ("biquad/Xbias", "vgp"));
            assert_eq!(p.worst(Some("biquad/Xcf1")).unwrap().net, "gp");
            p.readings.reverse();
        }
        let mut v = biquad_values(&nets, 3.3, &[]);
        v.remove("pd_xbias_n1");
        let verdict = Verdict { points: vec![judge_nets(&nets, &TT, &v)], structure: vec![] };
        assert!(!verdict.pass());
        assert!(verdict.summary().contains("fail: tt 27 C 3.3 V biquad/Xbias n1: no line"), "{}", verdict.summary());
    }

    #[test]
    fn merged_readings_join_their_point_and_other_points_are_refused() {
        let c = cells(&Sizes::default()).unwrap();
        let nets = biquad_nets(&bias(), &c, &instances());
        let one = |point: &Point, vdd: f64| Verdict { points: vec![judge_nets(&nets, point, &biquad_values(&nets, vdd, &[]))], structure: vec![] };
        let mut fixture = Verdict { points: vec![judge(std::slice::from_ref(&cf1()), &TT, &values(&cf1(), 3.3, &[("gp", 3.2)]))], structure: vec![] };
        fixture.merge(one(&TT, 3.3)).unwrap();
        assert_eq!(fixture.points.len(), 1);
        assert_eq!(fixture.points[0].readings.len(), cf1().clamps().to_avdd.len() + cf1().clamps().to_avss.len() + nets.len());
        assert!(!fixture.pass(), "cf1 gp 100 mV off still fails after the merge");
        assert!(fixture.merge(one(&POINTS[1], 3.0)).is_err());
    }

    #[test]
    fn bias_cell_is_cut_and_an_output_unit_off_pb_is_not() {
        let b = bias();
        assert_eq!(rule(&b.devices, &bias_cell::clamps()), vec![]);
        let mut devices = b.devices.clone();
        devices.iter_mut().find(|d| d.name == "MP_O2_4").unwrap().g = "s1".into();
        let found = rule(&devices, &bias_cell::clamps());
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].0, "MP_O2_4");
        assert!(found[0].1.starts_with("gate on s1, which is not clamped to AVDD"), "{}", found[0].1);

        let dir = std::env::temp_dir().join(format!("incufo-pd-biquad-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("biquad.spice");
        let c = cells(&Sizes::default()).unwrap();
        let text = biquad::netlist(&b, &c, &drawn()).unwrap();
        std::fs::write(&path, &text).unwrap();
        assert_eq!(biquad_structure(&b, &c, &path).unwrap(), vec![]);
        let line = text.lines().find(|l| l.starts_with("XMP_O2_4 ")).unwrap();
        std::fs::write(&path, text.replace(line, &line.replace(" pb ", " s1 "))).unwrap();
        let found = biquad_structure(&b, &c, &path).unwrap();
        assert_eq!(found.iter().map(|f| (f.cell.as_str(), f.device.as_str())).collect::<Vec<_>>(), [("biquad/Xbias", "MP_O2_4")]);
        std::fs::write(&path, text.replace(&format!("{line}\n"), "")).unwrap();
        let found = biquad_structure(&b, &c, &path).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].reason, "in the design, missing from biquad.spice");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn netlist_wiring_overrides_the_design() {
        let c = cf1();
        let dir = std::env::temp_dir().join(format!("incufo-pd-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("cf1.spice");
        let text = crate::circuits::netlist_file(&c.subckt);
        std::fs::write(&path, &text).unwrap();
        let (devices, findings) = wired(&c.subckt, &path, "cf1").unwrap();
        assert_eq!((devices, findings), (c.subckt.devices.clone(), vec![]));

        let line = text.lines().find(|l| l.starts_with("XMN_AT_3 ")).unwrap();
        std::fs::write(&path, text.replace(line, &line.replace(" nb ", " sbp "))).unwrap();
        let found = structure(std::slice::from_ref(&c), &dir).unwrap();
        assert_eq!(found.iter().map(|f| f.device.as_str()).collect::<Vec<_>>(), ["MN_AT_3"]);

        std::fs::write(&path, text.replace(line, "XMN_EXTRA ntail nb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1")).unwrap();
        let found = structure(std::slice::from_ref(&c), &dir).unwrap();
        let names: BTreeSet<&str> = found.iter().map(|f| f.device.as_str()).collect();
        assert_eq!(names, BTreeSet::from(["MN_EXTRA", "MN_AT_3"]));

        for bad in [line.replace("sky130_fd_pr__nfet_g5v0d10v5", "nch"), "R1 ntail AVSS 1k".into(), "XMN_AT_3 ntail nb".into()] {
            std::fs::write(&path, text.replace(line, &bad)).unwrap();
            assert!(wired(&c.subckt, &path, "cf1").is_err(), "{bad}");
        }
        std::fs::write(&path, text.replace(&format!("{line}\n"), &format!("{line}\n{line}\n"))).unwrap();
        assert!(wired(&c.subckt, &path, "cf1").is_err(), "a device twice");
        std::fs::write(&path, text.replace(".ends cf1", "")).unwrap();
        assert!(wired(&c.subckt, &path, "cf1").is_err(), "no .ends");
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(wired(&c.subckt, &path, "cf1").is_err(), "no file");
    }
}
