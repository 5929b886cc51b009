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
- the operating point. Newton does not converge from the junction guesses in these cells, so every
  operating point falls back to gmin stepping (about 800 iterations for the three extracted
  followers, 0.8 to 0.9 s), and ngspice solves one before every `ac` and `tran` analysis;
- the analyses (ac points, transient steps), which grow linearly with the circuit.

So a deck pays most for the number of instances it holds and for the number of operating points
it solves. The follower's `ac` deck therefore holds
one instance of each cell and applies its fixtures one after the other with `alter` (X driven, X
loaded with 10 pF, each output driven alone, AVDD driven, 20 kohm at X, EN low). A deck with every
fixture on its own instance and its own AVDD source, one ac sweep carrying signal and supply
responses side by side, was built first and took 182 s a run against 7 s, because it held 21
instances.

## Seconds a run when the decks were merged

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

## The follower's decks at their budget

The plan gives the follower's decks a budget a run in seconds of a core inside CI on 2 cores (the
spec check's seconds x 2 / its runs): `ac` 10 s and `tran` 8 s. At 54ff95b a run took 12.7 and
13.8 s alone on a quiet core, and the spec check took 1403 s in CI. We measured where the time
goes with `rusage` after each analysis, one core, one thread, extracted cf1, cf2 and cf3 at tt,
27 C, 3.3 V, with the other cores loaded by other runs, and took the least of three runs:

| part of an `ac` run | before, s | after, s |
|---|---|---|
| reading the kit's library and expanding the devices | 1.4 | 1.3 |
| first operating point (gmin stepping) | 0.8 | 0.7 |
| nodesets from it and reset (a second expansion) | | 0.5 |
| 11 ac analyses, each with its own operating point | 11.2 | 1.6 |
| power-down operating point (EN low) | 0.1 | 0.1 |
| whole run, wall | 13.4 | 4.0 |

| part of a `tran` run | before, s | after, s |
|---|---|---|
| reading the kit's library and expanding the devices | 1.2 | 1.2 |
| operating point and transient | 13.5 (5 periods, 2508 steps) | 5.0 (1.2 periods) |
| whole run, wall | 14.5 | 6.2 |

The `ac` deck solved thirteen operating points, twelve of them with gmin stepping, and its
eleven sweeps cost about 0.1 s each once the operating point is known. ngspice solves the
operating point again before every analysis from the junction guesses (option noopac applies to
linear circuits only), so the deck now gives the later analyses that point as their guess:
`incufo build` writes `build/bench/cf_ac.sp` from `benches/cf/ac.sp` with a nodeset on every inner
net of each cell (113 nets), the deck sets them to the first operating point's solution and resets,
and every later operating point converges in about ten iterations (124 in all, against some 9000).
A nodeset only starts Newton; each point is still solved to ngspice's tolerances. Nodesets taken
from one point do not serve another (the tt solution as a guess at ss, -40 C, 3.0 V saves nothing),
so the deck takes them from its own first point. The first operating point skips Newton's plain
iterations (`optran 0 1 1`) and goes straight to gmin stepping: those iterations never converge in
these cells, and on the biquad core's deck they overflowed a resistor's expression at tt, -40 C,
3.6 V and fs, 27 C, 3.3 V, which voided those runs. That deck starts every operating point with gmin
stepping now and runs at all 45 points without an error (`signoff sim signoff/biquad_core.toml ac
--schematic --samples 0`).

The `tran` deck keeps TMAX at 20 ns and now runs 1.2 periods instead of 5, with `fourier` over the
last period. Over the 45 points every THD figure agrees with the 5-period run to 2e-7 relative, so
the outputs have settled before 2 us.

