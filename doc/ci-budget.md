# CI budget

The specification gives CI 60 minutes on 2 cores, measured as
`git clone . ../ci-check && cd ../ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`.
We project the whole of CI for the four configurations (cf, biquad, frontend, afe) from seconds a
run measured at each stage, and we keep the projection under that figure by making runs cheaper,
never by dropping rows, points or samples.

## Where the time of a run goes

A signoff run is one ngspice process on one point or sample. Its time is spent in three places:

- expanding the kit's device subcircuits. Each nfet_g5v0d10v5 and pfet_g5v0d10v5 instance carries
  its own copies of the binned models, and ngspice's expansion time grows faster than the device
  count (measured on the follower decks, one core, tt, 27 C, 3.3 V, extracted: 6 instances of the
  followers 8.4 s, 12 instances 23.5 s, 21 instances 119.3 s, from `rusage everything`);
- the operating point, about 0.2 s a follower instance with gmin stepping;
- the analyses (ac points, transient steps), which grow linearly with the circuit.

So a deck pays most for the number of instances it holds. The follower's `ac` deck therefore holds
one instance of each cell and applies its fixtures one after the other with `alter` (X driven, X
loaded with 10 pF, each output driven alone, AVDD driven, 20 kohm at X, EN low). A deck with every
fixture on its own instance and its own AVDD source, one ac sweep carrying signal and supply
responses side by side, was built first and took 182 s a run against 7 s, because it held 21
instances.

## Seconds a run

One point (tt, 27 C, 3.3 V, extracted cf1, cf2 and cf3), `ngspice -b` alone on one core with one
thread:

| deck | instances | s a run |
|---|---|---|
| `ac` (operating point, power-down, alpha, bandwidth, peaking, Rx, Rz, X and Z supply injection) | 3 | 7.1 |
| `tran` (THD, 5 periods at TMAX 20 ns) | 3 | 9.1 |
| replaced: `op` + `ac` + `psr` of the three-deck set | 6 + 12 + 6 | 6.5 + 20.1 + 6.9 = 33.5 |
| first merged `ac`, every fixture its own instance | 21 | 182 |

Inside CI, with two runs at a time on the two cores, the run folders give 6.75 s a run for `ac`
(76 runs, 4.6 to 8.3 s) and 8.5 s for `tran` (45 runs), against 3.8 + 11.3 + 4.0 s for the three
decks they replace and 11.8 s for the former `thd` deck (run folders of the two CI runs below).

The merged deck prints what the three decks printed. At tt, 27 C, 3.3 V every figure agrees to the
printed digits but two, whose operating point is solved in a different circuit (one instance a cell,
with X tied to VREF through 1e15 ohm and a 0 F capacitor for the later fixtures), so that Newton
stops at a slightly different point inside ngspice's tolerances: pd_iq moves by at most 8.4 fA
(6.86381e-05 to 6.86465e-05 uA, under the 1 pA abstol) and one rz_mohm by 1e-5 relative (58.732
to 58.733 Mohm). Over the 45 points and 30 samples of the sign-off, every row's worst figure is the
same, except rz (46.449 to 46.450 Mohm at fs, 125 C, 3.0 V).

## Wall time of CI, measured

