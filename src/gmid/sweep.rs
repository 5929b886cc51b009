use super::table::{Origin, Point, Table, file_name};
use crate::netlist::MosKind;
use crate::ngspice;
use anyhow::{Context, Result, bail};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::time::Instant;

/// The kit's combined model library, under the kit's root folder.
const MODEL_LIB: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

pub const LENGTHS_UM: [f64; 6] = [0.5, 0.75, 1.0, 2.0, 4.0, 8.0];
pub const VDS_V: [f64; 2] = [0.3, 1.5];
pub const WIDTH_UM: f64 = 10.0;
pub const FINGERS: u32 = 1;
pub const VGS_STEP_MV: u32 = 10;
pub const VGS_TOP_MV: u32 = 3300;

/// BSIM4 figures read from every instance. `cgg` is the intrinsic gate capacitance alone; the
/// overlap terms are added to it for fT.
const FIGURES: [&str; 9] = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat"];

/// A model corner at one temperature.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Condition {
    pub corner: &'static str,
    pub temp_c: f64,
}

pub const CONDITIONS: [Condition; 5] = [
    Condition { corner: "tt", temp_c: 27.0 },
    Condition { corner: "ss", temp_c: -40.0 },
    Condition { corner: "ss", temp_c: 125.0 },
    Condition { corner: "ff", temp_c: -40.0 },
    Condition { corner: "ff", temp_c: 125.0 },
];

/// One deck: a device at one condition, every length and every VDS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sweep {
    pub kind: MosKind,
    pub condition: Condition,
}

impl Sweep {
    /// The run folder's name, for example nfet5_ss_m40c.
    pub fn name(&self) -> String {
        let table = file_name(self.kind, self.condition.corner, self.condition.temp_c);
        table.trim_end_matches(".csv").to_string()
    }
}

/// The wrdata file of one VDS, for example sweep_vds0p3.txt.
pub fn data_file(vds_v: f64) -> String {
    format!("sweep_vds{}.txt", format!("{vds_v}").replace('.', "p"))
}

/// Every deck for these devices and conditions.
pub fn sweeps(kinds: &[MosKind], conditions: &[Condition]) -> Vec<Sweep> {
    let mut out = Vec::new();
    for &kind in kinds {
        for &condition in conditions {
            out.push(Sweep { kind, condition });
        }
    }
    out
}

/// The combined library under a kit's root folder; it must exist.
pub fn model_lib_in(pdk_root: &Path) -> Result<PathBuf> {
    let lib = pdk_root.join(MODEL_LIB);
    if !lib.is_file() {
        bail!("no model library {} (PDK_ROOT must name the folder that holds sky130A)", lib.display());
    }
    Ok(lib)
}

/// The combined library under $PDK_ROOT.
pub fn model_lib() -> Result<PathBuf> {
    model_lib_in(&crate::bias::pdk_root()?)
}

fn vector(figure: &str, instance: usize) -> String {
    format!("{figure}_{instance}")
}

