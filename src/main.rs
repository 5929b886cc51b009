use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(name = "incufo", about = "Sizes and draws current-mode filters on SKY130 at 3.3 V")]
struct Cli {
    #[command(subcommand)]
    command: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Writes the netlist, GDS and LEF of every follower into OUT, extracts their macromodels at tt,
    /// 27 C, 3.3 V, and writes the biquad's netlist and drawn passives from them (the main job).
    Build {
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// A TOML file whose keys override the follower's built-in sizes (keys of circuits::cf::Sizes).
        #[arg(long)]
        sizes: Option<PathBuf>,
        /// Writes the netlists, design tables, macromodels and the biquad, without GDS or LEF, for quick
        /// simulation while sizing.
        #[arg(long)]
        netlist_only: bool,
        /// Writes the followers' views alone, without their macromodels and the biquad: what a
        /// follower's planted fault needs, whose wrong cell may fail the macromodel extraction.
        #[arg(long)]
        followers_only: bool,
    },
    /// Prints f0, Q0, H0, the bandwidth and the sensitivities of a filter specification, writes
    /// its five responses (CSV) and their Bode plot (SVG) under OUT/equations/NAME/, and checks an
    /// ngspice run of the biquad with ideal followers against the equations.
    Equations {
        /// The filter specification (TOML), e.g. specs/onchip_1mhz.toml.
        spec: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// The biquad's limits, for the f0 centring window.
        #[arg(long, default_value = "signoff/biquad.limits.toml")]
        limits: PathBuf,
    },
    /// Sweeps the kit's 5 V MOS devices in ngspice and writes their gm/ID tables into OUT.
    Gmid {
        #[arg(long, default_value = "build/gmid")]
        out: PathBuf,
        /// ngspice runs at a time (one thread each).
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
    /// Sizes the three followers from gm/ID targets and the tables, checks the headroom at ss,
    /// -40 C, 3.0 V, and writes OUT/cf/design.toml, which `incufo build --sizes` reads.
    Size {
        #[arg(long, default_value = "specs/cf_sizing.toml")]
        targets: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        /// The followers' limits, for the offset row the copies are sized from.
        #[arg(long, default_value = "signoff/cf.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Extracts each follower's macromodel (Rx with its pole and C at X, current gains, Rz, Cz) from
    /// an ngspice run of the schematic netlists at one condition, into OUT/CELL/macromodel.toml.
    Model {
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 27.0)]
        temp: f64,
        #[arg(long, default_value_t = 3.3)]
        vdd: f64,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Compares the core's nodal model (macromodels extracted at the condition, the drawn values of
    /// DESIGN) with an ngspice .ac of the core on every output; prints the errors and f0, Q0, HP and
    /// notch of both.
    Versus {
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        #[arg(long, default_value = "build/biquad_core/design.toml")]
        design: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 27.0)]
        temp: f64,
        #[arg(long, default_value_t = 3.3)]
        vdd: f64,
        #[arg(long, default_value = "build/versus")]
        work: PathBuf,
    },
    /// The resistor-level study: macromodels at the 45 points (cached in WORK/points), the core at
    /// R = 25 to 45 kohm through the nodal model, window 5, the swing bound and the 10 MHz chain.
    Level {
        /// The build folder that holds netlist/ and biquad_core/design.toml.
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "build/level")]
        work: PathBuf,
        /// ngspice runs at a time (one thread each).
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
    /// Draws the biquad core (cf1, cf2, cf3, R1, R2, C1, C2) from a specification's resistor level,
    /// the followers' macromodels (their Rx is taken off R1 and R2) and the f0 centring window.
    Core {
        #[arg(long, default_value = "specs/biquad_1mhz.toml")]
        spec: PathBuf,
        /// The folder that holds CELL/macromodel.toml.
        #[arg(long, default_value = "build")]
        models: PathBuf,
        #[arg(long, default_value = "signoff/biquad.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/cf/design.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Checks the quiescent drain current of every biased device of the netlists in NETLISTS
    /// against its design current (tt, 27 C, 3.3 V); fails when any is outside its band.
    Bias {
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        /// The folder the ngspice run is made in, made anew.
        #[arg(long, default_value = "build/bias")]
        work: PathBuf,
        /// The sizes file the netlists were built with, if any.
        #[arg(long)]
        sizes: Option<PathBuf>,
        /// Prints every device, not only each cell's worst and those outside.
        #[arg(long)]
        all: bool,
    },
    /// Checks power-down on the netlists in NETLISTS: with EN low every clamped net within 50 mV of
    /// its rail at tt 27 C 3.3 V, ss -40 C 3.0 V and ff 125 C 3.6 V, and every biased device cut; the
    /// followers on their own fixture, then the bias cell and the followers inside biquad.spice.
    Powerdown {
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        /// The folder the ngspice runs are made in, one folder a point.
        #[arg(long, default_value = "build/powerdown")]
        work: PathBuf,
        /// The sizes file the netlists were built with, if any.
        #[arg(long)]
        sizes: Option<PathBuf>,
        /// ngspice runs at a time (one thread each).
        #[arg(long, default_value_t = 1)]
        jobs: usize,
    },
    /// Checks the saturation margin |Vds| - |Vdsat| of every device that must be saturated, at 3.0 V
    /// on the five processes at -40 and 125 C (schematic): the followers on their own fixture, then
    /// the bias cell and the followers inside biquad.spice; fails under 50 mV.
    Sat {
        #[arg(long, default_value = "build/netlist")]
        netlists: PathBuf,
        /// The folder the ngspice runs are made in, one folder a point, made anew.
        #[arg(long, default_value = "build/sat")]
        work: PathBuf,
        /// The sizes file the netlists were built with, if any.
        #[arg(long)]
        sizes: Option<PathBuf>,
        /// ngspice runs at a time (one thread each).
        #[arg(long, default_value_t = 2)]
        jobs: usize,
        /// Prints every device's margin at every point.
        #[arg(long)]
        all: bool,
    },
}

