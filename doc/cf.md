# cf1, cf2, cf3: class-AB current followers

The followers are sized by `incufo size` from gm/ID tables of the kit's devices (section Sizing from
gm/ID tables). cf2 runs its amplifier at five times cf1's current for the biquad's HP gain (section
cf2 and the HP row). The bias plan (unit current, unit counts, driver ratios), the capacitors and the
switches are the hand design's, in `Sizes::default()`. Generator: `src/circuits/cf.rs`;
`incufo build --sizes build/cf/design.toml` builds what the sizing wrote. The figures of the
sections after that one are from the hand sizes, from which the table-sized design differs by a
few percent of width (the rows of both are compared there). Runs named below:

| run | command | netlist |
|---|---|---|
| S | `signoff sim signoff/cf.toml BENCH --schematic [--corner C --samples 0 --at vdd=V --at temp=T]` | schematic |
| E | `signoff run signoff/cf.toml` (all rows, 5 corners x 9 points, 30 mismatch samples at tt) | extracted (C only) |
| H | the former `make sat`: `signoff sim signoff/cf_sat.toml sat --schematic --corner ss --samples 0 --at vdd=3.0 --at temp=-40`, each cell's least margin from a deck that `incufo build` wrote (both replaced by run M) | schematic |
| M | `make sat`: `incufo sat --netlists build/netlist --work build/sat --sizes build/cf/design.toml --jobs 2` (section Saturation check) | schematic |
| O | run H's or M's deck at the named point with the device table printed (`@m...[id,vgs,vds,vdsat,gm,cgg]`) | schematic |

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

The least margin, 93 mV at the push-pull NMOS, agrees with run H (93.4 mV, signoff's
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
| C at X | P_CX, 3 x 10/10 PMOS in accumulation, its well on cxb | - | damps the loop when nothing else loads X |
| zero | N_RZ 2.6/1 from cxb to AVSS, gate on vcn, in triode (4.8 kohm at tt, 27 C for 3.4/1) | - | puts a zero in X's admittance near the gate-node pole (section cf2 and the HP row) |
| cf2 | pairs, tails and X-side mirrors 5 x, P_CX 14 x 10/10, N_RZ 9.2/1, no dummy copy | 5 x 40 uA in the pairs | cf2's X impedance sets the biquad's HP gain |
| power-down | EN inverter; clamps gp, pb, vcp, vcp2, gpm_Zk to AVDD and gn, nb, IBIAS, vcn, gnm_Zk to AVSS | - | DR-6: no gate floats with EN low |

### Quiescent AVDD current

By hand from the design currents: amplifier 16 + 24 + 8 = 48 uA, biases 10 uA, a push-pull branch
8 uA, a + output 24 uA (copy, mirror diode, mirror output), a - output 8 uA. cf2's amplifier is
5 x (16 + 24) + 8 = 208 uA. The E columns are from the run of the stage 5 design (signoff run of
the tree committed with it, cores 2 to 7).

| cell | hand, uA | E, tt 27 C 3.3 V, uA | E, most over corners, uA | limit, uA |
|---|---|---|---|---|
| cf1 (+, -) | 98 | 92.8 | 95.0 (ff, 125 C, 3.6 V) | 120 |
| cf2 (+) | 250 | 240.2 | 245.5 (ff, 125 C, 3.6 V) | 90 (pending) |
| cf3 (+, +, -) | 122 | 114.6 | 117.4 (ff, 125 C, 3.6 V) | 150 |

The branches run at 7.3 uA, not 8 (run O, tt 27 C 3.3 V: the driver diodes carry 7.5 to 7.9 uA),
which accounts for the difference. cf2 misses its row by 2.7 times; section cf2 and the HP row says
why and what the biquad's supply current comes to.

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

### Saturation check

`make sat` (run M, part of `make test`) holds the headroom of the built followers at the low supply.
`incufo sat` runs the operating point of the schematic netlists at 3.0 V on the five processes at
-40 and 125 C, one ngspice run a point, and reads |Vds| - |Vdsat| of every device that must be
saturated (every device except the switches, the capacitors, the dummy copy, resistors in triode
and start-up devices). It then runs the whole biquad at the same points and judges the bias cell
and each follower inside it (the notes on the biquad core and its non-ideal model, section
Saturation and power-down on the whole biquad). The figures below are the followers' own fixture's. The check fails
when any of them has less than 50 mV at any point, and names the cell, the device, its role and the
point. A run that fails, a garbled line, a device without a value and a point without a run fail it
as well. Every device's margin at every point is written to `build/sat/table.txt`. The hand sizes
fail the check at ss, 125 C alone (MPC2_X, 32.7 mV; run M on their netlists), so a check at ss,
-40 C alone would let them pass (DR-20).

Least margin of each cell at 3.0 V, mV (run M on the table-sized design, commit 89c2147):

| cell | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | sf -40 C | sf 125 C | fs -40 C | fs 125 C |
|---|---|---|---|---|---|---|---|---|---|---|
| cf1 | 85.1 | 111.0 | 93.4 | 124.7 | 77.8 | 99.4 | 57.3 | 113.1 | 82.1 | 108.9 |
| cf2 | 88.2 | 117.3 | 96.9 | 131.5 | 81.0 | 106.0 | 58.1 | 119.7 | 84.9 | 115.0 |
| cf3 | 85.1 | 111.0 | 93.4 | 124.7 | 77.8 | 99.4 | 57.3 | 113.1 | 82.1 | 108.9 |

The least margin is at the PMOS pair's tail (the MP_AT units) at sf, -40 C, where the pair needs the
most Vsg (1.27 V against 1.23 V at ss, -40 C, run O). At the other points it is the push-pull NMOS
or the + output's NMOS mirror diode, except in cf2 at ss, 125 C (MPC2_X, the X side's second PMOS
cascode). At ss the figures equal those of signoff's former deck (93.4 mV in run H, 124.7 mV with
the same command at 125 C). The ten runs take about 31 s on two cores. With the biquad's ten runs the
command took 56 s on two cores (6 and 7, commit c5a41b3).

