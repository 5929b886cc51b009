# cf1, cf2, cf3: class-AB current followers

The followers are sized by `incufo size` from gm/ID tables of the kit's devices (section Sizing from
gm/ID tables). The bias plan (unit current, unit counts, driver ratios), the capacitors and the
switches are the hand design's, in `Sizes::default()`. Generator: `src/circuits/cf.rs`;
`incufo build --sizes build/cf/design.toml` builds what the sizing wrote. The figures of the
sections after that one are from the hand sizes, from which the table-sized design differs by a
few percent of width (the rows of both are compared there). Runs named below:

| run | command | netlist |
|---|---|---|
| S | `signoff sim signoff/cf.toml BENCH --schematic [--corner C --samples 0 --at vdd=V --at temp=T]` | schematic |
| E | `signoff run signoff/cf.toml` (all rows, 5 corners x 9 points, 30 mismatch samples at tt) | extracted (C only) |
| H | `make sat`: `signoff sim signoff/cf_sat.toml sat --schematic --corner ss --samples 0 --at vdd=3.0 --at temp=-40` | schematic |
| O | run H's deck at the named point with the device table printed (`@m...[id,vgs,vds,vdsat,gm,cgg]`) | schematic |

## Sizing from gm/ID tables

`incufo gmid` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 in ngspice with the kit's combined library
(W = 10 um, one finger, L of 0.5, 0.75, 1, 2, 4 and 8 um, VGS 0 to 3.3 V in 10 mV steps, VDS 0.3 and
1.5 V, VSB 0) at tt 27 C and at ss and ff at -40 and 125 C, and writes one table per device and
condition into `build/gmid/`. `incufo size` reads `specs/cf_sizing.toml`, which gives every size key
its current (from the bias plan), its L and a gm/ID target, or a Vgs target for the three cascode
level diodes and the NMOS pair cascode, whose Vgs is what they are for. The tool then works as
follows.

