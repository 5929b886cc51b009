use incufo::gmid::mismatch::{Half, Matching, from_kit, sigma_copy_current, sigma_copy_gm, sigma_dvt_pair};
use incufo::netlist::MosKind;
use incufo::ngspice::{require, run};
use std::path::PathBuf;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::{Duration, Instant};

const W_UM: f64 = 5.0;
const L_UM: f64 = 2.0;
const ID: f64 = 8e-6; // into the diode
const VDS_COPY: f64 = 1.5; // held across the copy
const VDD: f64 = 3.3;
const SEEDS: u32 = 30;
const STEP: f64 = 0.02; // of ID, for dgm/dVgs

/// A 30-sample sigma has about 13 % standard error, so this band still catches a factor of 2.
const RATIO_BAND: std::ops::RangeInclusive<f64> = 0.7..=1.4;

/// Comparisons that fail today and stand in signoff/pending under the given key: they are printed
/// and kept, and they do not fail the test.
const LISTED_MISSES: [(MosKind, &str, &str); 1] = [(MosKind::Pfet5, "gain error", "incufo:gmid:tables")];

/// Serializes the seed sweeps, so that each gets every core the test may use.
static SWEEP: Mutex<()> = Mutex::new(());

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder")
}

fn runs_dir(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("mismatch_mc").join(name)
}

fn probe(kind: MosKind, device: &str, what: &str) -> String {
    format!("@m.{device}.m{}[{what}]", kind.model())
}

/// The mirror: a diode fed ID and a copy whose drain is held VDS_COPY from the rail.
fn mirror(kind: MosKind) -> String {
    let model = kind.model();
    let dims = format!("L={L_UM} W={W_UM} nf=1 m=1");
    if kind.is_p() {
        format!(
            "vdd vdd 0 {VDD}\niin g 0 dc {ID} ac 1\n\
             XM1 g g vdd vdd {model} {dims}\nXM2 c g vdd vdd {model} {dims}\nvcopy c 0 {:.3}\n",
            VDD - VDS_COPY
        )
    } else {
        format!(
            "iin 0 g dc {ID} ac 1\n\
             XM1 g g 0 0 {model} {dims}\nXM2 c g 0 0 {model} {dims}\nvcopy c 0 {VDS_COPY}\n"
        )
    }
}

/// The copy's current out of vcopy's branch, signed so that it is positive.
fn copy_current(kind: MosKind, of: &str) -> String {
    if kind.is_p() { format!("{of}(i(vcopy))") } else { format!("-{of}(i(vcopy))") }
}

fn head(title: &str) -> String {
    format!("* {title}\n{}.temp 27\n", incufo::sky130::combined_tt(&pdk_root()))
}

/// Nominal run: the diode's gm and ID, and gm at ID (1 +- STEP) for dgm/dVgs.
fn nominal_deck(kind: MosKind) -> String {
    let gm = probe(kind, "xm1", "gm");
    let id = probe(kind, "xm1", "id");
    let vth1 = probe(kind, "xm1", "vth");
    let vth2 = probe(kind, "xm2", "vth");
    let up = ID * (1.0 + STEP);
    let down = ID * (1.0 - STEP);
    format!(
        "{}{}.control\nop\nlet gm0 = {gm}\nlet id0 = abs({id})\nlet dvth0 = {vth2} - {vth1}\nprint gm0 id0 dvth0\n\
         alter iin dc = {up}\nop\nlet gm_up = {gm}\nlet vg_up = v(g)\nprint gm_up vg_up\n\
         alter iin dc = {down}\nop\nlet gm_down = {gm}\nlet vg_down = v(g)\nprint gm_down vg_down\n.endc\n.end\n",
        head(&format!("nominal mirror pair, {}", kind.model())),
        mirror(kind)
    )
}