The mutation cf1_z1_second_cascode_long (cf1's MPOC2_Z1 drawn 1 um long instead of 0.5 um) fails
the check. The longer device needs more Vsg (1.58 V against 1.44 V at ss, -40 C, run O), so its
source rises by 136 mV and MPOC_Z1, the cascode below it, keeps 6.8 to 24.8 mV over the ten points
(19.0 mV at ss, -40 C; run M on a patched copy of the netlists). The check therefore names MPOC_Z1,
not the drawn device.

## Loop, Rx and bandwidth

This section describes the loop as first landed, with the capacitor straight at X. The section cf2
and the HP row gives the zero that every cell now has and what it does to these figures.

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
present current budgets do not allow, or gate nodes several times lighter. cf2 now runs at about
1 mS with the zero of the next section (Rx 631 to 1007 ohm after extraction).

## cf2 and the HP row

CF2's X impedance sits in series with C1, so it sets the biquad's HP gain at 10 MHz (window 5 of
the plan). cf2 therefore has an amplifier of its own, and every cell has a zero in its X admittance.

### The zero

The X capacitor is a PMOS in accumulation whose well and diffusions form node cxb, and a triode
NMOS (N_RZ) takes cxb to AVSS. The admittance of the branch is s Cx / (1 + s Rz Cx). Above
1/(Rz Cx) X sees Rz rather than Cx, and the zero cancels the gate-node pole of the loop. Up to the
next pole the loop then behaves as an integrator. Before, it crossed over near the gate-node pole.

- Rz must fall at -40 C and rise at 125 C, because G grows and the gate-node pole moves up when
  cold. With an ideal resistor in place of the zero, an earlier layout of cf2 (14 capacitor units)
  stayed under 0.4 dB of peaking at 2 kohm at every point tried, and wanted 1.5 to 2 kohm cold and
  2 to 3 kohm hot (scratch runs on its extracted netlist, 7 points).
- N_RZ's gate is on vcn, so its overdrive is about 0.5 V and does not follow AVDD. Its resistance
  is 0.82 times the 27 C value at -40 C and 1.26 times at 125 C, and moves 2.5 % over the five
  processes (an .op of the cell, 3.3 V, 15 points, scratch run). A gate on IBIAS gave 0.67 and 1.6
  times (too steep), and a gate on nb spread 30 % over the processes.
- The capacitor must be a PMOS in its own well. With an NMOS capacitor whose diffusions sit on cxb,
  the channel's junction to the substrate lies across Rz, and the cell peaked 4 to 5 dB (S, tt).
- A PMOS in triode between X and the capacitor, gate on AVSS, tracks the wrong corners: its
  resistance is highest at sf and lowest at fs, where the loop needs the opposite.

The zero takes current at 10 MHz that the copies do not see: above 1/(Rz Cx) the branch is close to
1/Rz in parallel with G. A large capacitor with a small Rz damps well and loses HP gain. With 21
units of 10/10 and about 1.8 kohm (N_RZ 9.2/1), cf2 had no peaking, its own current gain fell
0.99 dB at 10 MHz (S, ss 125 C 3.0 V), and the core's HP gain was -1.34 dB there. The capacitor was chosen on the
core's HP gain with cf2 extracted (scratch runs of the core's ac deck, cf2's subcircuit swapped in):

| cf2 capacitor, units of 10/10 | N_RZ, um | HP at 10 MHz, dB (tt 27 C / ss 125 C / ff -40 C) | cf2 peaking, X open, worst of 30 points |
|---|---|---|---|
| 21 | 9.2/1 | -0.61 / -0.85 / -0.49 | 0.0 dB |
| 16 | 9.2/1 | -0.31 / -0.46 / -0.26 | 0.13 dB |
| 14 | 9.2/1 (on main) | -0.21 / -0.31 / -0.19 | 0.41 dB |
| 12 | 9.2/1 | -0.04 / -0.06 / -0.06 | 1.16 dB |
| 12 | 11/1 | +0.05 / +0.07 / +0.00 | 1.42 dB |

### Attempts

Each attempt is a size file under `tests/cases/` (`incufo build --sizes tests/cases/cf2_attemptN.toml`),
with cf1 and cf3 as on main. Each was run with the whole `ac` bench and `tran` at tt 27 C 3.3 V,
ss 125 C 3.0 V and ff -40 C 3.6 V on the schematic (S) and, for `ac`, after extraction (E):
`signoff sim signoff/cf.toml BENCH [--schematic] --corner C --samples 0 --at temp=T --at vdd=V` in a
folder of each build. The figures are cf2's at ss 125 C 3.0 V, except the peakings (worst of the
three points) and the current (tt 27 C 3.3 V).

