use incufo::gmid::lookup::{self, gm_id_range};
use incufo::gmid::sweep::{self, CONDITIONS, LENGTHS_UM};
use incufo::gmid::table::{self, Table};
use incufo::netlist::MosKind;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;

const KINDS: [MosKind; 2] = [MosKind::Nfet5, MosKind::Pfet5];

fn out() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs/gmid")
}

/// The tables at tt, 27 C, swept once for all tests of this file. The other conditions are swept
/// by `incufo gmid` in the build, which fails on any run that fails.
fn swept() -> &'static Path {
    static SWEPT: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    let result = SWEPT.get_or_init(|| {
        let jobs = std::thread::available_parallelism().map_or(1, |n| n.get());
        let start = Instant::now();
        let paths = sweep::run_at(&out(), &CONDITIONS[..1], jobs).map_err(|e| format!("{e:#}"))?;
        let seconds = start.elapsed().as_secs_f64();
        let decks = sweep::sweeps(&KINDS, &CONDITIONS[..1]).len();
        println!("gmid: {decks} decks, {jobs} at a time, in {seconds:.1} s ({:.2} s per deck)", seconds / decks as f64);
        if paths.len() != KINDS.len() {
            return Err(format!("{} tables written, expected {}", paths.len(), KINDS.len()));
        }
        Ok(out())
    });
    result.as_deref().unwrap_or_else(|e| panic!("the gmid sweep failed: {e}"))
}

fn tt(kind: MosKind) -> Table {
    table::load(swept(), kind, "tt", 27.0).unwrap()
}

fn relative(a: f64, b: f64) -> f64 {
    if a == b { 0.0 } else { (a - b).abs() / a.abs().max(b.abs()) }
}

#[test]
fn every_table_is_written_and_loads() {
    assert_eq!((CONDITIONS[0].corner, CONDITIONS[0].temp_c), ("tt", 27.0));
    for kind in KINDS {
        for c in &CONDITIONS[..1] {
            let t = table::load(swept(), kind, c.corner, c.temp_c).unwrap();
            assert_eq!((t.kind, t.w_um, t.nf), (kind, 10.0, 1));
            assert_eq!(t.points.len(), LENGTHS_UM.len() * 2 * 331, "{:?} {c:?}", kind);

            // No gm/ID above q/kT, the weak-inversion limit; every branch reaches from below 1 /V to
            // above 13 /V.
            let limit = 1.602176634e-19 / (1.380649e-23 * (c.temp_c + 273.15));
            let most = t.points.iter().map(|p| p.gm_id_per_v).fold(f64::MIN, f64::max);
            assert!(most < limit, "{kind:?} {c:?}: gm/ID {most} /V above q/kT = {limit} /V");
            for l in LENGTHS_UM {
                for vds in sweep::VDS_V {
                    let (least, peak) = gm_id_range(&t, l, vds).unwrap();
                    assert!(least < 1.0 && peak > 13.0, "{kind:?} {c:?} L {l} VDS {vds}: {least}..{peak} /V");
                }
            }
        }
    }
    assert!(table::load(swept(), MosKind::Nfet5, "nokit", 27.0).is_err());
}

/// A library without the devices: every run fails, and so does the whole.
#[test]
fn a_failed_run_fails_the_sweep() {
    let dir = out().join("nokit");
    std::fs::create_dir_all(&dir).unwrap();
    let lib = dir.join("nokit.lib.spice");
    std::fs::write(&lib, "* no devices\n.lib tt\n.endl tt\n").unwrap();
    let all = sweep::sweeps(&KINDS, &CONDITIONS[..1]);
    assert_eq!(all.len(), 2);
    let e = sweep::run_sweeps(&lib, &dir, &all, 2).unwrap_err();
    let e = format!("{e:#}");
    assert!(e.contains("gmid run ") && e.contains("fet5_tt_27c: ") && e.contains("ngspice"), "{e}");
}