/// The deck of one sweep. The pfet's source and body sit at ground with gate and drain negative;
/// `lib` must be absolute. The VGS sweep is run once per VDS, with the drain source altered in
/// between, so the library is loaded once.
pub fn deck(lib: &Path, s: &Sweep) -> String {
    let sign = if s.kind.is_p() { -1.0 } else { 1.0 };
    let model = s.kind.model();
    let drains: Vec<String> = VDS_V.iter().map(|v| v.to_string()).collect();
    let mut o = String::new();
    writeln!(o, "gmid sweep {} {} {} C VDS {} V", model, s.condition.corner, s.condition.temp_c, drains.join(" and ")).unwrap();
    writeln!(o, "* Written by incufo gmid (src/gmid/sweep.rs).").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}", lib.display(), s.condition.corner, s.condition.temp_c).unwrap();
    writeln!(o, "vg g 0 0\nvd d 0 {}", sign * VDS_V[0]).unwrap();
    for (i, l) in LENGTHS_UM.iter().enumerate() {
        writeln!(o, "XM{} d g 0 0 {model} L={l} W={WIDTH_UM} nf={FINGERS} m=1", i + 1).unwrap();
    }

    // CONTROL
    writeln!(o, ".control\nset num_threads=1").unwrap();
    let internal = |i: usize, f: &str| format!("@m.xm{i}.m{model}[{f}]");
    let mut saved = Vec::new();
    for i in 1..=LENGTHS_UM.len() {
        for f in FIGURES {
            saved.push(internal(i, f));
        }
    }
    writeln!(o, "save v(d) {}", saved.join(" ")).unwrap();
    writeln!(o, "set wr_singlescale\nset wr_vecnames\noption numdgt=12").unwrap();
    let step = sign * VGS_STEP_MV as f64 / 1000.0;
    let top = sign * VGS_TOP_MV as f64 / 1000.0;

    // ONE SWEEP PER VDS
    // Every dc makes a new plot, so the vectors are made again after each one. The drain voltage
    // is written as well, so a sweep the alter did not reach fails the reader.
    for (k, vds_v) in VDS_V.iter().enumerate() {
        if k > 0 {
            writeln!(o, "alter vd dc = {}", sign * vds_v).unwrap();
        }
        writeln!(o, "dc vg 0 {top} {step}\nlet vds = v(d)").unwrap();
        let mut names = vec!["vds".to_string()];
        for i in 1..=LENGTHS_UM.len() {
            for f in FIGURES {
                writeln!(o, "let {} = {}", vector(f, i), internal(i, f)).unwrap();
                names.push(vector(f, i));
            }
        }
        writeln!(o, "wrdata {} {}", data_file(*vds_v), names.join(" ")).unwrap();
    }
    writeln!(o, ".endc\n.end").unwrap();
    o
}

/// The points of one sweep at `vds_v` from its wrdata file. The header must name the sweep and
/// every vector in order, there must be exactly one row per VGS step with the step's value, the
/// drain must sit at `vds_v` in every row, and every number must be finite, with ID positive.
pub fn read_sweep(text: &str, s: &Sweep, vds_v: f64) -> Result<Vec<Point>> {
    let mut want = vec!["v-sweep".to_string(), "vds".to_string()];
    for i in 1..=LENGTHS_UM.len() {
        for f in FIGURES {
            want.push(vector(f, i));
        }
    }
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let (_, header) = lines.next().context("wrdata: empty file")?;
    let got: Vec<&str> = header.split_whitespace().collect();
    if got != want {
        bail!("wrdata: header {got:?}, expected {want:?}");
    }
    let sign = if s.kind.is_p() { -1.0 } else { 1.0 };
    let steps = (VGS_TOP_MV / VGS_STEP_MV) as usize;
    let mut points = Vec::new();
    let mut k = 0;
    for (n, line) in lines {
        let v = ngspice::wrdata_row(n, line, want.len())?;
        if k > steps {
            bail!("wrdata line {}: more than {} rows", n + 1, steps + 1);
        }
        let vgs = (k as u32 * VGS_STEP_MV) as f64 / 1000.0;
        if (sign * v[0] - vgs).abs() > 1e-9 {
            bail!("wrdata line {}: sweep value {}, expected {}", n + 1, v[0], sign * vgs);
        }
        if (sign * v[1] - vds_v).abs() > 1e-9 {
            bail!("wrdata line {}: drain at {} V, expected {}", n + 1, v[1], sign * vds_v);
        }
        for (i, &l_um) in LENGTHS_UM.iter().enumerate() {
            let f = &v[2 + i * FIGURES.len()..2 + (i + 1) * FIGURES.len()];
            let (id, gm, gds, cgg) = (f[0], f[1], f[2], f[3] + f[4] + f[5] + f[6]);
            if !(id > 0.0) {
                bail!("wrdata line {}: ID {id} A at L = {l_um} um, VGS = {vgs} V is not positive", n + 1);
            }
            let (vth, vdsat) = if s.kind.is_p() { (f[7].abs(), f[8].abs()) } else { (f[7], f[8]) };
            let p = Point {
                l_um,
                vds_v,
                vgs_v: vgs,
                id_per_w_a_um: id / WIDTH_UM,
                gm_id_per_v: gm / id,
                gm_gds: gm / gds,
                ft_hz: gm / (2.0 * std::f64::consts::PI * cgg),
                vth_v: vth,
                vdsat_v: vdsat,
            };
            if ![p.id_per_w_a_um, p.gm_id_per_v, p.gm_gds, p.ft_hz].iter().all(|x| x.is_finite()) {
                bail!("wrdata line {}: a figure at L = {l_um} um, VGS = {vgs} V is not finite (gds {gds} S, Cgg {cgg} F)", n + 1);
            }
            points.push(p);
        }
        k += 1;
    }
    if k != steps + 1 {
        bail!("wrdata: {k} rows, expected {}", steps + 1);
    }
    Ok(points)
}

