# CI budget (design review DR-10)

Budget: 120 min for CI; the plan's target 75 min on 2 cores (`taskset -c 0,1 bash .ci/run`).

## Seconds per run, measured

One `signoff sim` run at one point (tt, 27 C, 3.3 V, extracted netlists of all three cells, one
ngspice thread), wall time including signoff's own work, with another job on the machine:

| bench | what it holds | s a run |
|---|---|---|
| op | 6 instances, one operating point | 10.5 |
| ac | 12 instances, 1 kHz to 2 GHz, 20 points a decade | 18.1 |
| psr | 6 instances, ac | 14.1 |
| thd | 3 instances, 5 periods at TMAX 20 ns | 22.7 |

The same decks on the stand-in cells of the first sketch (about 40 devices a cell) took 1.2 to 2.0 s:
the time now goes into expanding the kit's device subcircuits (about 150 instances a cell, the bias
mirrors as one-finger units) and into the operating point, which needs gmin stepping.

## Runs of `signoff run signoff/cf.toml`

| check | runs | CPU s (from the one-point figures) |
|---|---|---|
| spec: op 45 + 30 samples, ac 45 + 30, psr 45, thd 45 | 240 | 3790 |
| faults: cf1_z1_wrong_sense re-runs row alpha (ac, 45 points) on the faulty copy and on a clean copy, plus a rebuild | 90 | 1630 + build |
| drc, lvs, pex, lef, lock, rebuilt | - | about 30 |
| total | 330 | about 5450 from the one-point figures (91 CPU-min); measured in CI: 1297 s of wall on 2 cores, below |

Three decks a point (op, ac, psr), not one as DR-10 asks: the locked rows name their figures by
bench (op.iq_cf1_ua, ac.alpha, psr.x_mv_per_v), so one bench cannot print all three.

## Wall time of CI, measured

| run | commit | wall, s | of which spec, s | faults, s | conditions |
|---|---|---|---|---|---|
| `git clone . ../ci-check && cd ../ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` | c08b4af | 1842 (30.7 min) | 1368 | not read | another design job on the other cores |
| the same | 7146bb6 | 1351 (22.5 min) | 1052 | 245 | alone on the machine |

In the CI run alone on the machine the spec check's 240 runs took 1052 s on 2 cores: 8.8 s a run,
less than the one-point figures above (which carry signoff's set-up and another job). The faults
check (rebuild, then row alpha at 45 points on the faulty and on a clean copy) took 245 s.

## Projection for the four configurations

At the measured 8.8 s a run on 2 cores (4.4 s of wall a run), with the run counts of the plan
(section 6), and cf as measured:

| configuration | runs | wall on 2 cores, min |
|---|---|---|
| cf (measured: build, tests, signoff run, faults) | 330 | 22.5 |
| biquad (its decks hold three followers: expect more a run) | 210 | 15 |
| frontend | 165 | 12 |
| afe | 210 | 15 |
| faults of the later stages | 90 | 7 |
| total | 1005 | about 72, under the 75 min plan and the 120 min budget |

The margin is small: a biquad run holds three followers and their passives, so its runs will be
slower than cf's. What would win time back: fewer ac points (10 a decade), a fault that re-runs one
corner rather than 45 points, the THD run at the rows' corners only.