| run | commit | wall, s | spec, s | faults, s | result |
|---|---|---|---|---|---|
| before this stage | 59e6cef | 1265 (21.1 min) | 950 | 255 | make stopped at the lock check (the lock had changed), pending not printed |
| one `ac` deck a point, `tran`, fault on alpha_typ | 811f581 | 527 (8.8 min) | 465 | 16 | SIGNOFF OPEN, 15 of 19 spec items met |
| the bias check in `make test` | bff0bc2 | 636 (10.6 min) | 534 | 17 | SIGNOFF OPEN, 15 of 19 spec items met |
| stage 1: equations, ideal-follower runs, resistor tests | 141d786 | 725 (12.1 min) | 596 | 24 | SIGNOFF OPEN, 15 of 19 spec items met |
| gm/ID tables and table-sized followers | d7a4c24 | 805 (13.4 min) | 568 | 40 | SIGNOFF FAIL at the lock check (a pending row off the locked list, moved under its stage's key after this run); spec 15 of 19 met |
| the same, lock row fixed | 28b963b | 816 (13.6 min) | 596 | 42 | SIGNOFF OPEN, 15 of 19 spec items met |
| stage 4: macromodels, core, model against ngspice | b630863 | 997 (16.6 min) | 615 | 44 | SIGNOFF OPEN, 15 of 19 spec items met |
| the two savings below | 7a176e4 | 921 (15.4 min) | 612 | 45 | SIGNOFF OPEN, 15 of 19 spec items met |
| stage 5: cf2's amplifier, the zero, three own rows | 8d77cca | 1777 (29.6 min) | 1355 | 58 | SIGNOFF OPEN, 18 of 22 spec items met |

The runs shared the machine with other jobs on other cores. Stage 1 adds under 2 s of its own
(`make equations` on both specifications, about 0.05 s each, and the resistor tests, 1.6 s), and
we put the rest of the 89 s between those two runs, 62 s of it in the sign-off's spec runs
whose decks did not change, down to run-to-run spread on a shared machine.

The gm/ID stage adds about 80 s before the sign-off: `incufo gmid` ran 20 sweep decks in the
build (107 s of ngspice, about 54 s on two cores, almost all of it loading the kit's library; 10
decks and 27 s since both VDS values share a deck),
`incufo size` two operating points (about 14 s), and its tests sweep the tt tables again (17 s)
and run 62 mismatch seeds (7 s). The planted fault's copy keeps the build's tables (the sweep
depends on its own sources only) but sizes again, so the fault check grew from 24 to 40 s. The
next saving is to sweep both VDS values in one deck per device and condition, which halves the
library loads (about 27 s on two cores). The fault re-runs one point of the
`ac` deck on the faulty and on a clean copy (row alpha_typ), where it ran row alpha at 45 points
before.

## Stage 5: cf2's larger amplifier

cf2's pairs, tails and X-side mirrors grew five times, and every mirror is built of one-finger bias
units, so cf2 went from 110 to 267 devices (365 after extraction, where fingers are separate
instances). The `ac` deck also gained the fixture with the biquad's X loads (81 points). One point,
tt, 27 C, 3.3 V, extracted, `ngspice -b` alone on one core:

| deck | before stage 5, s | stage 5, s | of which load, expansion and operating point, s |
|---|---|---|---|
| `ac` | 7.1 | 27.1 | 9.4 |
| `tran` | 9.1 | 25.6 | 9.4 |

The rest of an `ac` run is about 45 ms a frequency point for the three cells. Starting the two
full sweeps at 10 kHz instead of 1 kHz changes no printed figure by more than 1e-6 relative and is
taken. Ten points a decade would save about a quarter of the `ac` run, but reads the peakings up to
0.013 dB low, so it is not taken. The sign-off's spec check took 454 s on six cores (signoff run of
the stage 5 tree, against 420 s on the tree before the last change of the capacitor), which puts it
near 25 minutes on two cores; the CI run of commit 8d77cca took 1355 s for it and 29.6 minutes in
all.

## Projection for the four configurations

Each configuration runs its `ac` deck at 45 points and 30 samples (75 runs) and its `tran` deck at
45 points, plus 30 samples where a tran row has an `_mc` twin (biquad and afe). The biquad's and the
front end's seconds a run are estimates, scaled from the follower's measured runs by their device
counts, and must be replaced by measured figures as each deck is built.

| configuration | ac runs x s | tran runs x s | CPU, s | wall on 2 cores, min |
|---|---|---|---|---|
| cf (measured a run, stage 5; whole `.ci/run` at 8d77cca 29.6 min) | 75 x 27 | 45 x 26 | 3200 | 27 |
| biquad (one instance, about 750 kit devices with stage 5's cf2) | 75 x 35 | 75 x 40 | 5600 | 47 |
| frontend (rgc, VSET swept inside the deck) | 75 x 3 | 45 x 5 | 450 | 4 |
| afe (rgc and biquad) | 75 x 37 | 75 x 42 | 5900 | 49 |
| biquad and afe faults (one point each, faulty and clean copy, rebuild and extraction) | | | | 6 |
| total | | | | about 135 |

The biquad estimate assumes what the follower decks showed: its `ac` deck holds one biquad
instance and takes its fixtures in turn, and its `tran` deck runs the start-up and the THD fixtures
as two transients of one instance, each from its own sources set by `alter` (the start-up transient
ramps AVDD from zero and keeps its quiet tail, the THD transient starts from a fresh operating
point). Two biquad instances in one deck would cost about three times the expansion time of one.

The projection no longer fits the 60 minutes: stage 5 more than doubled it. Most of the growth is
cf2's bias units, about 200 one-finger devices in its tails and X-side mirrors. What would win
the time back, in order:

- cf2's mirrors built of larger units of their own (two or more fingers a unit, with a reference
  diode of the same unit), so that cf2 holds about as many devices as cf1. Its IBIAS current and
  the bias cell's reference for cf2 change with it, which stage 6 builds anyway.
- 10 ac points a decade where no measure needs 20 (the peak measures need a finer grid near the
  peak instead).
- one Z drive a fixture for all three cells in the macromodel extraction (3 ac runs instead of 6).
- THD over fewer periods after the operating point.

The biquad and afe estimates scale the follower's measured seconds by device count, with the
expansion time growing faster than the count; they are the least certain rows of the table.