| attempt | what | cf2, uA | Rx at 1 MHz, S / E, ohm | \|Zx\| at 10 MHz, S / E, ohm | peaking X open, S / E, dB | peaking with 10 pF, E, dB | kept |
|---|---|---|---|---|---|---|---|
| 1 | pairs 4x, capacitor 4x (12 units), dummy copy, no zero | 201.5 | 1249 / 1252 | 1404 / 1699 | 4.07 / 6.93 | 0.47 | no: rings with X open, over 1.3 kohm |
| 2 | pairs 3x, push-pull twice its driver diode, capacitor 6x (18 units), zero of 8.2/1 | 158.5 | 845 / 850 | 848 / 1096 | 0.00 / 0.83 | 1.45 | no: the halved driver current lowers the gate-node pole, and row alpha_peak fails after extraction |
| 3 | pairs 5x, capacitor 14 units, zero of 9.2/1, no dummy | 240.2 | 1005 / 1007 | 998 / 1164 | 0.00 / 0.33 | 0.26 | yes |

The other rows held in all three attempts: THD at most 0.081 % (S), alpha 0.9992 or more, psr_x and
the offsets as before. Attempt 2 reaches the lowest X impedance per microampere, and would be the
next step if the gate nodes' wiring were shorter. The dummy copy is left out of cf2, because its
gate nodes no longer match cf1's anyway, so the tracking of X1 and X2 under AVDD that it gave is
gone. Each X then holds row psr_x on its own (0.20 mV/V at most, E).

Row rx (200 ohm) stays out of reach. Rx of 200 ohm would need about five times cf2's G again, and
the 10 pF fixture and the gate-node pole bound G at a given driver current (section Rx: why it is
not met).

### Rows after extraction

`signoff run signoff/cf.toml` of the stage 5 tree on cores 2 to 7 (all rows, 5 corners x 9 points,
30 samples at tt):