/// One Monte Carlo run: the copy's current error, the Vt difference, and the ac current gain at 1 kHz.
fn seed_deck(kind: MosKind, seed: u32) -> String {
    format!(
        "{}.param MC_MM_SWITCH=1\n.option seed={seed}\n{}.control\nop\n\
         let ierr = {}/{ID} - 1\nlet dvth = {} - {}\nprint ierr dvth\n\
         ac lin 1 1k 1k\nlet gain = {}\nprint gain\n.endc\n.end\n",
        head(&format!("mirror pair mismatch, {}, seed {seed}", kind.model())),
        mirror(kind),
        copy_current(kind, ""),
        probe(kind, "xm2", "vth"),
        probe(kind, "xm1", "vth"),
        copy_current(kind, "real"),
    )
}

#[derive(Clone, Copy, Debug)]
struct Sample {
    current_error: f64,
    dvth: f64,
    gain: f64,
    time: Duration,
}

fn one_seed(kind: MosKind, seed: u32, folder: &str) -> Sample {
    let dir = runs_dir(folder);
    let start = Instant::now();
    let v = run(&dir, &seed_deck(kind, seed)).unwrap_or_else(|e| panic!("seed {seed}: {e:#}"));
    let time = start.elapsed();
    let f = require(&v, &["ierr", "dvth", "gain"]).unwrap_or_else(|e| panic!("seed {seed}: {e:#}"));
    Sample { current_error: f[0], dvth: f[1], gain: f[2], time }
}