Over the 45 points and 30 samples of the sign-off every row's worst figure is the same as before
to the printed digits, except psr_x (0.20229 to 0.20233 mV/V); the largest change of any printed
value is in figures near zero (alpha_peak_open of a mismatch sample, 1.7e-5 to 0.9e-5 dB) and
otherwise within 0.1 % (x_mv_per_v of one sample), which is the solver's tolerance (`signoff run
signoff/cf.toml --only spec` on d959e98 and on the changed tree, compared value by value).

Inside CI (the run of bd11077 below), the run folders give 4.67 s a run for `ac` (76 runs,
3.5 to 6.4 s) and 6.80 s for `tran` (45 runs, 3.9 to 8.6 s), and the spec check's 348 s x 2 / 121
runs is 5.8 s: both decks are under their budget. Not taken: wider units for cf2's bias and tail
units (fewer devices, a reference branch of their own, DR-24); they would shorten every analysis
and stay the next saving for the biquad's decks, which hold the same three followers.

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
| stage 5, final | 54ff95b | 1794 (29.9 min) | 1403 | 74 | SIGNOFF OPEN, 18 of 22 spec items met |
| one operating point for the `ac` fixtures, THD over 1.2 periods, `make sat` at 10 points, `make powerdown` | bd11077 | 726 (12.1 min) | 348 | 40 | SIGNOFF OPEN, 18 of 22 spec items met |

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
45 points, plus 30 samples where a tran row has an `_mc` twin (biquad and afe). The follower's
seconds are those measured inside CI at bd11077; the others are the budgets a run of the plan,
section 6, until their decks are built and measured.

| configuration | ac runs x s | tran runs x s | CPU, s | wall on 2 cores, min |
|---|---|---|---|---|
| cf (measured inside CI, bd11077) | 75 x 4.7 | 45 x 6.8 | 660 | 5.5 |
| biquad (measured inside CI, 3bebe44, schematic) | 75 x 3.0 | 75 x 16.1 | 1432 | 11.9 |
| frontend (budget) | 75 x 4 | 45 x 4 | 480 | 4.0 |
| afe (budget) | 75 x 11 | 75 x 15 | 1950 | 16.3 |
| build, unit and integration tests, `make sat`, `make bias`, `make powerdown`, DRC, LVS, extraction (measured, bd11077) | | | | 5.6 |
| faults: cf (measured, 0.7 min), biquad and afe (one point each, faulty and clean copy, rebuild and extraction, estimate) | | | | 6.7 |
| total | | | | about 50 |

The sum of sign-off runs is 40.8 minutes on 2 cores, under the plan's 45, and the whole under 60.
The row for build and tests is what bd11077's CI run spent outside the sign-off's spec and
fault checks (726 - 348 - 40 s); it will grow with the biquad's own tests.

The biquad's `ac` deck holds the same three followers as the follower's deck, with the bias cell
and the passives, one instance taking its fixtures in turn, so the follower's measured 4.7 s is
its floor, provided it shares one operating point the same way (nodesets of every inner net of
the biquad). Its `tran` deck holds two transients, THD (as few periods of 100 kHz as the LP output
needs to settle) and start-up (a 10 us AVDD ramp, EN toggled, a quiet tail for "final", no longer
than the row's 20 us and a margin), each on its own supplies: at the follower's 0.4 s a
microsecond of transient with TMAX 20 ns, about 35 us of transient would take about 15 s, over the
14 s budget, so the start-up transient may take a larger TMAX where no measure needs 20 ns, and
cf2's wider units (DR-24) shorten every step. These are stage 6's to measure.

## Stage 6: the biquad on its schematic

`make test` now runs `signoff run signoff/biquad.toml` on the whole biquad's schematic (no layout
until stage 9), 75 runs of the `ac` deck and 75 of the `tran` deck. The CI run of commit 3bebe44
(`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME) took 1561 s (26.0 min): the
follower's spec check 356 s, its fault 47 s, the biquad's spec check 716 s, and about 442 s for the
build, the tests and the own checks.

| deck | s of a core a run inside CI | budget of the plan |
|---|---|---|
| biquad `ac` (nodesets on every inner net, as the follower's) | 3.0 | 10 |
| biquad `tran` (THD over 1.3 periods, then start-up: 10 us AVDD ramp and EN toggled, 56 us with Gear and trtol 1) | 16.1 | 14 |

The `ac` figure is the 114 s that its 75 runs took on two cores before the `tran` deck joined
(stage 6 development run); the `tran` figure is the rest of the 716 s. The `tran` deck is 2 s a run
over the plan's budget, because the start-up transient needs Gear integration and trtol 1: with the
trapezoidal rule the output currents ring by about 0.1 uA, as large as the settle band, and with
longer steps a Newton iterate can throw the nets inside R1 or R2 past 100 V, where the kit's
res_xhigh_po body turns into a negative resistance. The biquad's line of the projection is 3.1 min
under its budget all the same, because the `ac` deck is so much cheaper. `make sat` and `make
powerdown` also run the whole biquad (ten and three operating points) from commit c5a41b3 on. The
CI run of commit 3b226bb, which has them, took 1649 s (27.5 min): the follower's spec check 314 s,
its fault 43 s, the biquad's spec check 747 s, and about 545 s for the build, the tests and the own
checks.

## DVDD under AVDD

The biquad's `ac` deck runs its signal and AVDD fixtures once more at 3.3 V and twice more at
3.6 V, with DVDD 0.3 and 0.6 V under AVDD: an operating point from the deck's nodesets, a sweep of
401 points and one AVDD point each, in the same 75 runs. On the development machine of this change
a whole `ac` run at tt, 27 C, 3.6 V took 12.4 to 18.9 s of a core with the passes and without them
alike (three runs each, `ngspice -b` on signoff's run folder), so their cost is under the spread of
that machine. `tests/en_buffer.rs` now runs its transient of the whole biquad at three supply pairs,
as three tests that the test harness runs side by side on the two cores.

The CI run of commit 88894e1 on a clean clone with an empty HOME took 1238 s (20.6 min) on the
eight cores of that machine, not under `taskset`: the follower's spec check 152 s, its fault 60 s,
the biquad's spec check 417 s. It was not measured on two cores. The same machine gave the
biquad's whole sign-off 63.9 min of CPU on seven cores (`signoff run signoff/biquad.toml -j 7`), where
CI's run of 3bebe44 on two cores gave it 716 s of wall time (1432 s of CPU), so a run there took
about 2.7 times the CPU seconds of the machine that measured stage 6, with one more DVDD pass in
some runs, and its seconds are not comparable with the table above.