/// The drain is altered between the two sweeps of one deck: both files hold the VDS they are
/// named for, and the deck loads the library once.
#[test]
fn one_deck_sweeps_both_drain_voltages() {
    let runs = swept().join("runs");
    for kind in KINDS {
        let s = sweep::Sweep { kind, condition: CONDITIONS[0] };
        let dir = runs.join(s.name());
        let deck = std::fs::read_to_string(dir.join("deck.sp")).unwrap();
        assert_eq!(deck.matches(".lib ").count(), 1);
        assert_eq!(deck.matches("\nalter vd dc = ").count(), sweep::VDS_V.len() - 1);
        let points = sweep::read_run(&dir, &s).unwrap();
        assert_eq!(points.len(), sweep::VDS_V.len() * LENGTHS_UM.len() * 331);
        for vds in sweep::VDS_V {
            assert!(dir.join(sweep::data_file(vds)).is_file());
            assert_eq!(points.iter().filter(|p| p.vds_v == vds).count(), LENGTHS_UM.len() * 331);
        }

        // The drain matters: ID at VDS 1.5 V above ID at 0.3 V in strong inversion
        let id = |vds: f64| points.iter().find(|p| p.l_um == 0.5 && p.vds_v == vds && p.vgs_v == 2.0).unwrap().id_per_w_a_um;
        assert!(id(1.5) > id(0.3), "{kind:?}: {} against {} A/um", id(1.5), id(0.3));
    }
}

/// ID/W falls with L at a fixed gm/ID, and the nfet carries more than the pfet.
#[test]
fn figures_at_tt_27c() {
    let (n, p) = (tt(MosKind::Nfet5), tt(MosKind::Pfet5));
    for t in [&n, &p] {
        let (least, peak) = gm_id_range(t, 1.0, 1.5).unwrap();
        let b = lookup::bias(t, 10.0, 1.0, 1.5).unwrap();
        println!(
            "{} tt 27 C, L 1 um, VDS 1.5 V: gm/ID {least:.2}..{peak:.2} /V; at 10 /V ID/W {:.4e} A/um, VGS {:.3} V, VTH {:.3} V, gm/gds {:.1}, fT {:.3e} Hz, VDSAT {:.3} V, (1/gm) dgm/dVGS {:.2} /V",
            t.kind.model(),
            b.id_per_w_a_um,
            b.vgs_v,
            b.vth_v,
            b.gm_gds,
            b.ft_hz,
            b.vdsat_v,
            b.dgm_per_gm
        );
        let mut last = f64::INFINITY;
        for l in LENGTHS_UM {
            let id = lookup::id_per_w(t, 10.0, l, 1.5).unwrap();
            assert!(id < last, "{} L {l}: {id} A/um", t.kind.model());
            last = id;
        }
    }
    for l in LENGTHS_UM {
        let ratio = lookup::id_per_w(&n, 10.0, l, 1.5).unwrap() / lookup::id_per_w(&p, 10.0, l, 1.5).unwrap();
        assert!(ratio > 1.5 && ratio < 6.0, "L {l}: nfet over pfet ID/W {ratio}");
    }
}

/// The committed slice against one cut from a fresh sweep. A changed kit or sweep shows here;
/// the fresh slice is left in target/test-runs/gmid for review.
#[test]
fn slice_matches_the_committed_file() {
    let fresh = tt(MosKind::Nfet5).slice(&[1.0, 2.0], 1.5, 0.05).unwrap();
    let text = fresh.write();
    let written = out().join("gmid_slice.csv");
    std::fs::write(&written, &text).unwrap();
    let fresh = table::read(&text).unwrap();

    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gmid_slice.csv");
    let committed_text = std::fs::read_to_string(&path).unwrap();
    let committed = table::read(&committed_text).unwrap();
    assert_eq!(committed_text.lines().take(3).collect::<Vec<_>>(), text.lines().take(3).collect::<Vec<_>>());
    assert_eq!(committed.points.len(), 2 * 67);
    assert_eq!(fresh.points.len(), committed.points.len(), "fresh slice in {}", written.display());
    let names = table::COLUMNS;
    for (a, b) in fresh.points.iter().zip(&committed.points) {
        let (x, y) = (format!("{a:?}"), format!("{b:?}"));
        let pairs = [
            (a.l_um, b.l_um),
            (a.vds_v, b.vds_v),
            (a.vgs_v, b.vgs_v),
            (a.id_per_w_a_um, b.id_per_w_a_um),
            (a.gm_id_per_v, b.gm_id_per_v),
            (a.gm_gds, b.gm_gds),
            (a.ft_hz, b.ft_hz),
            (a.vth_v, b.vth_v),
            (a.vdsat_v, b.vdsat_v),
        ];
        for (k, (u, v)) in pairs.iter().enumerate() {
            assert!(relative(*u, *v) <= 1e-6, "{}: fresh {x}\ncommitted {y}\nfresh slice in {}", names[k], written.display());
        }
    }
}