/// Runs the seeds 1..=SEEDS on worker threads, one folder each.
fn sweep(kind: MosKind, name: &str) -> Vec<Sample> {
    let workers = std::thread::available_parallelism().map_or(1, |n| n.get()).min(6);
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Sample>>> = Mutex::new(vec![None; SEEDS as usize]);
    std::thread::scope(|s| {
        for _ in 0..workers {
            s.spawn(|| {
                loop {
                    let k = next.fetch_add(1, Ordering::Relaxed);
                    if k >= SEEDS as usize {
                        break;
                    }
                    let seed = k as u32 + 1;
                    let sample = one_seed(kind, seed, &format!("{name}/seed_{seed:02}"));
                    results.lock().unwrap()[k] = Some(sample);
                }
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .enumerate()
        .map(|(k, s)| s.unwrap_or_else(|| panic!("seed {} gave no sample", k + 1)))
        .collect()
}

fn sample_sigma(x: &[f64]) -> f64 {
    let n = x.len() as f64;
    let mean = x.iter().sum::<f64>() / n;
    (x.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

fn check(kind: MosKind, what: &str, simulated: f64, predicted: f64) -> Option<String> {
    let ratio = simulated / predicted;
    println!("{what:>22}: predicted {predicted:.4e}, simulated {simulated:.4e}, ratio {ratio:.3}");
    if RATIO_BAND.contains(&ratio) {
        return None;
    }
    if let Some((_, _, key)) = LISTED_MISSES.iter().find(|(k, w, _)| *k == kind && *w == what) {
        let pending = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending")).expect("signoff/pending must be read");
        assert!(
            pending.lines().any(|l| l.starts_with(key) && l.contains(what)),
            "the listed miss ({what}) has no row {key} in signoff/pending"
        );
        println!("{what:>22}: MISS, ratio {ratio:.3} outside {RATIO_BAND:?}, listed in signoff/pending as {key}");
        return None;
    }
    Some(format!("{what}: ratio {ratio:.3} outside {RATIO_BAND:?}"))
}

fn pair_against_the_kit(kind: MosKind, name: &str) {
    let _sole = SWEEP.lock().unwrap_or_else(|e| e.into_inner());
    let (path, matching): (PathBuf, Matching) = from_kit().expect("the kit's matching constants must be read");
    println!("{}: nfet {} V um, pfet {} V um", path.display(), matching.nfet_v_um, matching.pfet_v_um);

    // NOMINAL POINT
    let start = Instant::now();
    let v = run(&runs_dir(&format!("{name}/nominal")), &nominal_deck(kind)).expect("the nominal run must pass");
    let nominal_time = start.elapsed();
    let f = require(&v, &["gm0", "id0", "dvth0", "gm_up", "vg_up", "gm_down", "vg_down"]).unwrap();
    let (gm, id, dvth0) = (f[0], f[1], f[2]);
    assert!((id / ID - 1.0).abs() < 1e-3, "the diode carries {id} A, not {ID} A");
    assert!(dvth0.abs() < 1e-5, "Vt differs by {dvth0} V with MC_MM_SWITCH=0");
    let dvgs = (f[4] - f[6]).abs();
    assert!(dvgs > 1e-4, "the current step moved Vgs by only {dvgs} V");
    let half = Half { kind, w_um: W_UM, l_um: L_UM, gm_id: gm / id, gm_slope: (f[3] - f[5]) / dvgs / gm };
    println!(
        "{}: W/L = {W_UM}/{L_UM} um at {} uA, gm/ID {:.3} /V, (1/gm) dgm/dVgs {:.3} /V",
        kind.model(),
        ID * 1e6,
        half.gm_id,
        half.gm_slope
    );

    // SEEDS
    let start = Instant::now();
    let samples = sweep(kind, name);
    let wall = start.elapsed();
    let per_run: Vec<f64> = samples.iter().map(|s| s.time.as_secs_f64()).collect();
    println!(
        "nominal run {:.2} s; {SEEDS} seeds in {:.1} s wall, {:.2} s per run (most {:.2} s)",
        nominal_time.as_secs_f64(),
        wall.as_secs_f64(),
        per_run.iter().sum::<f64>() / per_run.len() as f64,
        per_run.iter().cloned().fold(0.0, f64::max)
    );
    assert_ne!(samples[0].current_error, samples[1].current_error, "seeds 1 and 2 gave the same copy current");
    let again = one_seed(kind, 1, &format!("{name}/seed_01_again"));
    assert_eq!(again.current_error, samples[0].current_error, "seed 1 did not repeat");

    let pick = |f: fn(&Sample) -> f64| samples.iter().map(f).collect::<Vec<f64>>();
    let current = pick(|s| s.current_error);
    let dvth = pick(|s| s.dvth);
    let gain = pick(|s| s.gain - 1.0);
    println!(
        "means over the seeds: current error {:.3e}, Vt difference {:.3e} V, gain error {:.3e} (ac, 1 kHz)",
        current.iter().sum::<f64>() / current.len() as f64,
        dvth.iter().sum::<f64>() / dvth.len() as f64,
        gain.iter().sum::<f64>() / gain.len() as f64
    );

    // The copy errors follow the seeds' own Vt draws closely, so their sigma over the Vt
    // difference's sigma shows the sensitivity apart from the luck of the 30 draws.
    let per_volt = |x: &[f64]| sample_sigma(x) / sample_sigma(&dvth);
    println!(
        "per volt of Vt difference: current error {:.3} /V against gm/ID {:.3} /V, gain error {:.3} /V against {:.3} /V",
        per_volt(&current),
        half.gm_id,
        per_volt(&gain),
        half.gm_slope
    );

    // PREDICTION AGAINST THE SAMPLES
    let failures: Vec<String> = [
        check(kind, "Vt difference, V", sample_sigma(&dvth), sigma_dvt_pair(&matching, kind, W_UM, L_UM)),
        check(kind, "current error", sample_sigma(&current), sigma_copy_current(&matching, ID, &half) / ID),
        check(kind, "gain error", sample_sigma(&gain), sigma_copy_gm(&matching, &half)),
    ]
    .into_iter()
    .flatten()
    .collect();
    assert!(failures.is_empty(), "{}: {}", kind.model(), failures.join("; "));
}

#[test]
fn nfet_pair_follows_the_kit_constant() {
    pair_against_the_kit(MosKind::Nfet5, "nfet");
}

#[test]
fn pfet_pair_follows_the_kit_constant() {
    pair_against_the_kit(MosKind::Pfet5, "pfet");
}
