# Incufo

Sizes and draws current-mode filters for sensor chips on SKY130 at 3.3 V (5 V devices). From a
filter specification it writes the ngspice netlist, the GDS and the LEF of a block, and proves the
block. The first blocks are the class-AB current followers cf1, cf2 and cf3 of the three-follower
universal biquad ("Current-Mode Universal Biquad Using Current Followers: A Minimal Realization",
Senani and Gupta).

## Commands

| command | what it does |
|---|---|
| `make build` | the main job: `incufo gmid` sweeps the kit's 5 V devices into gm/ID tables (`build/gmid/`), `incufo size` sizes the followers from them and `specs/cf_sizing.toml` (`build/cf/design.toml`, with the headroom at ss, -40 C, 3.0 V), and `incufo build` writes every follower's netlist, GDS and LEF into `build/`, extracts the followers' macromodels at tt, 27 C, 3.3 V (`build/cfN/macromodel.toml`), writes the biquad's netlist (`build/netlist/biquad.spice`), its drawn passives (`build/biquad/design.toml`) and its `ac` deck (`build/bench/biquad_ac.sp`), and prints the paths; `JOBS=N` runs N sweeps at a time |
| `make test` | what CI runs: unit and integration tests, the build, the equations on both filter specifications, the saturation, bias and power-down checks, `signoff run signoff/cf.toml` and `signoff run signoff/biquad.toml` (the whole biquad on its schematic until it is laid out), and the open items in `signoff/pending` (printed also when sign-off fails) |
| `make sat` | the saturation check (part of `make test`): `incufo sat` runs the operating point of the built netlists (schematic) at 3.0 V on the five processes at -40 and 125 C, the followers on their own fixture and then the whole biquad (`build/netlist/biquad.spice`, enabled, outputs at 1.5 V), one ngspice run a point each in `build/sat/`, `JOBS` at a time, prints the least \|Vds\| - \|Vdsat\| of each follower and of each instance inside the biquad (`biquad/Xbias`, `biquad/Xcf1`, ...) with its device and point, writes every device's margin to `build/sat/table.txt`, and fails when any device that must be saturated has less than 50 mV |
| `incufo equations SPEC` | f0, Q0, H0, bandwidth and the sensitivity table of a filter specification (`specs/*.toml`), the f0 centring window from the kit's resistor coefficients, the five responses as CSV and a Bode plot (SVG) under `build/equations/NAME/`, and an ngspice run with ideal followers checked against the equations; `make equations` runs both specifications |

`incufo build` (and `make core`, part of `make test`) draws the biquad core from
`specs/biquad_1mhz.toml` with the followers' Rx taken off R1 and R2, into
`build/netlist/biquad_core.spice` and `build/biquad_core/design.toml`, with C1 and C2 centred on f0
at tt, 27 C, 3.3 V by the nodal model and up to two ngspice runs of the core; `incufo core` draws it
again on its own. `make core-sim` runs the core's ac bench through
`signoff sim signoff/biquad_core.toml` on the schematic at tt 27 C 3.3 V, ss 125 C 3.0 V and ff -40 C 3.6 V,
and `make biquad-sim` runs the whole biquad's the same way through `signoff/biquad.toml`. `make level` runs the
resistor-level study over the 45 points (`incufo level`, about 430 s of ngspice, not in `make test`,
reading V_top from the runs of `make compliance`),
and `incufo versus` compares the core's nodal model with an ngspice run at one point.

`make followers` writes the followers' views alone (the build of a follower's planted fault), and
`make crossings` runs the biquad's ac bench at tt with the resistor and capacitor corners high and
low (not in `make test`).

`make powerdown` (part of `make test`) holds every net that a follower's power-down switches clamp
within 50 mV of its rail with EN low, at tt 27 C 3.3 V, ss -40 C 3.0 V and ff 125 C 3.6 V on the
schematic, on the followers' own fixture and inside the whole biquad, where the bias cell's clamped
nets are held as well. It checks on the netlists that every biased device of the followers and of
the bias cell is cut.