use incufo::files::write_atomic;

fn sizes(path: Option<&Path>) -> Result<incufo::circuits::cf::Sizes> {
    Ok(match path {
        None => incufo::circuits::cf::Sizes::default(),
        Some(p) => {
            let text = std::fs::read_to_string(p).with_context(|| format!("reading {}", p.display()))?;
            incufo::sizing::command::sizes_from_design(&text)
                .with_context(|| format!("{}: not a table of follower sizes", p.display()))?
        }
    })
}

fn build(out: &Path, sizes_file: Option<&Path>, netlist_only: bool, followers_only: bool) -> Result<()> {
    let z = sizes(sizes_file)?;
    let mut wrote = Vec::new();
    let cells = incufo::circuits::cf::cells(&z)?;
    let template = Path::new("benches/cf/ac.sp");
    let deck = std::fs::read_to_string(template).with_context(|| format!("reading the deck {}", template.display()))?;
    let ac = out.join("bench").join("cf_ac.sp");
    let deck = incufo::benches::with_nodesets(&deck, &cells).with_context(|| template.display().to_string())?;
    write_atomic(&ac, deck.as_bytes())?;
    wrote.push(ac);
    for cell in &cells {
        let c = &cell.subckt;
        println!("incufo: {} ({} devices, outputs {})", c.name, c.devices.len(), cell.polarity_text());
        let netlist = out.join("netlist").join(format!("{}.spice", c.name));
        write_atomic(&netlist, incufo::circuits::netlist_file(c).as_bytes())?;
        let design = out.join(&c.name).join("design.toml");
        write_atomic(&design, incufo::circuits::design_table(c).as_bytes())?;
        if netlist_only {
            wrote.extend([netlist, design]);
            continue;
        }
        let drawn = incufo::layout::draw(c).with_context(|| format!("drawing {}", c.name))?;
        let gds = out.join("gds").join(format!("{}.gds", c.name));
        let tmp = gds.with_extension("gds.part");
        std::fs::create_dir_all(gds.parent().unwrap())?;
        drawn.write_gds(&tmp)?;
        std::fs::rename(&tmp, &gds)?;
        let lef = out.join("lef").join(format!("{}.lef", c.name));
        let tmp = lef.with_extension("lef.part");
        std::fs::create_dir_all(lef.parent().unwrap())?;
        drawn.write_lef(&tmp)?;
        let body = std::fs::read_to_string(&tmp)?;
        std::fs::remove_file(&tmp)?;
        let text = format!("# Generated by incufo build (src/layout); do not edit, rebuild.\n{body}");
        write_atomic(&lef, text.as_bytes())?;
        println!(
            "incufo: {} drawn, {:.2} x {:.2} um",
            c.name,
            drawn.width_um(),
            drawn.height_um()
        );
        wrote.extend([netlist, design, gds, lef]);
    }

    if followers_only {
        for p in wrote {
            println!("wrote {}", p.display());
        }
        return Ok(());
    }

    // BIQUAD
    // The passives take the followers' Rx off R1 and R2, so the macromodels come from the netlists
    // just written and never from an earlier build's.
    wrote.extend(models(&out.join("netlist"), out, TYPICAL)?);
    let bias = incufo::circuits::bias::cell(&incufo::circuits::bias::BiasSizes::default()).context("the bias cell")?;
    let (paths, text, drawn) = incufo::circuits::biquad::build(out, &cells, &bias, Path::new(BIQUAD_SPEC), out, Path::new(BIQUAD_LIMITS))?;
    print!("{text}");
    wrote.extend(paths);
    let template = Path::new("benches/biquad/ac.sp");
    let deck = std::fs::read_to_string(template).with_context(|| format!("reading the deck {}", template.display()))?;
    let nets = incufo::circuits::biquad::inner_nets(&bias, &cells, &drawn)?;
    let deck = incufo::benches::with_instance_nodesets(&deck, incufo::circuits::biquad::NAME, &nets).with_context(|| template.display().to_string())?;
    let ac = out.join("bench").join("biquad_ac.sp");
    write_atomic(&ac, deck.as_bytes())?;
    wrote.push(ac);

    for p in wrote {
        println!("wrote {}", p.display());
    }
    Ok(())
}