| row | limit | stage 4 | stage 5 |
|---|---|---|---|
| zx2_10m (own) | at most 1300 ohm | 5990 ohm (model) | 684..1164 ohm, worst ss 125 C 3.0 V |
| alpha_peak_open (own) | at most 1 dB | 3.2..5.0 dB (S, three points) | 0.39 dB, sf -40 C 3.0 V |
| alpha_peak_load (own) | at most 1 dB | - | 0.13 dB, sf -40 C 3.0 V |
| alpha_peak | at most 1 dB | 0.0048 dB | 0.36 dB, sf -40 C 3.0 V |
| alpha_bw | at least 50 MHz | 44.4 MHz (unmet) | 53.3 MHz, sf 125 C 3.0 V (met), cf2 59.9 MHz at ss 125 C 3.0 V |
| rx | at most 200 ohm | 3661..5636 ohm | 631..5630 ohm, cf2 631..1007 ohm |
| iq_cf2 | at most 90 uA | 87.5 uA | 232.8..245.5 uA (pending) |
| alpha_mc | 0.98..1.02 | 0.965..1.034, 18 outside | 0.9723..1.0262, 14 outside |
| psr_z | at most 3 nA/V | 0.12..8.96 nA/V | 1.62..14.43 nA/V, worst cf2 Z1 sf -40 C 3.0 V |
| psr_x | at most 1 mV/V | 0.204 mV/V | 0.202 mV/V |
| rz | at least 5 Mohm | 47.8 Mohm | 40.7 Mohm |
| thd | at most 0.3 % | 0.114 % | 0.115 % |
| iz_offset_mc, vx_offset_mc | 1.5 uA, 10 mV | 1.07 uA, 7.38 mV | 0.94 uA, 8.60 mV |

DRC, LVS and extraction are clean and the planted fault is still caught. The zero also met row
alpha_bw in cf1 and cf3. Their loops no longer peak, so the current gain no longer falls steeply
past its peak, and the wiring at the gate nodes costs less bandwidth.

At ss 125 C 3.0 V after extraction cf2 has Rx 1007 ohm at 1 MHz and 1164 ohm at 10 MHz, peaks 0.15 dB
with X open, 0 dB with its biquad load and 0.05 dB with 10 pF, and its current gain's bandwidth is
59.9 MHz. The front end's chain asks 70 MHz of it, and its layout has not reached that. The
schematic gives 102 MHz (scratch run of the cell at that point), and the wiring at gp, gn, gnx and
gpx (108, 126, 129 and 188 fF, against about 60 fF of gates at gp) takes the rest. On the
schematic cf2's current gain droops 0.39 dB at 10 MHz there, the zero's share of the current.

psr_z grew from 8.96 to 14.43 nA/V. cf2's cell is 21,258 um2 against about 12,500 um2 for cf1, and
the router's tracks along the rows grow with it. On the schematic the three cells give at most 1.71,
2.70 and 4.67 nA/V at the three points, and the + outputs of cf1 and cf3 give 7.5 to 9.7 nA/V after
extraction at sf, -40 C and ss, 125 C, 3.0 V. The layout was drawn by the same generator and does nothing new about it. Each output's
devices would have to be placed in a column of their own so that gp, gn and gpm become short
vertical runs. That is the layout stage's work.

### What the biquad gets

| figure | stage 4 (landed cf2) | stage 5 |
|---|---|---|
| core, HP at 10 MHz, tt 27 C 3.3 V / ss 125 C 3.0 V / ff -40 C 3.6 V (S, R flat) | -0.82 / -0.94 / -0.73 dB | -0.52 / -0.74 / -0.41 dB |
| the same, cf2 extracted (scratch run) | - | -0.21 / -0.31 / -0.19 dB |
| core, notch depth (S) | 29.1 / 26.9 / 30.6 dB | 32.3 / 32.6 / 33.1 dB |
| core, f0 at tt 27 C 3.3 V (S) | 0.9228 MHz | 0.9538 MHz |
| model, HP at 10 MHz at 35 kohm, worst of 45 points with R(T), C_A = 0 / 80 fF | -1.68 / -1.82 dB | -0.34 / -0.53 dB (ss 125 C 3.0 V) |
| model against ngspice on the core, HP at 10 MHz | 0.19 to 0.42 dB low | 0.23 to 0.47 dB high |

The core figures are `signoff sim signoff/biquad_core.toml ac --schematic` at the three points. The
model figures are `make level` and `incufo versus` at the three points, both with the stage 5
netlists. The macromodel's single-pole current gain does not hold the zero's doublet, so it now reads
HP high and its notch (30 to 68 dB) is far from ngspice's (29 to 33 dB). Taking ngspice's core and
the model's R(T) and 80 fF terms together gives about -1.0 dB at ss 125 C 3.0 V on the schematic
and about -0.6 dB with cf2 extracted. cf2's |Zx| at 10 MHz (1.16 kohm after extraction) is over the
0.97 kohm that window 5 allows at the 35 kohm level with 80 fF at A, and within DR-14's 1.3 kohm.