`make views` copies the fresh netlists and LEFs into `views/` (committed; signoff's `[[rebuilt]]`
compares them with each build). While sizing, `incufo build --netlist-only --sizes FILE` writes the
netlists with the follower's sizes overridden by a TOML file (keys of `Sizes` in `src/circuits/cf.rs`),
and `make bias` (part of `make test`) holds the quiescent current of every biased device of the built
netlists within a band of its design current at tt, 27 C, 3.3 V.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (Magic and the kit's KLayout deck), LVS (Magic and netgen), extraction, LEF, the specification's rows over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is still listed in `signoff/pending`. |
| ngspice 45 | benches (`benches/`), run by signoff and by the tests |
| Magic, netgen, KLayout (`$PYTHON_EXE` with the klayout module) | run by signoff |
| Rust (cargo) | the generator; crates from crates.io into a project-local `CARGO_HOME` |
| the sky130A kit under `$PDK_ROOT` | models, layers and rules |

## Layout of the repository

| path | holds |
|---|---|
| `specs/` | filter specifications (the paper's example, the 1 MHz on-chip biquad) and the followers' sizing targets (`cf_sizing.toml`) |
| `src/` | the generator: `spec.rs` (filter specifications), `filter/` (transfer functions, sensitivities, the ideal-follower check, the centring window, the Bode plot), `gmid/` (sweeps, tables, look-ups, mismatch), `sizing/` (the followers from the tables), `nonideal/` (the follower macromodel, its extraction from ngspice, the nodal solution and Appendix A's corrected forms, the comparison with ngspice), `netlist/` (typed SPICE), `sky130/` (kit facts), `layout/` (devices, routing, GDS, LEF), `circuits/` (the cells and the biquad core), `benches.rs` (decks written from the cells' device lists), `ngspice.rs` (batch runner and reader) |
| `signoff/` | configurations (`cf.toml`; `biquad.toml`, schematic only until the biquad is laid out; `biquad_core.toml` for the core's schematic runs; `biquad_crossings.toml` for `make crossings`), the locked `*.limits.toml` (the specification) and `pending` |
| `benches/cf/` | the follower's ngspice decks: `ac` (operating point, power-down, current gain, Rx, Rz and supply injection, one deck a point) and `tran` (THD). `incufo build` writes the `ac` deck that signoff runs into `build/bench/cf_ac.sp`, with a nodeset line for every inner net of each cell, so that the fixtures after the first share its operating point |
| `benches/biquad/` | the biquad's `ac` deck (`ac.sp`: supply current, power-down, offset, f0, Q0, gains, notch, allpass, AVDD and DVDD rejection, noise; the signal and AVDD fixtures again with DVDD 0.3 and 0.6 V under AVDD where DVDD stays in 3.0 to 3.6 V), which `incufo build` writes with its nodesets, its `tran` deck (`tran.sp`: LP THD, start-up from the AVDD ramp and from EN) and the core's `ac` deck (`core_ac.sp`) |
| `benches/tests/` | decks of known answer that test the benches' measuring lines |
| `tests/` | unit and integration tests; `tests/cases/` holds inputs the project wrote for its tests, `tests/fixtures/` files taken from elsewhere, `tests/faults/` planted faults (patches) that signoff's faults check applies to a copy, `tests/mutants/` mutations (patches) that the tests of the bias check, and in `sat/` and `powerdown/` those of the saturation and power-down checks, and in `startup/` those of the tran deck's start-up fixture, apply to a copy |
| `views/` | committed generated views: `netlist/`, `lef/` |
| `doc/` | `equations.md` (the biquad's equations and their checks), `biquad.md` (the core, its macromodel and the resistor level), `cf.md` (design of the follower), `design_review.rst` (the review table: each finding, its fix and the test or run that covers it), `ci-budget.md` |