const TYPICAL: incufo::sizing::headroom::Condition<'static> = incufo::sizing::headroom::Condition { corner: "tt", temp_c: 27.0, vdd: 3.3 };
const BIQUAD_SPEC: &str = "specs/biquad_1mhz.toml";
const BIQUAD_LIMITS: &str = "signoff/biquad.limits.toml";

/// The followers' macromodels at `at` from the netlists in `netlists`, into OUT/CELL/macromodel.toml.
fn models(netlists: &Path, out: &Path, at: incufo::sizing::headroom::Condition) -> Result<Vec<std::path::PathBuf>> {
    let work = out.join("model").join(format!("{}_{}_{}", at.corner, at.temp_c, at.vdd));
    let e = incufo::nonideal::extract::run(netlists, &work, at)?;
    let mut wrote = Vec::new();
    for f in &e.followers {
        let path = out.join(&f.name).join("macromodel.toml");
        write_atomic(&path, f.to_toml()?.as_bytes())?;
        println!("{}: Rx {:.0} ohm, pole {:.1} MHz, Cx {:.3} pF; wrote {}", f.name, 1.0 / f.g_x, f.wp_x / 6.283185307179586e6, f.c_x * 1e12, path.display());
        wrote.push(path);
    }
    print!("{}", e.table());
    Ok(wrote)
}

/// Runs the bias check; the table goes to WORK/table.txt as well.
fn bias(netlists: &Path, work: &Path, sizes_file: Option<&Path>, all: bool) -> Result<bool> {
    let z = sizes(sizes_file)?;
    let cells = incufo::circuits::cf::cells(&z)?;
    let verdict = incufo::bias::check(&cells, &z, netlists, work)?;
    report(work, &verdict.table(), &verdict.summary(), all)?;
    Ok(verdict.pass())
}

/// Writes a check's table to WORK/table.txt, prints it when asked, and prints the summary.
fn report(work: &Path, table: &str, summary: &str, all: bool) -> Result<()> {
    std::fs::write(work.join("table.txt"), table)?;
    if all {
        print!("{table}");
    }
    print!("{summary}");
    Ok(())
}

