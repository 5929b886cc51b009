# Review table

Each finding of the design review of the plan (round 1) and of the second review of the plan, with the
test or run that shows it handled and its result. "not yet" names the stage of the plan (section 8,
order of work) that will show it.

## Round 1

| id | finding (short) | test or run that shows it handled | result |
|---|---|---|---|
| DR-1 | PSR paths of VREF, X2-X1 and the Z copies unguarded | cf psr bench at 45 points: psr_x and psr_z | psr_x 0.084..0.22 mV/V over 135 values, met; psr_z 0.13..9.9 nA/V over 270 values, unmet (extracted strays; pending). Extracted, `signoff run signoff/cf.toml` |
| DR-2 | X-side push-pull without the copies' cascodes | cf ac and psr benches: alpha and psr_z with the X side cascoded as every copy | alpha 0.99928..0.99997 (all outputs, 45 points), met; psr_z as DR-1. Extracted, `signoff run signoff/cf.toml` |
| DR-3 | Appendix A as printed is wrong on BP and HP | not yet: stage 4 (non-ideal model) | - |
| DR-4 | front-end rows equal to the biquad's | not yet: stage 9 (afe benches) | - |
| DR-5 | start-up band relative to an offset | not yet: stage 5 (biquad start-up bench) | - |
| DR-6 | power-down leaves gates floating | cf op bench, EN low: pd_iq at 45 points | pd_iq at most 0.0044 uA (sf, 125 C, 3.6 V) over 135 values, limit 0.3 uA, met. Extracted, `signoff run signoff/cf.toml` |
| DR-7 | r2_poly_short too small a cut | not yet: stage 7 (planted faults) | - |
| DR-8 | f0 from the BP peak errs by 1% | not yet: stage 2 (ideal-follower run) | - |
| DR-9 | output offset and headroom of large copies | cf op bench: iz_offset_mc over 30 samples; sat bench: least saturation margin at ss, -40 C, 3.0 V | least margin 81.9 mV at ND_Z1, every cell (`make sat`; ss, -40 C, 3.0 V; schematic); iz_offset_mc at most 1.14 uA over 180 values, limit 1.5 uA, met (extracted, `signoff run signoff/cf.toml`). The margin is a deck of its own, not in the op deck: it reads device internals, which extraction renames |
| DR-10 | CI over its budget | seconds per signoff run and the wall time of `taskset -c 0,1 bash .ci/run`: CI budget notes | seconds a run: op 10.5, ac 18.1, psr 14.1, thd 22.7 s at one point (extracted, tt 27 C 3.3 V); 8.8 s a run in CI. `taskset -c 0,1 bash .ci/run` on a clean clone: 1351 s (22.5 min), spec 1052 s, faults 245 s; projection for all four configurations about 72 min (CI budget notes). Three decks a point, not one: the locked rows name their figures by bench |
| DR-11 | f0 centring is the only lever | not yet: stage 5 (sizing report, f0_corners) | - |
| DR-12 | noise stretch too tight; stretch rows in pending | not yet: stage 5 (noise bench) | - |
| DR-13 | layout rule check must not count the substrate | not yet: stage 7 (layout rule check) | - |

## Second review of the plan

The cases of the second review, read against the plan and the specification; this table is the
project's review record, so they are entered here rather than in a separate review file.

| case | finding (short) | held for the plan? | where it is handled | result |
|---|---|---|---|---|
| 1 | a self-biased bias cell has a dead state; the start-up row compares each signal only with its own late mean, so a dead block settles and passes | yes | not built yet (bias cell, biquad and afe start-up benches): the rule (void the run unless final VREF is within 15 mV and final supply current within 10 % of the enabled operating point) stands in the pending rows biquad/afe/frontend startup | open, listed |
| 2 | the regulated-cascode stage with 10 pF at SENSOR is a second-order loop (Q about 6 at 200 uS, 126 MHz GBW) that peaks 16 dB, while its rows, benched without the 10 pF, pass | yes (arithmetic of the case checked: fn = 20 MHz, Q = 6.3) | not built yet (input stage): 10 pF at SENSOR in every rgc and afe bench and a 0.5 dB peaking limit in the rgc ac bench, in the pending rows frontend bw and afe hp_gain | open, listed |
| 3 | copying both push-pull devices to Z makes a - output; alpha as a magnitude passes a wrong sign | yes | followers: + outputs through crossed cascoded mirrors; the ac bench prints signed alpha = sense x Re(Iz/Ix); fault cf1_z1_wrong_sense (Z1 of cf1 built as -) in signoff/cf.toml | fixed for the followers: fault cf1_z1_wrong_sense caught by row alpha: -0.99997 at ss, -40 C, 3.6 V, 45 of 267 values outside (`signoff run signoff/cf.toml`, faults); biquad part (signed gain in its ac bench) in the pending row biquad hp_gain |
| 4 | only the op bench sweeps VSET, so the stage can clip at VSET = 1.2 V with every row passing | yes | not built yet (input stage): every rgc and afe bench runs VSET = 0.8, 1.0 and 1.2 V, in the pending rows of frontend gain, bw, zout, thd, psr, startup | open, listed |