- The copies (push-pull and the + output's crossed mirror) take their gm/ID from the headroom and
  their L from the offset row. sigma(Iz) of a + output (copy and mirror) must stay under
  iz_offset_mc's 1.5 uA over 3.5, that is 0.429 uA. With the kit's 8.2 and 12 mV um, L = 1 um gives
  0.809 uA and L = 2 um gives 0.387 uA, so L = 2 um.
- W is the current over the table's ID/W at the target, split into the role's fingers on a
  0.01 um grid, never under 0.42 um.
- The cells are then built and run at tt, 27 C, 3.3 V (gm/ID as built) and at ss, -40 C, 3.0 V
  (Vds - Vdsat of every biased device). A device out of saturation there fails the sizing.

The targets are the gm/ID that the tables give at the hand design's current densities, rounded to
0.1 /V. The tool therefore lands within 2 % of the hand widths, except the level diodes (below).
What it adds is the offset-first length, the headroom check and widths that follow when a current
changes.

| key | role | ID (uA) | target | L (um) | W (um) | fingers | Vdsat (V), table |
|---|---|---|---|---|---|---|---|
| p, pm | push-pull PMOS and its copies, + output PMOS mirror | 8 | gm/ID 5.3 | 2 (offset) | 7.96 | 2 | 0.288 |
| n, nm | push-pull NMOS and its copies, + output NMOS mirror | 8 | gm/ID 7.0 | 2 (offset) | 4.98 | 2 | 0.198 |
| pc | low-voltage PMOS cascode | 8 | gm/ID 8.6 | 1 | 8.00 | 1 | 0.202 |
| nc | low-voltage NMOS cascode | 8 | gm/ID 13.2 | 1 | 8.06 | 1 | 0.113 |
| pc2 | second PMOS cascode | 8 | gm/ID 9.9 | 0.5 | 4.02 | 1 | 0.158 |
| nc2 | + output second NMOS cascode | 8 | gm/ID 10.1 | 1 | 3.98 | 1 | 0.151 |
| a | PMOS input pair | 8 | gm/ID 16.0 | 1 | 40.64 | 4 | 0.097 |
| an | NMOS input pair | 12 | gm/ID 14.9 | 1 | 20.06 | 2 | 0.096 |
| anc | NMOS pair cascode | 12 | Vgs 0.826 V | 0.5 | 19.92 | 2 | 0.067 |
| nb | NMOS bias unit | 2 | gm/ID 9.2 | 2 | 2.02 | 1 | 0.157 |
| pb | PMOS bias unit | 2 | gm/ID 8.2 | 2 | 4.02 | 1 | 0.198 |
| vcp | PMOS cascode level diode | 2 | Vsg 1.94 V | 4 | 0.58 | 1 | 0.764 |
| vcn | NMOS cascode level diode | 2 | Vgs 1.285 V | 4 | 0.66 | 1 | 0.391 |
| vcp2 | second PMOS cascode level diode | 2 | Vsg 2.31 V | 6 | 0.49 | 1 | 1.059 |

Predicted before simulation: sigma(Iz) 0.387 uA for a + output and sigma(alpha) 0.74 % for a copy.
Run: `make build` (`incufo gmid`, `incufo size`, `incufo build`) in the CI run of commit d7a4c24,
2026-12-24. `build/cf/design.toml` holds the same table with the devices as built.

| devices as built (every cell) | W/L (um) | fingers | m | gm/ID at tt, 27 C | least Vds - Vdsat at ss, -40 C, 3.0 V |
|---|---|---|---|---|---|
| push-pull NMOS, + output NMOS mirror and diode | 4.98/2 | 2 | 1 | 7.25 | 93 mV |
| PMOS pair tail | 4.02/2 | 1 | 1 | 8.12 | 100 mV |
| PMOS cascode, + output PMOS cascode | 8/1 | 1 | 1 | 9.17 | 155 mV |
| push-pull PMOS, + output PMOS mirror | 7.96/2 | 2 | 1 | 5.92 | 223 mV |
| NMOS pair tail | 2.02/2 | 1 | 1 | 9.15 | 258 mV |
| NMOS pair cascode | 19.92/0.5 | 2 | 1 | 18.83 | 258 mV |
| gn driver diode source | 4.02/2 | 1 | 1 | 8.13 | 288 mV |
| + output NMOS second cascode | 3.98/1 | 1 | 1 | 10.71 | 353 mV |
| PMOS bias mirror | 4.02/2 | 1 | 1 | 8.13 | 363 mV |
| every other biased device | | | 1 | | 442 mV or more |

The least margin, 93 mV at the push-pull NMOS, agrees with `make sat` (93.4 mV, signoff's
saturation deck at the same point, schematic). The hand sizes gave 81.9 mV there.

### Rows before and after

Both columns are `signoff run signoff/cf.toml` after extraction. Before is the CI run of commit
58bd5e4 (hand sizes). After is the CI run of commit d7a4c24, whose spec rows are the same as those
of a run on cores 2 to 7 of that tree (that CI run stopped at the lock check for a pending row,
which was then moved under its stage's key).

| row | limit | hand sizes | table sizes |
|---|---|---|---|
| alpha | 0.98..1.02 | 0.99928 least | 0.99914 least |
| alpha_mc | 0.98..1.02 | 0.964..1.026, 12 of 180 outside (sigma 1.11 %) | 0.965..1.034, 18 of 180 outside (sigma 1.20 %) |
| alpha_bw | at least 50 MHz | 44.30 MHz | 44.38 MHz |
| alpha_peak | at most 1 dB | 0.0048 dB | 0.0048 dB |
| rx | at most 200 ohm | 3680..5664 ohm | 3661..5636 ohm |
| rz | at least 5 Mohm | 46.45 Mohm | 47.81 Mohm |
| iq_cf1, iq_cf2, iq_cf3 | 120, 90, 150 uA | 95.07, 87.58, 117.53 uA | 95.00, 87.52, 117.42 uA |
| vx_offset, vx_offset_mc | 10 mV | 1.86, 8.33 mV | 1.67, 7.38 mV |
| iz_offset, iz_offset_mc | 1.5 uA | 0.017, 1.14 uA | 0.016, 1.07 uA |
| psr_x | 1 mV/V | 0.217 mV/V | 0.204 mV/V |
| psr_z | 3 nA/V | 0.13..9.88 nA/V | 0.12..8.96 nA/V |
| pd_iq | 0.3 uA | 0.0044 uA | 0.0044 uA |
| thd | 0.3 % | 0.119 % | 0.114 % |

The same four rows stay unmet (pending, with these figures), DRC, LVS and extraction stay clean,
and the planted fault is still caught. alpha_mc's spread grew from 1.11 % to 1.20 %, which is
within what 180 draws can show (about 5 % standard error) but counts six more samples outside.

### What the tables do not see

- The tables hold VSB = 0. The NMOS pair and the NMOS cascodes run with their source above their
  body, whose higher threshold puts them at a higher gm/ID in the cell than the target (NMOS pair
  14.9 /V targeted, 16.0 as built; NMOS cascode 13.2 and 13.8).
- The tables are swept at W = 10 um. The three level diodes are 0.5 to 0.7 um wide, where the
  threshold differs, so their widths moved by 16 %, -6 % and 17 % from the hand design for the
  same Vgs target. The rows above include that change.
- The mismatch prediction is low. sigma(alpha) is predicted 0.74 % and measures 1.20 % over 180
  samples. For a single mirror pair, the 30-seed check gives a sample sigma 1.18 to 1.45 times the
  prediction (`tests/mismatch_mc.rs`). Part of that is the seeds, and part is the kit's pfet, whose
  gm moves more under a threshold shift than its gate-voltage slope says (the pfet gain check is a
  listed miss in `signoff/pending`).

### Checks of the tables

- One sized point against an ngspice .op of that device (L = 2 um, gm/ID 8 /V, 10 uA): nfet W
  7.44 um, ID +0.11 % and gm -0.02 % from the table. pfet W 19.03 um, ID -0.70 % and gm -0.36 %
  (limit 3 %).
- Square law in strong inversion (L = 8 um, VGS - VTH about 0.4 V): gm/ID is 6.5 % (nfet) and
  4.9 % (pfet) under 2/(VGS - VTH), because the kit's mobility degradation makes ID grow slower
  than Vov^2 (limit 25 %).
- A slice of the tt table (nfet, VDS 1.5 V, L 1 and 2 um) is committed as
  `tests/cases/gmid_slice.csv` and compared with every fresh sweep to 1e-6.
- Look-ups fail outside the table: a gm/ID above the peak of the strong-inversion branch or under
  its least, an L outside 0.5 to 8 um, a VDS other than 0.3 or 1.5 V.

All from `cargo test --release --test gmid_tables` and `--test mismatch_mc`, in the CI run of
commit d7a4c24 and by hand on 2026-12-24.

## Circuit

| block | devices (W/L um) | current (design) | why |
|---|---|---|---|
| bias | N_B2/N_B cascoded diode at IBIAS (5 units of 2/2); cascoded NMOS mirror to P_B; PMOS units 4/2 | IBIAS 10 uA = 5 x 2 uA units | every mirror is built of equal one-finger units: the kit's models pick a parameter bin by total width; a 24 um, 12-finger pfet carried 1.51 uA a finger against 1.87 uA for a 4 um, 2-finger one at the same bias (tt, 27 C) |
| cascode biases | P_VCP 0.5/4, P_VCP2 0.42/6, N_VCN 0.7/4 diodes, one 2 uA unit each; P_BVN cascoded | 6 uA | vcn does not follow AVDD |
| PMOS pair | P_AT 8 units (16 uA); P_AR, P_AX 40/1 | 8 uA a side | drives gn. Its X-side diode N_LX is mirrored whole into gn (N_SN), so a tail change cancels at gn (tail CLM was psr_x); the gn diode's 8 uA comes from the cascoded source P_GN/PC_GN |
| NMOS pair | N_AT 12 units (24 uA); N_AR, N_AX 20/1 with cascodes NC_AR, NC_AX (gate IBIAS) | 12 uA a side | drives gp; its X-side diode P_LX is mirrored 1:3 into gp (P_SP). The cascodes keep gpx's AVDD ripple off X through Cgd |
| gate drivers | N_L, P_L: two fingers of the push-pull's own finger | pd = 8 uA | one pole from X to each gate |
| X stage | P_X 8/2, PC_X 8/1, PC2_X 4/0.5, NC_X 8/1, N_X 5/2 | iq = 8 uA | the same cascodes and bias as every copy (DR-2) |
| - output | a replica of the X stage | iq | sinks the current that flows into X |
| + output | a replica whose drains feed crossed mirrors PD/PDC/PO/POC/POC2 and ND/NDC/NO/NOC; NC2 (gate IBIAS) under gpm; PCZ 1/1 from AVDD to gnm | 3 iq | delivers the current that flows into X. PCZ cancels the AVDD charge that strays put on the output |
| cf2 dummy | P_DUM, N_DUM, cascodes off | 0 | cf2's gate nodes carry cf1's load |
| C at X | N_CX, 2 x 10/10 | - | damps the loop when nothing else loads X |
| power-down | EN inverter; clamps gp, pb, vcp, vcp2, gpm_Zk to AVDD and gn, nb, IBIAS, vcn, gnm_Zk to AVSS | - | DR-6: no gate floats with EN low |

### Quiescent AVDD current

By hand from the design currents: amplifier 16 + 24 + 8 = 48 uA, biases 10 uA, a push-pull branch
8 uA, a + output 24 uA (copy, mirror diode, mirror output), a - output 8 uA.

| cell | hand, uA | E, tt 27 C 3.3 V, uA | E, most over corners, uA | limit, uA |
|---|---|---|---|---|
| cf1 (+, -) | 98 | 92.9 | 95.1 (ff, 125 C, 3.6 V) | 120 |
| cf2 (+, dummy) | 90 | 85.6 | 87.6 (ff, 125 C, 3.6 V) | 90 |
| cf3 (+, +, -) | 122 | 114.7 | 117.5 (ff, 125 C, 3.6 V) | 150 |

The branches run at 7.3 uA, not 8 (run O, tt 27 C 3.3 V: the driver diodes carry 7.5 to 7.9 uA),
which accounts for the difference. cf2 has 2.4 uA of margin.

## Headroom at 3.0 V, ss, -40 C

Run O at ss, -40 C, 3.0 V, cf2 (X at 1.50 V):

| stack | device | Vds, V | Vdsat, V | margin, mV |
|---|---|---|---|---|
| AVDD to X (PMOS) | P_X | 0.501 | 0.230 | 271 |
| | PC_X | 0.342 | 0.170 | 172 |
| | PC2_X | 0.654 | 0.160 | 494 |
| X to AVSS (NMOS) | NC_X | 1.261 | 0.086 | 1175 |
| | N_X | 0.240 | 0.157 | 83 |
| + output mirror | ND_Z1 (diode, drain at the cascode source) | 0.239 | 0.157 | 82 |
| PMOS pair | P_AT (tail at 2.729 V; pair Vsg 1.229 V) | 0.271 | 0.172 | 99 |
| NMOS pair | NC_AR | 0.312 | 0.054 | 258 |

Gate voltages there: gp 1.569 V (|Vgs| of the pfet 1.43 V), gn 1.103 V. Run H: least margin 81.9 mV,
at ND_Z1 (the same in all three cells); at ss, 125 C, 3.0 V it is 32.7 mV at PC2_X.

## Loop, Rx and bandwidth

X is an integrating node (its push-pull is cascoded), so the admittance seen into X is

    Yx(s) = s Cx + G / (1 + s/wp)

G is the loop transconductance from X to the push-pull current: the PMOS pair's whole signal
(both halves, the X-side mirror is 1:1) reaches gn, the NMOS pair's halves reach gp with the 1:3
mirror, and each driver diode passes its current to the replica in the ratio of their gm:

    G = gm_AP (gm_NX/gm_NL) + (1 + 1/3)/2 gm_AN (gm_PX/gm_PL)

Rx = 1/|Yx(1 MHz)| = 1/G while wp is well above 1 MHz. The current gain is G(s)/(s Cx + G(s)):
w0 = sqrt(G wp / Cx), Q = sqrt(G / (Cx wp)).

| figure (tt, 27 C, 3.3 V) | hand | simulated |
|---|---|---|
| gm_AP, gm_AN; gm_NX/gm_NL; gm_PX/gm_PL (run O) | 124 uS, 186 uS; 52.5/58.6; 43.2/44.6 | - |
| G | 111 + 120 = 231 uS | - |
| Rx at 1 MHz | 4.33 kohm | 4.48 kohm (S and E) |
| wp at gp: 44.6 uS over 4 x 28.8 fF (cf3) + 28.7 fF + drains, about 155 fF | 290 Mrad/s | - |
| wp at gn: 58.6 uS over about 120 fF | 490 Mrad/s | - |
| Cx: N_CX 200 um2 at about 3.1 fF/um2, the pairs' gates and the stack's drains | 0.72 pF | - |
| alpha bandwidth, fixture A: w0 = 340 Mrad/s, Q = 0.94, -3 dB at about 1.3 w0 | 70 MHz | 68.7..76.2 MHz (S) |
| peaking, fixture A (no load at X) | 1 dB | 3.5..4.7 dB (own copy of the ac deck, S) |

The second-order estimate finds the bandwidth within 10 % but not the peaking: the pairs' drains
and the cascodes add phase. Fixture A's peaking is not a row; it is the loop's phase margin with
nothing at X, 3.2 to 5.0 dB over tt 27 C, ff -40 C 3.6 V and ss 125 C 3.0 V (S). Extraction adds
wiring to gp, gn and X and takes a fifth of the bandwidth (E: 44.3 MHz at ss, 125 C, 3.0 V; row
alpha_bw unmet). With every wiring capacitor taken out of the extracted netlist the cells give 55.2
MHz; taking out all of one net's adds 3.7 MHz for gn, 2.6 for gp, 1.8 for X, 1.0 for gnx (one-point
runs on edited extracted netlists, ss 125 C 3.0 V). Half the wiring of these nets would meet the
row: each output's devices stacked so that gp and gn become short vertical runs.

### Rx: why it is not met

Rx <= 200 ohm needs |Yx(1 MHz)| >= 5 mS, 22 times G. Three ways were weighed, with numbers:

1. One fast loop with G = 5 mS (model): fixture A needs wp >= w0/Q, about 350 Mrad/s for 50 MHz at
   3 dB of peaking, and the 10 pF fixture Q = sqrt(G/(C wp)) <= 0.8, wp >= 740 Mrad/s, 2.5 times
   today's gate pole, with 22 times the pair gm: about 550 uA a pair against budgets of 90 to 150 uA.
2. Two paths (model): a slow integrator K/s with K = 31 kS/s gives 200 ohm at 1 MHz; the 10 pF fixture
   then peaks 9.8, 2.1, 1.15 and 0.79 dB at a fast-path G of 0.2, 0.8, 1.2 and 1.5 mS, so the fast
   path needs about 1.35 mS, about 9 times today's gm at the same gate capacitance (about 400 uA).
3. Capacitive feed-forward from X to the gates: at most gm_PX + gm_NX, about 90 uS, of fast path;
   without the driver diodes the loop is a pure integrator that rings with Cx.

What would close it: a two-path amplifier with about 1.35 mS of fast transconductance, which the
present current budgets do not allow, or gate nodes several times lighter (gm/ID sizing, stage 3).

## Current gain matching (row alpha_mc)

A copy's gain error is its devices' gm mismatch: dgm/gm = dVt/Vov_eff with Vov_eff = 2 Id/gm,
Avt = 12 mV um (pfet), 8.2 mV um (nfet); the P and N halves carry 0.45 and 0.55 of the signal.

| figure (tt, 27 C, 3.3 V) | hand | E, 30 samples |
|---|---|---|
| sigma(Vt): P_X 16 um2, N_X 10 um2 | 3.0 mV, 2.6 mV | - |
| Vov_eff: P, N (run O) | 0.34 V, 0.28 V | - |
| sigma(alpha), - output: sqrt(2) x sqrt((0.45 x 3.0/337)^2 + (0.55 x 2.6/277)^2) | 0.92 % | 0.77 %, 0.95 % |
| sigma(alpha), + output (the mirror adds as much again) | 1.3 % | 1.05 %, 1.35 %, 1.56 %, 1.24 % |

The E column is the run before the layout's last change (signoff run of commit 75d767c); the final
run (E) gives 0.964..1.026 over the 180 values, 12 outside.

180 values within 0.98..1.02 need sigma of about 0.55 %. Higher-overdrive copies (P 1.4/3, N 0.84/3.5,
Vov_eff near 0.8 V) reach 0.6 to 0.7 % on the schematic (S, tt, 30 samples), but at 3.0 V they leave no room for the second
PMOS cascode and the pair cascodes that carry psr_x and psr_z: with both, devices fall out of
saturation at ss, 3.0 V (-203 mV at -40 C, -527 mV at 125 C, run H) and thd reaches 2.4 % (S, ss 125 C 3.0 V).
This design keeps supply rejection and leaves alpha_mc unmet.

## Offsets from the kit's matching constants (DR-9)

| figure (tt, 27 C, 3.3 V) | hand | E, 30 samples (rms of the printed magnitudes) |
|---|---|---|
| Iz offset, - output: sqrt(2 (gm_P sVt_P)^2 + 2 (gm_N sVt_N)^2), 43.2 uS x 3.0 mV, 52.5 uS x 2.6 mV | 0.27 uA | 0.35, 0.28 uA |
| Iz offset, + output (mirror as much again) | 0.38 uA | 0.38, 0.39, 0.28, 0.37 uA |
| X offset: pairs (40 and 20 um2: 2.7 and 2.6 mV, weighted 0.48/0.52) 1.9 mV; push-pull imbalance 0.27 uA / G = 1.2 mV; loads about 1.4 mV | 2.6 mV | 3.7, 3.6, 2.9 mV |

The E column is from the run of commit 75d767c. Final run (E): row iz_offset_mc (1.5 uA) holds with
1.14 uA most, vx_offset_mc (10 mV) with 8.3 mV most.

## Supply rejection

Paths found by moving groups of devices onto a ripple-free copy of AVDD (scratch decks, tt, -40 C,
3.0 V, on the netlist before the unit mirrors):

| path | psr_x, mV/V | psr_z +, nA/V | psr_z -, nA/V | cure |
|---|---|---|---|---|
| all, before | 6.84 | 61.9 | 8.3 | |
| PMOS tail CLM reaching gn (X-side mirror took 1/3) | 6.81 | about 4 | 4.4 | 1:1 X-side mirror, gn current from a cascoded source |
| + output: NMOS stack draining into gpm, which follows AVDD | - | about 30 | - | second NMOS cascode NC2 |
| + output: PO stack across AVDD - Z | - | about 30 | - | second PMOS cascode in every PMOS stack |
| N_AX Cgd from gpx into X | - | about 4 | about 4 | NMOS pair cascodes |
| vcn from an uncascoded mirror | 0.06 | about 1 | - | cascoded P_BVN |
| stray capacitance | - | about 2.5 | about 0.5 | PCZ from AVDD to gnm |

Now (E): psr_x 0.08 to 0.22 mV/V (limit 1), met. psr_z 0.13 to 9.9 nA/V (limit 3) against 0.26 to
3.2 nA/V on the schematic (S). The router now sorts each channel's tracks into nets that follow AVDD
(found from the devices: PMOS diodes on AVDD and what hangs on them) and quiet nets, with an AVDD
track and an nwell under the first group and an AVSS track facing the second; that took the worst
from 15.1 to 9.9 nA/V (ss, 125 C, 3.0 V). What is left, cf2 Z1 at that point (one-point runs on the
extracted netlist with one capacitor removed):

| coupling | extracted, fF | psr_z drop if removed, nA/V |
|---|---|---|
| gpm_Z1 to AVSS | 5.1 | 3.1 |
| X to AVDD | 3.0 | 1.8 |
| Z1 to AVDD | 1.6 | 1.0 |
| EN to gpm_Z1 (clamp gate beside its drain) | 1.35 | 0.8 |
| X, Z1 to vcp2 | 1.4, 1.2 | 0.8, 0.7 |

With no wiring capacitance at all the extracted cells still give 3.74 nA/V (junction areas, which
the schematic lacks); the AVDD-to-gnm capacitor PCZ is sized for the schematic, and re-sizing it
against one layout's strays would hold for that layout only.

## Layout

The generator (`src/layout/`) draws the NMOS group on p+ tap ladders first, then one PMOS group
for each body net, each in its own nwell on an n+ tap ladder. Within a group, devices that share
nets sit side by side, and the groups are cut into rows of about equal width.

- Above each row lies a routing channel with one horizontal met2 track for each net of the row.
  Every source, drain, gate and body rises on its own vertical met1 stub, and a via1 joins it to
  its net's track. Stubs never cross stubs and tracks never cross tracks, so any netlist routes.
- A net in several rows has a vertical met3 strap over its own devices that joins its tracks
  through via2.
- For supply rejection, nets that follow AVDD (PMOS diodes, cascode sources) and quiet nets have
  their tracks in two groups, with an AVSS track facing the quiet ones and an AVDD track facing
  the others. An AVDD nwell lies under the AVDD-following tracks, and PMOS wells cover their gate
  bars, so that the wiring capacitance of those nets goes to the supply they follow. Straps of the
  two classes are kept STRAP_GUARD pitches apart.

## Weaknesses left

- Rows unmet after extraction: rx, alpha_mc, alpha_bw, psr_z (pending, with figures).
- iq_cf2 is 87.6 uA at most against 90 (ff, 125 C, 3.6 V).
- Fixture A (nothing at X) peaks 3 to 5 dB: phase margin about 35 to 40 degrees.
- Layout: rows of devices placed by shared nets, one gate contact per device, no common centroid, no
  dummies, no guard ring; the gate nets run one met2 track per row across the cell.
- At 3.0 V the least saturation margin is 33 to 82 mV: the stacks have no room left.