The biquad's supply current projects to 95.0 + 245.5 + 117.4 = 457.9 uA for the three followers
at their worst (ff 125 C 3.6 V, E), 30 uA of reference currents into the three IBIAS pins, about
30 uA for the bias cell's own branches, and a static EN buffer. That is about 518 uA of the 600 uA
row, so row iq_cf2 stays pending and the biquad's idd row has about 80 uA left.

### Output compliance (DR-16)

`make compliance` ramps each output in turn from 1.5 V to 2.8 V and from 1.5 V to 0.3 V in one
transient, with the others held at 1.5 V, and prints where the output resistance falls under
5 Mohm (`benches/cf/compliance.sp`, `signoff sim signoff/cf_compliance.toml`, schematic, 3.0 V, the
stage 5 cells). A DC sweep of the cells falls back to gmin stepping at every point and took about
25 minutes a point, so the deck ramps at 1 V/ms instead. That DC sweep, in 5 mV steps, was run at
tt -40 C, tt 125 C and ss 125 C and agrees with the ramp within 0.1 mV. Every output of the three
cells is within 10 mV of the others at each point.

| process | V_top at -40 C, V | V_top at 125 C, V | V_bottom at -40 C, V | V_bottom at 125 C, V |
|---|---|---|---|---|
| tt | 2.417 | 2.191 | 0.398 | 0.545 |
| ss | 2.403 | 2.169 | 0.400 | 0.554 |
| ff | 2.431 | 2.211 | 0.398 | 0.537 |
| sf | 2.418 | 2.191 | 0.399 | 0.545 |
| fs | 2.416 | 2.191 | 0.397 | 0.545 |

The least V_top is 2.169 V (ss, 125 C) and the least at -40 C, where the swing is largest, is
2.403 V, against the plan's 2.1 V. For cf2's Z1 at tt, 125 C, the ramp's current read by hand gives
17.80 nA at 2.0 V and 23.03 nA at 2.1 V (19 Mohm between them), and a centred difference of +-5 mV
gives 5.75, 5.00 and 4.40 Mohm at V_top - 20 mV, V_top (2.1987 V) and V_top + 20 mV, which agrees
with the printed edge. With these figures DR-16's bound R(27 C) <= (V_top - VREF - vx_offset -
50 mV) / (1.178 (10 uA + 3 sigma(i_x3))) rises from 37.5 to about 58 kohm at -40 C, and the hot
side allows about 63 kohm (R at 0.784 times, V_top 2.169 V). The swing therefore no longer limits
the level between 35 and 45 kohm. The level study (`make level`) reads V_top from these runs
(the note on the biquad core, section Resistor level, fixed).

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

## Power-down

With EN low, the switches of the power-down row (section Circuit) pull every PMOS gate and cascode
bias (gp, pb, vcp, vcp2 and each gpm_Zk) to AVDD and every NMOS one (gn, nb, IBIAS, vcn and each
gnm_Zk) to AVSS. The generator places the switches from these lists (`clamps` in
`src/circuits/cf.rs`), and `incufo powerdown` (`make powerdown`, part of `make test`) checks the
cells against the same lists in two parts. It names every net and device that fails and exits
non-zero, also when a run or a netlist cannot be read.

- Every clamped net must sit within 50 mV of its rail. We run the operating point on the schematic
  netlists at tt 27 C 3.3 V, ss -40 C 3.0 V and ff 125 C 3.6 V with EN low, X open and every output
  held at 1.5 V. No current is pushed into IBIAS, because the bias cell that feeds it in the biquad
  is powered down by the same EN.
- Every biased device (one with a design current) must be cut. A device is off when it is a PMOS
  whose gate is AVDD or a net clamped to AVDD, or an NMOS whose gate is AVSS or a net clamped to
  AVSS. Every biased device that is not off must meet both of these rules, on the devices as the
  netlists wire them:
  1. Its gate is VREF or X, or the gate and drain of a biased diode-connected device of its own kind
     (itself, or the diode it mirrors).
  2. With every off device taken out, no chain of device channels, joined at nets other than the
     rails, connects one end of its channel to AVDD and the other to AVSS.

  A device that the netlist and the generator do not both hold fails as well.