/// One device as sized from the table, run on its own: drain current and gm of the operating point.
fn operating_point(kind: MosKind, w_um: f64, l_um: f64, vgs: f64, vds: f64, dir: &str) -> (f64, f64) {
    let lib = sweep::model_lib().unwrap();
    let sign = if kind.is_p() { -1.0 } else { 1.0 };
    let model = kind.model();
    let deck = format!(
        "gmid second opinion {model}\n.lib {} tt\n.temp 27\nvg g 0 {}\nvd d 0 {}\nXM1 d g 0 0 {model} L={l_um} W={w_um} nf=1 m=1\n.control\nset num_threads=1\nop\nlet id_op = @m.xm1.m{model}[id]\nlet gm_op = @m.xm1.m{model}[gm]\nprint id_op gm_op\n.endc\n.end\n",
        lib.display(),
        sign * vgs,
        sign * vds
    );
    let values = incufo::ngspice::run(&out().join("runs").join(dir), &deck).unwrap();
    let v = incufo::ngspice::require(&values, &["id_op", "gm_op"]).unwrap();
    (v[0], v[1])
}

/// 10 uA at gm/ID 8 /V and L 2 um, sized from the table and run as one device of the looked-up width
/// at the looked-up VGS. The width differs from the table's 10 um, so the kit's width terms enter.
#[test]
fn a_sized_point_runs_as_looked_up() {
    swept();
    for kind in KINDS {
        let t = tt(kind);
        let (id, gm_id, l, vds) = (10e-6, 8.0, 2.0, 1.5);
        let w = lookup::width_um(&t, id, gm_id, l, vds).unwrap();
        let vgs = lookup::vgs(&t, gm_id, l, vds).unwrap();
        let (id_op, gm_op) = operating_point(kind, w, l, vgs, vds, &format!("op_{}", if kind.is_p() { "pfet5" } else { "nfet5" }));
        let (id_gap, gm_gap) = (id_op / id - 1.0, gm_op / (gm_id * id) - 1.0);
        println!(
            "{}: W {w:.3} um, VGS {vgs:.4} V; ID {:.4} uA ({:+.2} %), gm {:.3} uS ({:+.2} %)",
            kind.model(),
            id_op * 1e6,
            id_gap * 100.0,
            gm_op * 1e6,
            gm_gap * 100.0
        );
        assert!(id_gap.abs() <= 0.03, "{}: ID {id_op} A against {id} A", kind.model());
        assert!(gm_gap.abs() <= 0.03, "{}: gm {gm_op} S against {} S", kind.model(), gm_id * id);
    }
}

/// gm/ID against the square law 2/(VGS - VTH) at L = 8 um and about 0.4 V of overdrive. The kit's
/// mobility degradation with vertical field makes ID grow slower than VOV^2, so the table sits
/// some 5 to 7 % below the square law (nearness to moderate inversion pulls the same way).
#[test]
fn strong_inversion_follows_the_square_law() {
    for kind in KINDS {
        let t = tt(kind);
        let p = t
            .points
            .iter()
            .filter(|p| p.l_um == 8.0 && p.vds_v == 1.5)
            .min_by(|a, b| ((a.vgs_v - a.vth_v - 0.4).abs()).total_cmp(&(b.vgs_v - b.vth_v - 0.4).abs()))
            .unwrap();
        let vov = p.vgs_v - p.vth_v;
        assert!((vov - 0.4).abs() <= 0.006, "{vov}");
        let square = 2.0 / vov;
        let gap = p.gm_id_per_v / square - 1.0;
        println!("{}: VGS {} V, VTH {:.3} V, gm/ID {:.3} /V, square law {square:.3} /V ({:+.1} %)", kind.model(), p.vgs_v, p.vth_v, p.gm_id_per_v, gap * 100.0);
        assert!(gap.abs() <= 0.25, "{}: gm/ID {} against {square}", kind.model(), p.gm_id_per_v);
    }
}