/// The points of every VDS from a run folder, VDS by VDS.
pub fn read_run(dir: &Path, s: &Sweep) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for vds_v in VDS_V {
        let path = dir.join(data_file(vds_v));
        let text = std::fs::read_to_string(&path).with_context(|| format!("the run wrote no {}", path.display()))?;
        points.extend(read_sweep(&text, s, vds_v).with_context(|| format!("reading {}", path.display()))?);
    }
    Ok(points)
}

/// Refuses a run folder that holds anything a sweep does not write, before it is emptied.
fn refuse_foreign(dir: &Path) -> Result<()> {
    let files: Vec<String> = VDS_V.iter().map(|&v| data_file(v)).collect();
    let allowed: Vec<&str> = files.iter().map(String::as_str).collect();
    ngspice::refuse_foreign(dir, &allowed, "gmid sweep")
}

fn run_one(lib: &Path, out: &Path, s: &Sweep) -> Result<Vec<Point>> {
    let dir = out.join("runs").join(s.name());
    refuse_foreign(&dir)?;
    ngspice::run(&dir, &deck(lib, s))?;
    read_run(&dir, s)
}

/// Runs the sweeps on the model library `lib` (absolute), `jobs` ngspice processes at a time, each
/// in out/runs/NAME, and returns their points in the order given. Prints a line as each run ends. Once a run fails no new run starts,
/// and the first failure is returned.
pub fn run_sweeps(lib: &Path, out: &Path, sweeps: &[Sweep], jobs: usize) -> Result<Vec<Vec<Point>>> {
    if jobs == 0 {
        bail!("gmid: jobs must be at least 1");
    }
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<Vec<Point>>>>> = Mutex::new(sweeps.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(sweeps.len()) {
            scope.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= sweeps.len() || failed.load(Ordering::SeqCst) {
                        break;
                    }
                    let start = Instant::now();
                    let result = run_one(lib, out, &sweeps[i]).with_context(|| format!("gmid run {}", sweeps[i].name()));
                    let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                    let verdict = if result.is_ok() { "done" } else { "FAILED" };
                    println!("gmid: {} {verdict} in {:.1} s ({count}/{})", sweeps[i].name(), start.elapsed().as_secs_f64(), sweeps.len());
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    results.lock().unwrap()[i] = Some(result);
                }
            });
        }
    });
    let results = results.into_inner().unwrap();
    let mut points = Vec::new();
    for r in &results {
        if let Some(Err(e)) = r {
            return Err(anyhow::anyhow!("{e:#}"));
        }
    }
    for r in results {
        match r {
            Some(Ok(p)) => points.push(p),
            _ => bail!("gmid: a run did not start"),
        }
    }
    Ok(points)
}

/// The tables of these devices and conditions from fresh sweeps, in the order given.
pub fn tables(out: &Path, kinds: &[MosKind], conditions: &[Condition], jobs: usize) -> Result<Vec<Table>> {
    let all = sweeps(kinds, conditions);
    let mut results = run_sweeps(&model_lib()?, out, &all, jobs)?.into_iter();
    let mut tables = Vec::new();
    for &kind in kinds {
        for condition in conditions {
            let mut points = results.next().context("gmid: a sweep's points are missing")?;
            points.sort_by(|a, b| {
                (a.l_um, a.vds_v, a.vgs_v).partial_cmp(&(b.l_um, b.vds_v, b.vgs_v)).unwrap()
            });
            tables.push(Table {
                kind,
                corner: condition.corner.to_string(),
                temp_c: condition.temp_c,
                w_um: WIDTH_UM,
                nf: FINGERS,
                origin: Origin::Sweep,
                points,
            });
        }
    }
    Ok(tables)
}