Rule 1 is needed because the pairs' cascodes (gate IBIAS) and tails cut the same branch. With rule 2
alone, an NMOS tail unit whose gate has left nb would pass, since the cascodes still cut its branch.
Rule 1 holds every bias gate on a clamped net. On the landed cells only the pairs (P_AR, P_AX, N_AR,
N_AX), the X-side diodes (P_LX, N_LX) and their mirrors (P_SP, N_SN) are biased and not off. Each of
them is cut by the tail units (gate pb or nb) or by the NMOS pair's cascodes. For example, N_LX is
fed only through P_AX, whose tail units are gated by pb.

Run P is `make powerdown` on the sized design (`build/cf/design.toml`), run on two cores (4 and 5).
It takes 9.4 s with two runs at a time and 19 s with one. The worst clamped net at each point is as
follows (the AVDD readings are resolved to 1 uV, the precision that ngspice prints). The same
command now also runs the whole biquad with EN low, where the bias cell's clamped nets are held as
well and the structural rule covers its devices (the notes on the biquad core and its non-ideal
model, section Saturation and power-down on the whole biquad). With the biquad's three runs the
command took 18 s on two cores (6 and 7, commit c5a41b3).

| point | worst net | distance to its rail, run P |
|---|---|---|
| tt, 27 C, 3.3 V | cf2 gn | 0.21 uV |
| ss, -40 C, 3.0 V | cf2 gn | 0.10 uV |
| ff, 125 C, 3.6 V | cf2 gp | 27 uV |

The tests apply two planted bugs to copies of freshly generated netlists (hand sizes):

| mutation | result |
|---|---|
| cf1 MP_KVCP2 (vcp2's switch) gated by spd_Z1 instead of EN | vcp2 at 2.767 V (533 mV from AVDD) at tt 27 C 3.3 V, 722 mV at ss -40 C 3.0 V, 343 mV at ff 125 C 3.6 V: fails |
| cf1 MN_AT_3 (an NMOS pair tail unit) gated by sbp instead of nb | every net still at its rail; rule 1 fails, naming MN_AT_3 |

The IBIAS switch is a minimum-size 5 V NMOS (0.42/0.5 um). If the reference current
kept flowing with EN low, it would hold IBIAS at 52.6 mV (tt, 27 C, 3.3 V), 49.8 mV (ss, -40 C,
3.0 V) and 60.0 mV (ff, 125 C, 3.6 V), over the limit at two of the three points (run P's decks with
a 10 uA source into IBIAS added by hand). The bias cell must therefore stop its current in power-down.
Rule 1 accepts a tail unit moved onto its own drain, onto VREF or X, or onto the node
of an NMOS diode such as gnx, because the unit is then cut like a pair, a diode or a mirror. With the
cell enabled, the bias check fails cf1's MN_AT_3 on ntail (0.000 uA) or on VREF (20.1 uA against
2 uA), but on gnx, which sits near nb's voltage, the unit carries 1.87 uA and passes both checks
(`incufo bias` on hand-sized netlists, tt, 27 C, 3.3 V).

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

- Rows unmet after extraction: rx, alpha_mc, psr_z and iq_cf2 (pending, with figures). psr_z grew
  from 8.96 to 14.43 nA/V with cf2's larger cell.
- cf2's |Zx| at 10 MHz is 1.16 kohm at ss 125 C 3.0 V after extraction, within DR-14's 1.3 kohm but
  over the 0.97 kohm that the front end's chain needs at the 35 kohm level.
- cf2's current-gain bandwidth is 59.9 MHz after extraction against the chain's 70 MHz target.
- The zero's branch takes current at 10 MHz that no copy sees, so cf2's current gain droops there
  (0.3 to 1 dB, depending on the capacitor). The HP gain, not |Zx|, chose the capacitor, and no row
  of the cf configuration holds that droop. The biquad's hp_gain row will.
- The macromodel (one pole in the current gain) does not hold the zero's doublet. The stage 4 model
  now reads the core's HP gain 0.23 to 0.47 dB high and its notch depth far off.
- The zero's tracking was checked on the schematic (.op, 15 points) and through the rows at 45
  points after extraction. With mismatch, cf2 peaks up to 0.58 dB with X open (tt samples, E).
- Layout: rows of devices placed by shared nets, one gate contact per device, no common centroid, no
  dummies, no guard ring; the gate nets run one met2 track per row across the cell, and the wiring
  at gp, gn, gnx and gpx of cf2 is 100 to 140 fF each.
- At 3.0 V the least saturation margin is 33 to 82 mV: the stacks have no room left.