/// Runs the power-down check; the summary goes to WORK/summary.txt as well.
fn powerdown(netlists: &Path, work: &Path, sizes_file: Option<&Path>, jobs: usize) -> Result<bool> {
    let cells = incufo::circuits::cf::cells(&sizes(sizes_file)?)?;
    let mut verdict = incufo::powerdown::check(&cells, netlists, work, jobs)?;
    let bias = incufo::circuits::bias::cell(&incufo::circuits::bias::BiasSizes::default()).context("the bias cell")?;
    verdict.merge(incufo::powerdown::check_biquad(&bias, &cells, netlists, work, jobs)?)?;
    let summary = verdict.summary();
    std::fs::write(work.join("summary.txt"), &summary)?;
    print!("{summary}");
    Ok(verdict.pass())
}

/// Runs the saturation check; the table of every margin goes to WORK/table.txt as well.
fn sat(netlists: &Path, work: &Path, sizes_file: Option<&Path>, jobs: usize, all: bool) -> Result<bool> {
    let z = sizes(sizes_file)?;
    let cells = incufo::circuits::cf::cells(&z)?;
    let points = &incufo::sat::POINTS;
    let mut verdict = incufo::sat::check(&cells, z.ib, netlists, work, points, jobs)?;
    let bias = incufo::circuits::bias::cell(&incufo::circuits::bias::BiasSizes::default()).context("the bias cell")?;
    verdict.merge(incufo::sat::check_biquad(&bias, &cells, netlists, work, points, jobs)?)?;
    report(work, &verdict.table(), &verdict.summary(), all)?;
    Ok(verdict.pass())
}

/// Exits 1 when a check fails or could not run; a check that could not run says so.
fn judged(check: &str, verdict: Result<bool>) -> Result<()> {
    match verdict {
        Ok(true) => Ok(()),
        Ok(false) => std::process::exit(1),
        Err(e) => {
            println!("{check}: FAIL the check did not run: {e:#}");
            std::process::exit(1)
        }
    }
}

fn main() -> Result<()> {
    match Cli::parse().command {
        Cmd::Gmid { out, jobs } => {
            for p in incufo::gmid::sweep::run(&out, jobs)? {
                println!("wrote {}", p.display());
            }
            Ok(())
        }
        Cmd::Model { netlists, corner, temp, vdd, out } => {
            models(&netlists, &out, incufo::sizing::headroom::Condition { corner: &corner, temp_c: temp, vdd })?;
            Ok(())
        }
        Cmd::Level { build, work, jobs } => {
            print!("{}", incufo::nonideal::level::study(&build, &work, jobs)?);
            Ok(())
        }
        Cmd::Versus { netlists, design, corner, temp, vdd, work } => {
            let at = incufo::sizing::headroom::Condition { corner: &corner, temp_c: temp, vdd };
            let point = incufo::nonideal::versus::run(&netlists, &design, &work, at)?;
            print!("{}", incufo::nonideal::versus::table(std::slice::from_ref(&point)));
            Ok(())
        }
        Cmd::Core { spec, models, limits, design, out } => {
            print!("{}", incufo::circuits::biquad_core::build(&spec, &models, &limits, &design, &out)?);
            Ok(())
        }
        Cmd::Size { targets, tables, limits, out } => {
            print!("{}", incufo::sizing::command::run(&targets, &tables, &limits, &out)?);
            Ok(())
        }
        Cmd::Equations { spec, out, limits } => match incufo::filter::report::run(&spec, &out, &limits) {
            Ok(true) => Ok(()),
            Ok(false) => std::process::exit(1),
            Err(e) => {
                println!("equations: FAIL {e:#}");
                std::process::exit(1)
            }
        },
        Cmd::Build { out, sizes, netlist_only, followers_only } => build(&out, sizes.as_deref(), netlist_only, followers_only),
        Cmd::Bias { netlists, work, sizes, all } => judged("bias", bias(&netlists, &work, sizes.as_deref(), all)),
        Cmd::Powerdown { netlists, work, sizes, jobs } => judged("powerdown", powerdown(&netlists, &work, sizes.as_deref(), jobs)),
        Cmd::Sat { netlists, work, sizes, jobs, all } => judged("sat", sat(&netlists, &work, sizes.as_deref(), jobs, all)),
    }
}