/// Runs every sweep (both devices, every condition), `jobs` at a time, and writes one
/// table per device and condition under `out`. Nothing is written unless every run succeeded.
pub fn run(out: &Path, jobs: usize) -> Result<Vec<PathBuf>> {
    run_at(out, &CONDITIONS, jobs)
}

/// The same at the conditions given only.
pub fn run_at(out: &Path, conditions: &[Condition], jobs: usize) -> Result<Vec<PathBuf>> {
    let all = tables(out, &[MosKind::Nfet5, MosKind::Pfet5], conditions, jobs)?;
    std::fs::create_dir_all(out).with_context(|| format!("making {}", out.display()))?;
    let mut paths = Vec::new();
    for t in &all {
        let path = out.join(file_name(t.kind, &t.corner, t.temp_c));
        let part = path.with_extension("csv.part");
        std::fs::write(&part, t.write()).with_context(|| format!("writing {}", part.display()))?;
        std::fs::rename(&part, &path).with_context(|| format!("writing {}", path.display()))?;
        paths.push(path);
    }
    Ok(paths)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NFET_TT: Sweep = Sweep { kind: MosKind::Nfet5, condition: CONDITIONS[0] };
    const PFET_SS: Sweep = Sweep { kind: MosKind::Pfet5, condition: CONDITIONS[1] };
    const ROW: &str = " 1e-6 1e-5 1e-7 1e-14 1e-15 1e-15 0 -0.9 -0.2";

    /// A wrdata file as the deck writes it at `vds_v`, with ID = 1 uA at every point and the other
    /// figures set.
    fn wrdata(s: &Sweep, vds_v: f64) -> String {
        let sign = if s.kind.is_p() { -1.0 } else { 1.0 };
        let mut o = String::from(" v-sweep vds");
        for i in 1..=6 {
            for f in FIGURES {
                write!(o, " {f}_{i}").unwrap();
            }
        }
        o.push('\n');
        for k in 0..=330 {
            write!(o, " {:e} {:e}", sign * k as f64 * 0.01, sign * vds_v).unwrap();
            o.push_str(&ROW.repeat(6));
            o.push('\n');
        }
        o
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("incufo-gmid-sweep-{name}-{}", std::process::id()));
        if dir.exists() {
            std::fs::remove_dir_all(&dir).unwrap();
        }
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn names_carry_device_and_condition() {
        assert_eq!(NFET_TT.name(), "nfet5_tt_27c");
        assert_eq!(PFET_SS.name(), "pfet5_ss_m40c");
        assert_eq!(sweeps(&[MosKind::Nfet5, MosKind::Pfet5], &CONDITIONS).len(), 10);
        assert_eq!(sweeps(&[MosKind::Pfet5], &CONDITIONS[1..2]), [PFET_SS]);
        assert_eq!((data_file(0.3), data_file(1.5)), ("sweep_vds0p3.txt".to_string(), "sweep_vds1p5.txt".to_string()));
    }

    #[test]
    fn decks_hold_six_lengths_and_the_right_signs() {
        let lib = Path::new("/opt/kit/sky130.lib.spice");
        let n = deck(lib, &NFET_TT);
        assert!(n.starts_with("gmid sweep sky130_fd_pr__nfet_g5v0d10v5 tt 27 C VDS 0.3 and 1.5 V\n"));
        assert!(n.contains(".lib /opt/kit/sky130.lib.spice tt\n.temp 27\n"));
        assert!(n.contains("vd d 0 0.3\n") && n.contains("alter vd dc = 1.5\n"));
        assert!(n.contains("XM6 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=10 nf=1 m=1\n"));
        assert!(n.contains("let cgdo_2 = @m.xm2.msky130_fd_pr__nfet_g5v0d10v5[cgdo]\n"));
        assert_eq!(n.matches("\nXM").count(), 6);
        let p = deck(lib, &PFET_SS);
        assert!(p.contains(".lib /opt/kit/sky130.lib.spice ss\n.temp -40\n"));
        assert!(p.contains("vd d 0 -0.3\n") && p.contains("alter vd dc = -1.5\n"));
        assert!(p.contains("XM2 d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.75 W=10 nf=1 m=1\n"));

        // Each sweep makes its vectors and writes its own file, the alter sitting between them.
        for (d, sweep) in [(&n, "dc vg 0 3.3 0.01\n"), (&p, "dc vg 0 -3.3 -0.01\n")] {
            assert_eq!(d.matches(sweep).count(), 2);
            assert_eq!(d.matches("let vds = v(d)\n").count(), 2);
            assert_eq!(d.matches("let vdsat_6 = ").count(), 2);
            assert!(d.contains("save v(d) @m.xm1."));
            let at = |text: &str, from: usize| from + d[from..].find(text).unwrap();
            let first = at(sweep, 0);
            let written = at("wrdata sweep_vds0p3.txt vds id_1 gm_1 ", at("let vdsat_6 = ", first));
            let alter = at("alter vd dc = ", written);
            let second = at(sweep, alter);
            let last = at("wrdata sweep_vds1p5.txt vds id_1 gm_1 ", at("let vdsat_6 = ", second));
            assert!(d[last..].ends_with("vdsat_6\n.endc\n.end\n"));
        }
    }

    #[test]
    fn reads_a_sweep() {
        for s in [NFET_TT, PFET_SS] {
            for vds_v in VDS_V {
                let points = read_sweep(&wrdata(&s, vds_v), &s, vds_v).unwrap();
                assert_eq!(points.len(), 331 * 6);
                let p = points[6 * 30 + 3];
                assert_eq!((p.l_um, p.vds_v, p.vgs_v), (2.0, vds_v, 0.3));
                assert!((p.id_per_w_a_um - 1e-7).abs() < 1e-20);
                assert!((p.gm_id_per_v - 10.0).abs() < 1e-12);
                assert!((p.gm_gds - 100.0).abs() < 1e-9);
                assert!((p.ft_hz - 1e-5 / (2.0 * std::f64::consts::PI * 1.2e-14)).abs() < 1.0);
                let magnitudes = s.kind.is_p();
                assert_eq!(p.vth_v, if magnitudes { 0.9 } else { -0.9 });
                assert_eq!(p.vdsat_v, if magnitudes { 0.2 } else { -0.2 });
            }
        }
    }

    #[test]
    fn garbled_sweeps_fail() {
        let good = wrdata(&NFET_TT, 0.3);
        let mut rows: Vec<&str> = good.lines().collect();
        let short: String = rows[..331].join("\n");
        let bad_row = rows[40].replacen("1e-6", "-1e-6", 1);
        let nan_row = rows[40].replacen("1e-7", "nan", 1);
        let text_row = rows[40].replacen("1e-7", "1e-7q", 1);
        let cut_row = rows[40].rsplit_once(' ').unwrap().0.to_string();
        let zero_gds = rows[40].replacen("1e-7", "0", 1);
        let cases = [
            String::new(),
            good.replacen("gm_1", "gm_x", 1),
            good.replacen(" vdsat_6", "", 1),
            good.replacen(" vds ", " ", 1),
            short,
            format!("{good} 3.31e0 3e-1{}\n", ROW.repeat(6)),
            good.replacen(" 1e-2 ", " 1.1e-2 ", 1),
            {
                rows[40] = &bad_row;
                rows.join("\n")
            },
            {
                rows[40] = &nan_row;
                rows.join("\n")
            },
            {
                rows[40] = &text_row;
                rows.join("\n")
            },
            {
                rows[40] = &cut_row;
                rows.join("\n")
            },
            {
                rows[40] = &zero_gds;
                rows.join("\n")
            },
        ];
        for (k, text) in cases.iter().enumerate() {
            assert!(read_sweep(text, &NFET_TT, 0.3).is_err(), "case {k} was read");
        }
        assert!(read_sweep(&good, &PFET_SS, 0.3).is_err(), "an nfet sweep's positive VGS for a pfet");
    }

    /// A drain left at the other VDS, as a failed alter would leave it, fails in both directions.
    #[test]
    fn a_sweep_at_the_wrong_vds_fails() {
        for s in [NFET_TT, PFET_SS] {
            assert!(read_sweep(&wrdata(&s, 0.3), &s, 1.5).is_err());
            assert!(read_sweep(&wrdata(&s, 1.5), &s, 0.3).is_err());
        }
        let e = read_sweep(&wrdata(&PFET_SS, 0.3), &PFET_SS, 1.5).unwrap_err().to_string();
        assert!(e.contains("drain at -0.3 V, expected -1.5"), "{e}");
    }

    /// VGS and VDS are held to 1 nV: 0.5 nV off is read, 2 nV off is not.
    #[test]
    fn sweep_values_just_past_the_tolerance_fail() {
        let good = wrdata(&NFET_TT, 0.3);
        let row = |from: &str, to: &str| good.replacen(from, to, 1);
        let within = [row(" 4e-1 3e-1 ", " 4.000000005e-1 3e-1 "), row(" 4e-1 3e-1 ", " 4e-1 3.000000005e-1 ")];
        let past = [row(" 4e-1 3e-1 ", " 4.00000002e-1 3e-1 "), row(" 4e-1 3e-1 ", " 4e-1 3.00000002e-1 ")];
        for text in &within {
            assert_ne!(text, &good);
            assert!(read_sweep(text, &NFET_TT, 0.3).is_ok());
        }
        for text in &past {
            assert!(read_sweep(text, &NFET_TT, 0.3).is_err());
        }
    }

    #[test]
    fn a_run_folder_needs_every_vds() {
        let dir = scratch("run");
        std::fs::write(dir.join("sweep_vds0p3.txt"), wrdata(&PFET_SS, 0.3)).unwrap();
        let e = format!("{:#}", read_run(&dir, &PFET_SS).unwrap_err());
        assert!(e.contains("sweep_vds1p5.txt"), "{e}");

        // Both files written by the first sweep
        std::fs::write(dir.join("sweep_vds1p5.txt"), wrdata(&PFET_SS, 0.3)).unwrap();
        let e = format!("{:#}", read_run(&dir, &PFET_SS).unwrap_err());
        assert!(e.contains("sweep_vds1p5.txt") && e.contains("drain at"), "{e}");

        std::fs::write(dir.join("sweep_vds1p5.txt"), wrdata(&PFET_SS, 1.5)).unwrap();
        let points = read_run(&dir, &PFET_SS).unwrap();
        assert_eq!(points.len(), 2 * 331 * 6);
        assert_eq!((points[0].vds_v, points[331 * 6].vds_v), (0.3, 1.5));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_run_folder_with_strangers_is_refused() {
        let dir = scratch("guard");
        for name in ["deck.sp", "run.log", ".spiceinit", "sweep_vds0p3.txt", "sweep_vds1p5.txt"] {
            std::fs::write(dir.join(name), "").unwrap();
        }
        refuse_foreign(&dir).unwrap();
        for stranger in ["sweep.txt", "sweep_vds0p7.txt", "notes.txt"] {
            std::fs::write(dir.join(stranger), "").unwrap();
            let e = refuse_foreign(&dir).unwrap_err().to_string();
            assert!(e.contains(stranger), "{e}");
            std::fs::remove_file(dir.join(stranger)).unwrap();
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_kit_that_is_not_there_fails() {
        let e = model_lib_in(Path::new("/nokit")).unwrap_err().to_string();
        assert!(e.contains("/nokit/sky130A/libs.tech/combined/sky130.lib.spice"), "{e}");
    }

    #[test]
    fn no_jobs_fails() {
        assert!(run_sweeps(Path::new("/nokit/sky130.lib.spice"), Path::new("/nokit"), &[NFET_TT], 0).is_err());
    }
}
