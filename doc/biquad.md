# The biquad core and its non-ideal model

The core is the biquad without its bias cell and EN buffer: the followers cf1, cf2 and cf3 as sized
by `incufo size`, R1 and R2 in res_xhigh_po and C1 and C2 in cap_mim_m3_1. IBIAS1..3 and VREF are
pins that the bench drives with ideal sources until stage 6 puts the bias cell in their place.

| pin | what |
|---|---|
| AVDD, AVSS | analog supply |
| EN | power-down, high enabled |
| IBIAS1, IBIAS2, IBIAS3 | 10 uA reference current into cf1, cf2, cf3 |
| VREF | 1.5 V, every X held there |
| IIN | node A: input current, R1, C1's top plate, z33 (-) |
| ILP, IBP, IHP | z32 (+), z12 (-), z21 (+), held at 1.5 V by the next stage |

## Values

`incufo core` draws the core from `specs/biquad_1mhz.toml` at R = 35 kohm and Q0 0.7071 (section
Resistor level, fixed). Each follower's Rx is taken off the resistor in series with its X, and the
heads are counted in the segments. C1 and C2 are drawn so that f0 at tt, 27 C, 3.3 V lands on
0.9842 MHz, the centre of the window that keeps f0_typ_mc and f0_corners under both sets of the
kit's resistor coefficients (the note on the biquad's equations, section f0 over temperature).

| element | drawn | as the filter sees it |
|---|---|---|
| R1 | 4 segments of 5.73 x 21.57 um, 30.54 kohm | 35.00 kohm with Rx1 4452 ohm |
| R2 | 4 segments of 5.73 x 21.57 um, 30.54 kohm | 35.00 kohm with Rx3 4452 ohm |
| C1 | 2 units of 27.98 x 27.98 um, 3.165 pF | |
| C2 | 4 units, 6.330 pF | |
| f0, Q0 | drawn for 1.0159 MHz and 0.7071 at R + Rx | 0.9841 MHz and 0.7329 (ngspice, tt, 27 C, 3.3 V) |

Rx is read from the followers' macromodels at tt, 27 C, 3.3 V (`make core` of 2026-12-25 on the
tree of commit b189c08).

### Centring

The drawing is found in two steps, both inside `incufo core`:

1. The nodal model (section Appendix A, corrected) with the followers' macromodels at tt, 27 C,
   3.3 V and the resistors' first end capacitance at A and B gives the first drawing. C1 and C2
   are scaled together by fixed-point steps on unquantized values until the model's f0 sits on
   the target, and then drawn on the MIM's 0.01 um grid.
2. The core's ac deck (the deck of `incufo versus`, schematic, bench bias, 50 points a decade)
   measures that drawing at tt, 27 C, 3.3 V. A drawing more than 0.1 % from the target is moved
   once by the ratio of the target to the measured f0, and a second run must then land within
   0.1 %, or the command fails. Both runs stay in `build/biquad_core/centring/`.

The second step is there because the model no longer holds f0 as well as it did. With the stage 5
followers it reads f0 1.4 % high (0.9978 MHz against ngspice's 0.9841 MHz on the final drawing),
against 0.7 % with the stage 4 followers. Drawn from the model alone, the core lands at 0.9707 MHz,
inside the window but 1.4 % under its centre.

| step at 35 kohm | f0 drawn at R + Rx, MHz | C1, pF | f0 by the model, MHz | f0 by ngspice, MHz |
|---|---|---|---|---|
| model | 1.0019 | 3.210 | 0.9842 | 0.9707 |
| moved by the measured ratio | 1.0159 | 3.165 | 0.9978 | 0.9841 |

Each ngspice run takes about 5 s, so `make core` is about 10 s longer than before. The design file
`build/biquad_core/design.toml` records the target, the measured f0 (`f0_sim_hz`) and the model's f0
of the final drawing. `make core-sim` measures f0 at 0.9842 MHz at tt, 27 C, 3.3 V on the same
drawing (section The core's ac rows).

## The core's ac rows

`make core-sim` runs `benches/biquad/core_ac.sp` through `signoff sim signoff/biquad_core.toml` on the
schematic with bench bias. The rows belong to the whole biquad, which stage 6 builds, so these are
the core's figures, not a sign-off. The combined library keeps R flat over temperature, so f0 moves
here by the followers alone (section Resistor level, fixed, has the runs with R(T)). Figures of the
centred core at 35 kohm, `make core-sim` of 2026-12-25 on the tree of commit b189c08:

| row (limit) | tt, 27 C, 3.3 V | ss, 125 C, 3.0 V | ff, -40 C, 3.6 V |
|---|---|---|---|
| f0_typ (0.95 to 1.05 MHz) | 0.9842 MHz | 0.9471 MHz | 1.0117 MHz |
| q0 (0.601 to 0.813) | 0.7329 | 0.7378 | 0.7291 |
| lp_gain (-1 to 1 dB, at 100 kHz) | -0.012 dB | -0.009 dB | -0.015 dB |
| hp_gain (-1 to 1 dB, at 10 MHz) | -0.529 dB | -0.749 dB | -0.414 dB |
| idd (600 uA, bias cell not included) | 447.6 uA | 450.9 uA | 444.4 uA |
| psr_lp, psr_bp, psr_hp (2 uA/V) | 0.0022, 0.0100, 0.156 uA/V | 0.0045, 0.0196, 0.232 uA/V | 0.013, 0.062, 0.495 uA/V |
| notch_depth (stretch, 30 dB) | 33.9 dB | 31.2 dB | 34.7 dB |
| ap_ripple (stretch, 1 dB) | 0.74 dB | 1.02 dB | 0.59 dB |

The allpass ripple at ss, 125 C, 3.0 V is 0.02 dB past its stretch limit (0.99 dB at 37.5 kohm with
the stage 5 followers drawn from Rx alone). Q0 from the LP phase slope reads 3.4 % over Q0 from the
BP bandwidth at tt (0.7581 against 0.7329), the miss that `signoff/pending` lists under
biquad:spec:q0. noise, lp_offset, pd_idd and the tran rows are not measured by this deck yet.

The same deck at stage 4 (37.5 kohm, drawn from Rx alone, the stage 4 followers, 2026-12-24 on
the tree of commit b630863):

| row (limit) | tt, 27 C, 3.3 V | ss, 125 C, 3.0 V | ff, -40 C, 3.6 V |
|---|---|---|---|
| f0_typ (0.95 to 1.05 MHz) | 0.9228 MHz | 0.8863 MHz | 0.9503 MHz |
| q0 (0.601 to 0.813) | 0.7197 | 0.7200 | 0.7190 |
| lp_gain (-1 to 1 dB, at 100 kHz) | -0.013 dB | -0.011 dB | -0.016 dB |
| hp_gain (-1 to 1 dB, at 10 MHz) | -0.818 dB | -0.941 dB | -0.729 dB |
| idd (600 uA, bias cell not included) | 293.0 uA | 296.4 uA | 289.6 uA |
| psr_lp, psr_bp, psr_hp (2 uA/V) | 0.0022, 0.0097, 0.076 uA/V | 0.0045, 0.019, 0.139 uA/V | 0.013, 0.060, 0.418 uA/V |
| notch_depth (stretch, 30 dB) | 29.1 dB | 26.9 dB | 30.6 dB |
| ap_ripple (stretch, 1 dB) | 2.15 dB | 2.64 dB | 1.82 dB |

There f0 missed f0_typ at every point, because the core was drawn 6 % low (section The model against
ngspice). Q0 from the BP bandwidth and Q0 from the LP phase slope agreed within 0.8 % (0.7198
against 0.7143 at tt, `tests/biquad_core_ac.rs`).

## Follower macromodel

Appendix A models each follower by Rx, its current gains alpha_k and each output's Rz_k and Cz_k.
The HP row lives at 10 MHz, where X's admittance is no longer 1/Rx, so the project keeps
Yx(s) = g_x / (1 + s/wp_x) + s Cx. Each gain has one pole wa. `incufo model` fits these from one
ngspice run of the three cells (schematic, bench bias, one instance a cell, fixtures by `alter`).
g_x comes from 100 kHz, wp_x and Cx from a weighted least-squares fit of Yx from 1 to 20 MHz, alpha
from 100 kHz, wa from the gain's -3 dB point, Rz from 100 kHz and Cz from 1 MHz.

| cell | point | Rx | wp_x / 2 pi | Cx | alpha (each output) | wa / 2 pi | Rz | Cz |
|---|---|---|---|---|---|---|---|---|
| cf1 | tt, 27 C, 3.3 V | 4452 ohm | 47.9 MHz | 0.561 pF | 0.99929, 0.99996 | 72.7, 75.7 MHz | 116 Mohm | 4.16 fF |
| cf2 | tt, 27 C, 3.3 V | 4452 ohm | 46.6 MHz | 0.568 pF | 0.99929 | 72.0 MHz | 116 Mohm | 4.16 fF |
| cf3 | tt, 27 C, 3.3 V | 4452 ohm | 40.4 MHz | 0.562 pF | 0.99929, 0.99929, 0.99996 | 68.2, 68.2, 70.9 MHz | 116 Mohm | 4.16 fF |
| cf1 | ss, 125 C, 3.0 V | 5627 ohm | 40.4 MHz | 0.562 pF | 0.99933, 0.99996 | 59.4, 61.9 MHz | 134 Mohm | 4.31 fF |
| cf2 | ss, 125 C, 3.0 V | 5627 ohm | 39.2 MHz | 0.568 pF | 0.99933 | 58.6 MHz | 134 Mohm | 4.31 fF |
| cf3 | ss, 125 C, 3.0 V | 5627 ohm | 34.2 MHz | 0.561 pF | 0.99933, 0.99933, 0.99996 | 56.2, 56.2, 57.8 MHz | 134 Mohm | 4.31 fF |

|Zx| of the model agrees with ngspice within 0.13 % at 1 and 10 MHz at both points (limit 10 %,
`tests/macromodel_extract.rs` and `make model`, 2026-12-24). That check is weak, because 1 MHz sits
on g_x and 10 MHz inside the fit band. Above 30 MHz the one-pole Yx departs from ngspice (3 to 5 %
at 30 MHz, 14 to 19 % at 100 MHz at tt), and Re(Yx) turns negative near 100 to 200 MHz, the
follower's peaking, which no one-pole model holds. cf2's Rx at tt, 4452 ohm, is 3.8 % above the
hand formula of the follower's design notes with gm from the operating point (4291 ohm).

### Appendix A, corrected

`src/nonideal/nodal.rs` solves the core's five nodes (A, B and the three X currents) for any
macromodel. `src/nonideal/closed.rs` holds Appendix A's closed forms for BP, HP and LP with the
printed errors corrected. The two agree within 1.6e-14 from f0/100 to 100 f0 with unequal Rx,
alpha, Rz and Cz on every follower. With R1' = R1 + Rx1, R2' = R2 + Rx3, C2' = C2 + Cz11 + Cz31 and
1/R2'' = (1 - alpha31)/R2' + 1/Rz11 + 1/Rz31, the corrections are:

- the BP constant terms, and also the alpha11 alpha33 term of its s^1 group, need R2' where R2''
  is printed;
- the HP numerator needs C2' where C2 is printed;
- the s^1 group of the HP and LP denominators is bracketed into the s^2 term as printed;
- the BP form lacks its minus sign;
- the s^2 term of all three denominators needs Rx2 (1/R1' + 1/Rz33), the conductance at node A,
  where Rx2 (1/R2' + 1/Rz33) is printed. The paper's example has R1' = R2', which hides it. The
  plan's list of corrections (its section 2) does not name this one.

The printed BP form is 6.91 times the nodal solution at 100 kHz (DR-3 quoted 6.9).

## The model against ngspice

`tests/model_vs_ngspice.rs` runs the core's ac deck (schematic, bench bias, 50 points a decade from
10 kHz to 100 MHz) and the nodal model with the macromodels extracted at the same point, on every
output. C_A and C_B are the substrate capacitance of R1's and R2's first segment end, 7.65 fF each
(kit model, checked by an ngspice run of one segment). The lumped model leaves out the segments'
inner nodes and their X-side ends, 53.5 of the 61.2 fF a resistor carries. The figures below are
with the end capacitances, from the CI run of commit b630863 (2026-12-24).

| point | output | worst dB, 10 kHz to 100 MHz | worst degrees | dB, 0.1 to 10 MHz | degrees, 0.1 to 10 MHz |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | LP | -13.09 (100 MHz) | -179.7 (48 MHz) | -0.49 | +20.0 |
| | BP | +6.24 (100 MHz) | +156.0 (100 MHz) | -0.28 | +5.3 |
| | HP | +6.51 (100 MHz) | -179.5 (96 MHz) | -0.27 | +9.1 |
| | notch | +6.50 (100 MHz) | -179.7 (96 MHz) | +2.59 | -14.0 |
| | allpass | +7.06 (100 MHz) | -178.5 (96 MHz) | -0.26 | +9.4 |
| ss, 125 C, 3.0 V | LP | -12.06 (100 MHz) | -176.8 (40 MHz) | -0.78 | +24.6 |
| | BP | +9.59 (100 MHz) | +160.2 (100 MHz) | -0.43 | +6.8 |
| | HP | +10.12 (100 MHz) | -178.2 (83 MHz) | -0.41 | +11.3 |
| | notch | +10.11 (100 MHz) | -178.4 (83 MHz) | +1.90 | +11.1 |
| | allpass | +10.82 (100 MHz) | +178.9 (79 MHz) | -0.30 | +11.8 |
| ff, -40 C, 3.6 V | LP | -14.08 (100 MHz) | -176.8 (58 MHz) | -0.32 | +17.0 |
| | BP | -5.95 (58 MHz) | +149.5 (100 MHz) | -0.19 | +4.5 |
| | HP | -4.73 (58 MHz) | +170.1 (100 MHz) | -0.18 | +7.6 |
| | notch | -4.72 (58 MHz) | +169.8 (100 MHz) | +2.62 | -13.0 |
| | allpass | -4.24 (55 MHz) | +170.8 (100 MHz) | -0.23 | +7.8 |

| point | f0, ngspice / model | Q0, ngspice / model | HP at 10 MHz, ngspice / model | notch depth, ngspice / model |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 0.9227 / 0.9293 MHz (+0.71 %) | 0.7199 / 0.7122 | -0.818 / -1.101 dB | 27.4 / 25.1 dB |
| ss, 125 C, 3.0 V | 0.8863 / 0.8923 MHz (+0.68 %) | 0.7203 / 0.7115 | -0.941 / -1.365 dB | 26.6 / 24.7 dB |
| ff, -40 C, 3.6 V | 0.9503 / 0.9565 MHz (+0.65 %) | 0.7191 / 0.7122 | -0.729 / -0.921 dB | 30.6 / 28.0 dB |

The notch depths here are read on the 50-point grid; the ac bench's 100-point sweep gives 29.1,
26.9 and 30.6 dB (`make core-sim`).

The model holds f0 within 0.7 % and HP at 10 MHz within 0.43 dB (the test's limits are 10 % and
1 dB). What it misses is the followers' current gain. The extraction puts each gain's pole at
the -3 dB point of |gain| (56 to 76 MHz), but the real gain rises to a resonance near 40 MHz (cf2's
|gain| is 1.025 at 10 MHz and 1.43 at 40 MHz) and lags twice as much as that pole in the band
(-16.5 against -7.9 degrees at 10 MHz). Through z31 that lag acts on B like capacitance added to C2.
It puts the model's f0 0.7 % high and its Q0 0.008 low, and the missing peak is the HP error at
10 MHz. Rebuilt with each follower's tabulated Zx, gains and output admittances and the
four-segment resistors, the nodal equations reproduce ngspice within 0.03 dB and 0.4 degrees on
BP, HP and allpass over the whole sweep (a scratch check, not kept), so the gain fit is what the
model lacks. Above 20 to 30 MHz the macromodel extrapolates past its fit band, which gives the
large errors of the top decade.

### f0 of the core is 6 % under its drawing

The core is drawn for 0.9841 MHz with Rx taken off R1 and R2, and ngspice puts f0 at 0.9227 MHz at
tt (0.8863 at ss, 125 C; 0.9503 at ff, -40 C; the combined library keeps R flat over temperature,
so these points move by Rx and the followers alone). The model gives 0.9293 MHz, so it accounts for
most of the shift: X's capacitance and pole and the gains' phase lag load the integrator beyond
what Rx alone says. Centring (window 1) needs f0 at tt within 0.9645 to 1.0040 MHz, so stage 6 must
draw C1 and C2 from the model's f0, not from Rx alone.

## Resistor level

This section records the stage 4 study; the level is fixed in section Resistor level, fixed.
`make level` (`incufo level`) extracts the followers' macromodels at the 45 points (processes tt,
ss, ff, sf, fs; -40, 27, 125 C; 3.0, 3.3, 3.6 V; schematic) and evaluates the core with the nodal
model at R = 25 to 45 kohm. At each level C1 and C2 are drawn for 0.9842 MHz, and R1, R2 have
Rx(tt, 27 C, 3.3 V) taken off, as `incufo core` draws them. Each point then sees its own Rx and
R(T). R(T) follows the combined library's model card (0.784x at 125 C, 1.178x at -40 C), the worse
set for window 5. The ngspice library's inline coefficients give 0.882x and 1.111x. Figures from the
run of 2026-12-24 on the tree of commit b630863 (about 78 s on six cores for the 45 extractions).

| R, kohm | R1, R2 drawn, kohm | C1, C2, pF | HP at 10 MHz, worst, C_A 0 / 80 fF | notch, least | f0 range, MHz | Q0 range |
|---|---|---|---|---|---|---|
| 25 | 20.54 | 4.573, 9.145 | -2.16 / -2.25 dB | 19.9 dB | 0.828 to 1.037 | 0.698 to 0.708 |
| 30 | 25.55 | 3.812, 7.624 | -1.89 / -2.00 dB | 21.4 dB | 0.827 to 1.062 | 0.705 to 0.710 |
| 35 | 30.54 | 3.267, 6.535 | -1.68 / -1.82 dB | 22.7 dB | 0.827 to 1.082 | 0.709 to 0.711 |
| 40 | 35.55 | 2.858, 5.716 | -1.51 / -1.68 dB | 23.9 dB | 0.827 to 1.098 | 0.712 to 0.713 |
| 45 | 40.55 | 2.540, 5.080 | -1.38 / -1.58 dB | 25.0 dB | 0.827 to 1.111 | 0.712 to 0.714 |

The worst HP and notch are at ss, 125 C, 3.0 V at every level. The least f0 is at ss, -40 C,
3.0 V, the most at ff, 125 C, 3.6 V. The f0 range is that of the core as drawn today, 6 % under its
drawing (section The model against ngspice), so it is not yet the centred design's.

The swing bound of DR-16 takes 10 uA at A (at f0) and B (below f0) with R(T), plus the offsets:
10 mV of X offset, and R2 (R1 at A) times 3 sigma of the X current offset. The offset
currents at B settle as i_x3 = I11 + I31 - I33, so three outputs add. With the 0.429 uA a copy may
carry under iz_offset_mc, 3 sigma(i_x3) is 2.23 uA (the plan's about 2.2 uA). The room is
V_top - VREF - 50 mV = 0.55 V, and the worst point is ss, -40 C, 3.0 V at every level.

| R, kohm | A: signal + offset, mV | B: signal + offset, mV | room left, mV | holds at every point |
|---|---|---|---|---|
| 25 | 267 + 61 = 328 | 280 + 72 = 352 | +198 | yes |
| 30 | 327 + 72 = 399 | 339 + 86 = 424 | +126 | yes |
| 35 | 386 + 82 = 469 | 398 + 99 = 496 | +54 | yes |
| 40 | 446 + 93 = 539 | 457 + 112 = 568 | -18 | no |
| 45 | 505 + 104 = 609 | 516 + 125 = 640 | -90 | no |

DR-16's closed form gives 37.5 kohm, between the last level that holds and the first that
does not. R's thermal noise at ILP (tt, 27 C, 100 Hz to 10 MHz) is 2.41, 2.25, 2.11, 2.00 and
1.90 nA rms from 25 to 45 kohm, nearly all of it R2's. The ideal-follower case gives DR-12's
3.0 nA at 20 kohm, which checks the noise computation.

Window 5 asks |Zx2|/R1 + C_A/C1 <= 6 % at the point where Zx is largest and R smallest (ss, 125 C,
3.0 V, R1 at 0.784x). With C1 drawn at each level (the plan took C_A/C1 at 20 kohm's C1), the
largest |Zx2| at 10 MHz is:

| R, kohm | C_A 80 fF | C_A 0 |
|---|---|---|
| 25 | 0.83 kohm | 1.18 kohm |
| 30 | 0.92 kohm | 1.41 kohm |
| 35 | 0.97 kohm | 1.65 kohm |
| 40 | 1.00 kohm | 1.88 kohm |
| 45 | 1.01 kohm | 2.12 kohm |

The table favours 35 kohm, the largest level whose swing holds at every point. There CF2 must
bring |Zx2| at 10 MHz to 0.97 kohm (1.65 kohm with nothing at A) at ss, 125 C, 3.0 V. Today it is
5.99 kohm (Rx 5.63 kohm), 6.2 times too high, and at 35 kohm today's followers give HP at 10 MHz
of -1.68 dB (-1.82 dB with 80 fF at A) and a 22.7 dB notch. Both rows miss: hp_gain (-1 dB) and the
30 dB notch stretch row. The plan's "about 1.3 kohm at 37.5 to 40 kohm" took C_A/C1 at the 20 kohm
C1; with C1 drawn at the level, 80 fF is 2.5 to 2.8 % of C1 and the bound falls to 0.97 to 1.00 kohm.

The front end's 10 MHz chain (the plan, section 7) at 35 kohm, term by term:

| term | budget | with today's cf2 |
|---|---|---|
| input stage bandwidth, 100 MHz | -0.043 dB | -0.043 dB |
| input stage gain, within 1 % | -0.087 dB | -0.087 dB |
| input stage output capacitance, 30 fF (0.9 % of C1, counted in C_A) | 0 | 0 |
| CF2's gain bandwidth, 58.6 MHz at ss, 125 C, 3.0 V (the target is 70 MHz) | -0.125 dB | -0.125 dB |
| window 5, 6 % (today 24.3 %) | -0.506 dB | -1.888 dB |
| sum, against the -0.8 dB that leaves 0.2 dB for mismatch and extraction | -0.761 dB | -2.143 dB |

The level is fixed in stage 6, after CF2's X impedance is lowered (stage 5).

### Two levels against the core's ac deck

The table's figures come from the nodal model. The same model was run against the core's ac deck
at two other levels, with cores drawn at 25 and 45 kohm by `incufo core` and compared by
`incufo versus` at tt, 27 C, 3.3 V (schematic, 2026-12-24):

| R | f0, ngspice / model | Q0, ngspice / model | HP at 10 MHz, ngspice / model | notch, ngspice / model |
|---|---|---|---|---|
| 25 kohm | 0.9097 / 0.9139 MHz (+0.46 %) | 0.7118 / 0.7058 | -1.229 / -1.538 dB | 23.3 / 22.2 dB |
| 37.5 kohm | 0.9227 / 0.9293 MHz (+0.71 %) | 0.7199 / 0.7122 | -0.818 / -1.101 dB | 27.4 / 25.1 dB |
| 45 kohm | 0.9268 / 0.9352 MHz (+0.90 %) | 0.7229 / 0.7139 | -0.692 / -0.956 dB | 29.4 / 26.2 dB |

The model tracks the level's trend but reads HP 0.26 to 0.31 dB low at tt (0.42 dB at ss, 125 C,
3.0 V, 37.5 kohm) and the notch 1 to 3 dB shallow, because its one-pole gains miss the followers'
peaking (section The model against ngspice). The table's HP and notch are therefore pessimistic by
about that much. Even so, HP at 10 MHz at 35 kohm, ss, 125 C, 3.0 V would sit near -1.3 dB, and
the conclusion stands: CF2's X impedance must come down.

## With the stage 5 followers

cf2 now runs its amplifier at five times cf1's current, and every follower has a zero in its X
admittance (the follower's design notes, section cf2 and the HP row). The core was drawn again by
`incufo core` (the same values: Rx of cf1 and cf3 did not change) and run through
`signoff sim signoff/biquad_core.toml ac --schematic` at the three points:

| row (limit) | tt, 27 C, 3.3 V | ss, 125 C, 3.0 V | ff, -40 C, 3.6 V |
|---|---|---|---|
| f0_typ (0.95 to 1.05 MHz) | 0.9538 MHz | 0.9200 MHz | 0.9787 MHz |
| q0 (0.601 to 0.813) | 0.7326 | 0.7373 | 0.7289 |
| hp_gain (-1 to 1 dB, at 10 MHz) | -0.524 dB | -0.740 dB | -0.411 dB |
| idd (600 uA, bias cell not included) | 447.6 uA | 450.9 uA | 444.4 uA |
| notch_depth (stretch, 30 dB) | 32.3 dB | 32.6 dB | 33.1 dB |
| ap_ripple (stretch, 1 dB) | 0.72 dB | 0.99 dB | 0.57 dB |

With cf2's extracted netlist in place of its schematic (scratch runs, cf1 and cf3 schematic) HP at
10 MHz is -0.21, -0.31 and -0.19 dB. The core now lands 3 % under its drawing instead of 6 %.

`make level` on the same tree gives HP at 10 MHz at 35 kohm of -0.34 dB (C_A 0) and -0.53 dB
(80 fF) at worst (ss, 125 C, 3.0 V), and the swing table is unchanged. `incufo versus` at the
three points shows that the model now reads HP 0.31, 0.47 and 0.23 dB high (ngspice -0.523,
-0.740 and -0.411 dB against -0.216, -0.274 and -0.180 dB), and its notch depth (30, 40 and 68 dB)
is far from ngspice's (31, 29 and 33 dB). The macromodel's one-pole current gain does not hold
the doublet that the zero puts into cf2's gain, so the level table is optimistic by about half a
decibel at ss, 125 C, 3.0 V. Corrected by that much, HP at 35 kohm with R(T) and 80 fF at A is about
-1.0 dB on the schematic. cf2's extracted gain droops less at 10 MHz, and the same estimate with
cf2 extracted is about -0.6 dB. Stage 6 fixes the level on the biquad's own bench, not on the
model alone.

## Resistor level, fixed

We draw the core at R = 35 kohm. The swing bound of DR-16 allows up to 43 kohm with the measured
output compliance, but the HP row at ss, 125 C, 3.0 V with R(T) and 80 fF at node A (window 5)
holds on the core's own bench only up to 38 kohm, and it is flat within 0.003 dB from 30 to
35 kohm. 35 kohm is the largest level of that flat part. It keeps 123 mV of swing room beyond
DR-16's 50 mV margin and the notch above 30 dB with R(T).

### Output compliance

`make compliance` was run again on the stage 5 followers (3.0 V, five processes, -40 and 125 C,
schematic, 2026-12-25 on the tree of commit 427a3fa). This change leaves the followers as they
are. The ten runs took 1 min 46 s and give the figures of the follower's design notes, section
Output compliance, to the printed digit:

| edge | least room | where |
|---|---|---|
| V_top (the lowest voltage above VREF where an output's Rz falls under 5 Mohm) | 2.169 V | cf1 Z2, ss, 125 C (every output within 2.169 to 2.177 V there) |
| V_top at -40 C | 2.403 V | ss, -40 C |
| bottom edge (the highest voltage below VREF) | 0.554 V | cf1 Z1, ss, 125 C |

`incufo level` now reads these runs from `build/signoff/cf-compliance.*` instead of the plan's
2.1 V. It takes the least V_top and the highest bottom edge over every output, process and
temperature, and A and B may move the lesser of V_top - VREF and VREF - bottom edge, less DR-16's
50 mV: 0.619 V. The study fails when a run is missing, prints other than six edges of each kind,
was made at another temperature or supply, or simulated other followers than those under
`build/netlist`. The swing is largest at -40 C, where V_top is 2.403 V, so taking the least V_top
at every point is 0.23 V conservative there.

### The study over the 45 points

`make level` evaluates the core with the nodal model at the 45 points (2026-12-25, tree of
commit b189c08). The 45 extractions took 4 min 7 s on two cores at the first run and are read back
afterwards, and the evaluation takes under 2 s. The study now centres every level as `incufo core`
does in its first step, and it counts R1's and R2's first end capacitance at A and B. R(T) is taken
from both sets of the kit's coefficients in turn:

| set | tc1, 1/K | R(125 C) | R(-40 C) |
|---|---|---|---|
| the combined library's model card ("card") | -2.47e-3 | 0.784x | 1.178x |
| the ngspice library's inline set ("inline") | -1.47e-3 | 0.882x | 1.111x |

The worst point of every column is ss, 125 C, 3.0 V for HP and ss, -40 C, 3.0 V for the swing at
every level.

| R, kohm | HP at 10 MHz with 80 fF at A, card / inline | f0 over the 45 points, card, MHz | Q0 over the 45 points, card | swing room, card / inline |
|---|---|---|---|---|
| 30 | -0.542 / -0.516 dB | 0.8662 to 1.1385 | 0.7192 to 0.7249 | +195 / +216 mV |
| 32 | -0.536 / -0.511 dB | 0.8631 to 1.1434 | 0.7197 to 0.7254 | +166 / +188 mV |
| 33 | -0.534 / -0.509 dB | 0.8619 to 1.1458 | 0.7199 to 0.7257 | +151 / +175 mV |
| 34 | -0.532 / -0.508 dB | 0.8606 to 1.1481 | 0.7201 to 0.7259 | +137 / +161 mV |
| 35 | -0.531 / -0.507 dB | 0.8591 to 1.1497 | 0.7203 to 0.7262 | +123 / +148 mV |
| 36 | -0.530 / -0.507 dB | 0.8583 to 1.1521 | 0.7205 to 0.7264 | +108 / +134 mV |
| 37 | -0.529 / -0.507 dB | 0.8573 to 1.1541 | 0.7207 to 0.7267 | +94 / +121 mV |
| 38 | -0.529 / -0.507 dB | 0.8561 to 1.1555 | 0.7209 to 0.7269 | +80 / +107 mV |
| 40 | -0.530 / -0.508 dB | 0.8543 to 1.1590 | 0.7213 to 0.7274 | +51 / +80 mV |
| 42 | -0.531 / -0.511 dB | 0.8521 to 1.1613 | 0.7217 to 0.7279 | +22 / +53 mV |
| 43 | -0.532 / -0.512 dB | 0.8517 to 1.1633 | 0.7219 to 0.7281 | +8 / +39 mV |
| 44 | -0.533 / -0.514 dB | 0.8508 to 1.1644 | 0.7221 to 0.7283 | -7 / +26 mV |
| 45 | -0.535 / -0.516 dB | 0.8498 to 1.1654 | 0.7223 to 0.7286 | -21 / +12 mV |

The f0 and Q0 columns are with 80 fF at A. The least f0 is at ss, -40 C, 3.0 V and the most at
ff, 125 C, 3.6 V, inside f0_corners (0.70 to 1.30 MHz) at every level; under the inline set the
range at 35 kohm is 0.9052 to 1.0456 MHz. The model reads f0 1.4 % high at tt, 27 C, 3.3 V, and the
study's cores are centred on the model, so these ranges stand for the drawn core as far as the
model's error is the same at every point. Where the runs below check it, it is not quite: at ss,
125 C, 3.0 V the study gives 1.1555 MHz with the card's R(T) against ngspice's 1.150 MHz (0.5 %). The
swing room is what is left of 0.619 V at ss, -40 C, 3.0 V, where B carries the signal (398 mV at
35 kohm with the card) and 3 sigma of the X3 current offset (99 mV). DR-16's closed form gives
42.3 kohm with the card and 44.8 kohm with the inline set. The model's least notch depth is 46 to
59 dB from 30 to 45 kohm, far from ngspice's 29.6 to 32.3 dB below, so it is not used.

### The HP row on the core's own bench

The model cannot settle window 5. It reads HP 0.28 to 0.49 dB high, and it puts HP with 80 fF at A
flat over the level, where ngspice has it fall above 35 kohm. The level was therefore taken from
the core's ac deck: `incufo core` drew a core at each level, and `signoff sim
signoff/biquad_core.toml ac --schematic` ran it at tt, 27 C, 3.3 V and at ss, 125 C, 3.0 V
(2026-12-25, scratch runs in `build/signoff/lvl-*`, bench bias, every follower's schematic).
signoff's library keeps the resistor flat, so R(T) at 125 C was emulated by scaling every
segment's length by 0.7839 (card) or 0.8819 (inline), and 80 fF at A by a 6.18 x 6.18 um MIM from
IIN to AVSS.

| R, kohm | tt, 27 C, 3.3 V | ss, 125 C, 3.0 V, R flat | card | inline | card, 80 fF at A | inline, 80 fF at A | notch, card | f0 and Q0, card, 80 fF at A |
|---|---|---|---|---|---|---|---|---|
| 30 | -0.543 dB | -0.768 dB | -0.822 dB | -0.795 dB | -0.988 dB | -0.961 dB | 31.8 dB | 1.124 MHz, 0.750 |
| 32 | -0.536 dB | -0.758 dB | -0.810 dB | -0.784 dB | -0.987 dB | -0.962 dB | 32.3 dB | 1.130 MHz, 0.751 |
| 33 | -0.533 dB | -0.755 dB | -0.805 dB | -0.779 dB | -0.988 dB | -0.963 dB | 32.3 dB | 1.132 MHz, 0.752 |
| 34 | -0.531 dB | -0.751 dB | -0.800 dB | -0.775 dB | -0.989 dB | -0.965 dB | 32.1 dB | 1.135 MHz, 0.752 |
| 35 | -0.529 dB | -0.749 dB | -0.795 dB | -0.771 dB | -0.990 dB | -0.968 dB | 31.9 dB | 1.137 MHz, 0.753 |
| 36 | -0.528 dB | -0.746 dB | -0.791 dB | -0.768 dB | -0.992 dB | -0.970 dB | 31.5 dB | 1.139 MHz, 0.753 |
| 37 | -0.527 dB | -0.744 dB | -0.788 dB | -0.765 dB | -0.994 dB | -0.973 dB | 31.1 dB | 1.140 MHz, 0.754 |
| 38 | -0.526 dB | -0.743 dB | -0.785 dB | -0.763 dB | -0.997 dB | -0.977 dB | 30.6 dB | 1.143 MHz, 0.754 |
| 40 | -0.526 dB | -0.741 dB | -0.780 dB | -0.759 dB | -1.004 dB | -0.985 dB | 29.8 dB | 1.145 MHz, 0.755 |
| 43 | -0.528 dB | -0.740 dB | -0.775 dB | -0.756 dB | -1.016 dB | -1.000 dB | 29.6 dB | 1.149 MHz, 0.757 |

All figures are HP at 10 MHz but the last two columns. The notch is at ss, 125 C, 3.0 V with the
card's R(T) and R1's end alone at A. f0 at tt, 27 C, 3.3 V is 0.9835 to 0.9843 MHz at every level,
so every core is centred. HP at ss, 125 C, 3.0 V with the card's R(T) and 80 fF at A, the case of
window 5, is best at 32 kohm (-0.987 dB) and within 0.003 dB of that from 30 to 35 kohm; it passes
-1 dB between 38 and 40 kohm. At 35 kohm the row holds by 0.010 dB on the schematic.

At the drawn level and at 43 kohm the model against these runs (the study's figures at the same
point and R(T)):

| case | 35 kohm, ngspice / model | 43 kohm, ngspice / model |
|---|---|---|
| tt, 27 C, 3.3 V | -0.529 / -0.246 dB | -0.528 / -0.224 dB |
| ss, 125 C, 3.0 V, R flat | -0.749 / -0.306 dB | -0.740 / -0.277 dB |
| card | -0.795 / -0.356 dB | -0.775 / -0.319 dB |
| inline | -0.771 / -0.331 dB | -0.756 / -0.298 dB |
| card, 80 fF at A | -0.990 / -0.531 dB | -1.016 / -0.532 dB |
| inline, 80 fF at A | -0.968 / -0.507 dB | -1.000 / -0.512 dB |

The model reads HP 0.28 to 0.30 dB high at tt and 0.44 to 0.49 dB high at ss, 125 C, 3.0 V, as
the stage 5 runs found (section With the stage 5 followers). Its cores are the model-centred ones,
whose capacitors are 1.4 % larger than the drawn core's. That does not move HP at the printed digit:
`incufo versus` on the drawn core gives the model's HP at tt, 27 C, 3.3 V as -0.246 dB too.

### What the choice leaves open

- The HP row holds at ss, 125 C, 3.0 V with the card's R(T) and the full 80 fF at A by 0.010 dB, on
  the schematic with bench bias. cf2's extracted netlist gave HP 0.43 dB better there at stage 5
  (section With the stage 5 followers), and the biquad's own bench with its bias cell, R(T) and
  mismatch (stage 6, DR-23) decides the row.
- The allpass ripple at ss, 125 C, 3.0 V is 1.02 dB with R flat, 0.02 dB past its stretch limit.
- The study's model misses both the level at which window 5 fails and the notch, so a change of
  the followers needs the core's bench again, not the study alone.

## The whole biquad

The top cell `biquad` holds the EN buffer, the bias cell, cf1, cf2 and cf3 joined exactly as in the
core, R1, R2, C1 and C2. `incufo build` writes it into `build/netlist/biquad.spice` (en_buffer, bias,
cf1, cf2, cf3, biquad), with the passives drawn as `incufo core` draws them and the followers'
macromodels extracted from the netlists of the same build.

| pin | what |
|---|---|
| AVDD, AVSS | analog supply, 3.0 to 3.6 V |
| DVDD, DVSS | supply of the EN buffer's input stage, 3.0 to 3.6 V, above, equal to or under AVDD |
| EN | power-down, high enabled, a logic input at DVDD's level (1.8 V logic is not supported) |
| IIN | node A: input current from a current source whose capacitance to AVSS, wiring included, is at most 80 fF, the case the rows are met with (section Resistor level, fixed) |
| ILP, IBP, IHP | z32 (+), z12 (-), z21 (+), held at 1.5 V by the next stage |

Inside, the bias cell drives VREF (`vref`) and one reference current into each follower's IBIAS
(`ib1`, `ib2`, `ib3`). The EN buffer brings EN into the AVDD domain. Two inverters on DVDD/DVSS
(1.0/0.5 and 0.5/0.5 um) give EN and its complement at DVDD's level. These reach only the NMOS
pull-downs (2.0/0.5 um) of a latch on AVDD/AVSS whose cross-coupled PMOS loads are 0.42/1.0 um, and
two inverters on AVDD/AVSS (1.0/0.5 and 0.5/0.5 um, then 4.0/0.5 and 2.0/0.5 um) drive `ena` from
the latch. `ena` therefore swings from AVSS to AVDD whatever DVDD is, and every PMOS switch on AVDD
that it gates is fully off when the part is enabled. It reaches the bias cell's and every
follower's EN pin, and nothing else.

`incufo build` refuses a biquad in which:

- `ena` meets a drain, source or body inside any cell but the buffer;
- EN, DVDD or DVSS reaches any cell but the buffer, or the buffer's supply ports are not on their
  own pins, so that something would join AVDD to DVDD or AVSS to DVSS;
- a device of the buffer has its source and body on no single domain's rails, a net joins the
  channels of a DVDD-side and an AVDD-side device, EN reaches an AVDD-side gate, a PMOS on AVDD has
  its gate on a net that the DVDD side drives, or `ena` is driven by anything but an AVDD-side PMOS
  and NMOS.

The buffer as first built, two inverters on DVDD/DVSS straight into `ena`, fails the last rule.

| EN buffer, whole biquad on `ena` (tt, 27 C) | AVDD 3.3, DVDD 3.3 V | AVDD 3.6, DVDD 3.0 V | AVDD 3.0, DVDD 3.6 V |
|---|---|---|---|
| `ena` with EN high | 3.300 V | 3.600 V | 3.000 V |
| 10 to 90 % rise, fall | 0.172, 0.156 ns | 0.163, 0.150 ns | 0.184, 0.166 ns |
| delay from EN rising, falling | 0.788, 0.357 ns | 0.752, 0.362 ns | 0.849, 0.364 ns |

These are the figures of `tests/en_buffer.rs`, which fails over 2 ns an edge, 3 ns of delay or
50 mV from either rail. The buffer draws no static current, so idd and pd_idd are the analog
side's. DVDD reaches the analog side only through the latch's gate capacitance.

At stage 9 the buffer's DVDD side sits in its own DVSS ring outside the analog ring. The latch and
the AVDD-side inverters sit inside the analog ring on AVDD/AVSS, and only the two gate nets cross
between the rings.

## The bias cell

The bias cell (`circuits::bias`) holds a beta multiplier, VREF and one current source into each
follower's IBIAS. It uses no resistor and no divider of AVDD.

- The beta multiplier runs its NMOS pair (60/2 um, 1 : 8) near weak inversion, cascoded, under a
  cascoded PMOS mirror of 8/4 um units at 2 uA. Its resistor is two NMOS in triode in parallel. One
  is gated by an NMOS diode (vgn, whose voltage rises with temperature at this current density), the
  other by a PMOS diode to AVSS (vgp, which falls). The channel conductances add, so the resistor sees
  the weighted mean of the two gate voltages, and the width ratio (1.4 : 0.6 um at L = 4.45 um) sets
  the current's temperature law. A single gate gave +15 % (NMOS diode) or -16 % (PMOS diode) from
  -40 to 125 C in scratch runs; the pair holds the current within about 2.5 % over temperature at tt.
- VREF is an NMOS diode (1.35/4 um) fed by three units. It sits at 1.45 V at tt, 27 C, 3.3 V and 1.49 V
  at ss, -40 C, 3.0 V. It is kept under 1.5 V where the followers' PMOS pair tails have least room
  (57 mV of saturation margin at sf, -40 C, 3.0 V with VREF at 1.5 V). VREF carries 40 NMOS
  capacitor units of 20 x 20 um. Without them signal reaches VREF through the pairs' gate
  capacitance (HP at 10 MHz -1.48 dB instead of -0.52 dB at tt, 27 C, 3.3 V), and AVDD moved VREF
  by 10 mV/V at 100 kHz (psr_hp 2.2 to 2.5 uA/V). With them psr_hp is 1.1 uA/V.
- Each output is five uncascoded units. A follower's IBIAS sits two NMOS Vgs above AVSS, up to
  2.54 V at fs, -40 C, 3.0 V, which leaves too little room for a cascode.
- A start-up pull-up (four 0.42/20 um PMOS in series, on while enabled) turns on a kick device at
  pb until VREF rises and a 0.42/4 um NMOS on VREF pulls the start-up node down. A weaker pull-down
  (0.42/10 um) let VREF settle sooner, but at fs, -40 C, 3.6 V it left the kick half on (start-up
  node at 0.97 V, psr_hp 48 uA/V, THD 2.2 %).
- Every branch of the loop passes a PMOS cascode on vcp, and vcp's sink is a copy of the loop's
  diode. A second kick device pulls vcp down with pb. With the kick on pb alone the loop stayed dead,
  VREF at 0.07 V and the followers drawing 2 mA (tt, 27 C, 3.3 V, the first start-up transient).
  With vcp's sink on the vcn diode instead the loop started, but vcp then moved 19 mV/V off AVDD at
  100 kHz.
- The loop feeds its own gate diodes, so a change of its current moves vgn and vgp, which moves the
  current again. At 100 kHz AVDD moved vgn by 12.5 mV/V and VREF by 7.1 mV/V, and psr_hp read
  1.66 uA/V at tt, 27 C, 3.3 V. Eight capacitor units on each gate diode bring psr_hp to 0.92 uA/V.
  The same loop gain slows the last approach after start-up and multiplies the mismatch of the
  small gate diodes and triode resistors.
- EN low clamps pb and vcp to AVDD and n1, vcn, vgn, vgp, VREF and the start-up node to AVSS, so the
  followers get no current in power-down.

Over the 45 points (cell alone, outputs into 2.3 V, scratch runs) each output delivers 8.0 uA at
fs, -40 C, 3.0 V to 11.9 uA at sf, -40 C, 3.6 V, 10.2 uA at tt, 27 C, 3.3 V. The spread is the NMOS
against PMOS corners; temperature moves it by about 2.5 % and supply by about 1.5 %. The cell draws
about 17 uA besides its three outputs.

## Saturation and power-down on the whole biquad

`make sat` and `make powerdown` run the whole biquad besides the followers' own fixture, so that
the followers see the bias cell's VREF and currents, and the bias cell's own devices are judged.
The deck holds one instance of `build/netlist/biquad.spice` with AVDD, DVDD and EN at the point's
supply (EN at 0 V for power-down), no current into IIN and every output held at 1.5 V. Its
operating point starts with gmin stepping, as in the ac bench. Rows are named by instance
(`biquad/Xbias MP_O1_1`, `biquad/Xcf1 MP_AT_1`). A run that fails, a device without a value, a device
that the netlist and the generator do not both hold and a biquad without exactly one instance of the
bias cell and of each follower fail the check.

In the bias cell the mirror units, the cascodes, the outputs, the beta multiplier pair and the
diodes must be saturated. The triode resistor, the start-up devices, the VREF capacitor, the EN
inverter and the power-down switches are not judged. With EN low, the bias cell's clamped nets (pb
and vcp to AVDD, n1, vcn, vgn, vgp, VREF and the start-up node to AVSS) and every follower's must
sit within 50 mV of their rail, and the structural rule of the power-down check holds for the bias
cell's devices as the biquad's netlist wires them.

### Saturation

Least margin of each instance at 3.0 V, mV (`make sat`, landed followers, schematic, the bias cell
as committed with this note):

| instance | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | sf -40 C | sf 125 C | fs -40 C | fs 125 C |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 116.8 | 157.8 | 123.9 | 143.2 | 110.8 | 158.3 | 125.8 | 175.9 | 106.7 | 122.7 |
| cf1 | 86.5 | 110.9 | 96.6 | 75.3 | 78.2 | 97.9 | 97.0 | 111.2 | 75.2 | 99.5 |
| cf2 | 89.7 | 117.5 | 100.3 | 76.4 | 81.4 | 104.7 | 100.6 | 111.1 | 77.9 | 105.3 |
| cf3 | 86.5 | 111.0 | 96.5 | 74.6 | 78.1 | 98.0 | 97.0 | 111.2 | 75.1 | 99.6 |

The bias cell's least margin is 106.7 mV (MN_1, the beta multiplier's diode side, at fs, -40 C).
Inside the biquad the followers lose margin hot (74.6 to 76.4 mV at ss, 125 C, against 124.7 to
131.5 mV on their own fixture) and gain it at sf, -40 C (97.0 to 100.6 mV against 57.3 to 58.1 mV),
where VREF is 1.397 V instead of the fixture's 1.5 V and the PMOS pair tails have more room.

The first run of the check (commit c5a41b3) failed the bias cell at every 125 C point. The NMOS
cascodes of the beta multiplier's diode side and of vcp's sink had their gate on vcn, the Vgs of a
0.5/8 um diode at 2 uA, which stays high when hot, while n1, the Vgs of the pair's diode side near
weak inversion, falls: at sf, 125 C, 3.0 V vcn was 1.750 V, n1 0.555 V and MNC_1's source 0.537 V,
so MNC_1 had 17 mV across it against a Vdsat of 357 mV (-339.3 mV of margin). vcn now comes from a
0.8/2 um diode, one NMOS Vgs plus a little above AVSS, so the cascodes' sources sit some 0.2 V up
at every corner.

### Power-down

Worst clamped net of each instance with EN low, distance to its rail (`make powerdown`, landed
followers, schematic, the bias cell as committed with this note). AVDD readings are resolved to 1 uV, the precision that
ngspice prints.

| point | bias cell | followers |
|---|---|---|
| tt, 27 C, 3.3 V | VREF, 0.05 uV | cf2 gn, 0.60 uV |
| ss, -40 C, 3.0 V | VREF, 0.04 uV | cf2 gn, 0.45 uV |
| ff, 125 C, 3.6 V | vcp, 4 uV | cf2 gp, 12 uV |

Every biased device of the bias cell is cut. Only the PMOS gate diode MP_DGP, whose gate is AVSS, is
biased and not off, and it reaches no AVDD through a conducting channel.

### Planted bugs

Each is a patch on a fresh biquad netlist from the generator (`tests/mutants/sat/` and
`tests/mutants/powerdown/`).

| patch | check | result |
|---|---|---|
| bias_vcp_diode_long: the vcp diode MP_VCP 8 um long instead of 4 um | sat | MPC_2, the reference mirror diode's cascode, from 143.2 to -430.0 mV at ss, 125 C, 3.0 V, under 50 mV at the five 125 C points: fails |
| bias_output_unit_long: the output unit MP_O1_1 8 um long instead of 4 um | sat | MP_O1_1 keeps 357.1 mV (328.2 mV as drawn) at fs, -40 C, 3.0 V, and cf1's least margin falls from 75.0 to 69.8 mV: passes, a listed miss |
| bias_vcp_clamp_on_pb: MP_KVCP's drain on pb instead of vcp | powerdown | vcp 534 mV under AVDD at tt, 27 C, 3.3 V, 749 mV at ss, -40 C, 3.0 V and 232 mV at ff, 125 C, 3.6 V: fails |

The sat patch is judged at sf and ss, -40 C, where the landed biquad passes. The long output unit
is a fault of current, not of headroom, and no check holds the bias cell's output currents yet.

### Cost

One run of the biquad took 5.2 to 5.5 s (sat, ss -40 C and sf 125 C) and 5.5 to 6.0 s (power-down,
tt 27 C and ff 125 C) alone on one core, against 3.9 and 4.1 s for the followers' fixture. The check of `make sat` took 56 s for its 20 runs and
that of `make powerdown` 18 s for its six, two runs at a time on two cores.

## The biquad's benches

### The ac bench

`benches/biquad/ac.sp` holds one instance of the biquad with AVDD, DVDD and EN at {vdd}, the outputs
held at 1.5 V and IIN driven by an ideal source. It prints the supply current of AVDD and DVDD with
EN high and again with EN low, the LP offset, VREF, the core's signal figures, the input-referred
supply rejection of AVDD on each output and of DVDD (with EN) on the worst output, and the LP noise
current from 100 Hz to 10 MHz (ILP's current turned into a voltage across 1 ohm for `.noise`).
`incufo build` writes it with a nodeset on every inner analog net of the biquad into
`build/bench/biquad_ac.sp`, so that every analysis after the first operating point starts from that
point. The EN buffer's nets and `ena` get none: with first guesses of 0 V on them the first
operating point's gmin stepping threw R2's body past its range at ff, 27 C, 3.3 V, an ngspice error
that voids the run. The power-down operating point starts with gmin stepping as well, for the same
error at ss, 27 C, 3.6 V. A run then takes 3.0 s on one core at tt, 27 C, 3.3 V (schematic), against 6.0 to 7.4 s
without the nodesets. Every measure succeeds at all 45 points and 30 samples.

AVDD and DVDD come from separate supplies, each anywhere in 3.0 to 3.6 V. The deck therefore runs
its signal and AVDD fixtures again with DVDD and EN 0.3 and 0.6 V under AVDD wherever DVDD stays at
3.0 V or more, that is once more at 3.3 V and twice more at 3.6 V. Each pass starts with its own
operating point and prints idd, f0, Q0, the gains, the notch and allpass figures and the three
supply figures again, with `dvdd_v` for the record. Every printed value is held to its row, so
f0_corners, q0, lp_gain, hp_gain, idd and the psr rows, and their `_mc` and `_typ` twins at 3.3 V,
hold with DVDD under AVDD as well. The DVDD injection, the noise and power-down run with DVDD at
AVDD alone.

The lines are tested on a cell of known answers (ideal followers, noiseless resistors, one 100 kohm
noise resistor at ILP, capacitors from AVDD and DVDD to each output), including the pick of the worst
output in each order, and the DVDD passes: none at 3.0 and 3.298 V, one at 3.3 V and two at 3.6 V,
each with DVDD and EN moved and DVDD back at AVDD for power-down (`tests/biquad_ac_lines.rs`).

### The tran bench

`benches/biquad/tran.sp` holds one instance of `biquad` and runs two fixtures in turn, each on
its own supplies. The THD fixture drives 10 uA at 100 kHz into IIN with AVDD = DVDD = vdd and EN
high. The start-up fixture then alters the sources: IIN to zero, AVDD to a ramp from 0 to vdd
over 10 us, EN low from 26 to 31 us. DVDD stays at vdd. Every output is held at 1.5 V by its own
source throughout.

| figure | unit | what it is |
|---|---|---|
| `lp_thd_pct` | % | THD of ILP, harmonics 2 to 9, over the last period of 1.3 (3 to 13 us, TMAX 20 ns) |
| `settle_us` | us | the larger of `ramp_settle_us` and `en_settle_us` |
| `ramp_settle_us`, `en_settle_us` | us | from the start of the ramp (0 us) and from EN rising (31 us) until ILP, IBP and IHP stay within 0.1 uA of their final values and VREF within 15 mV |
| `ramp_vref_mv`, `en_vref_mv` | mV | final VREF less the operating point's |
| `ramp_idd_pct`, `en_idd_pct` | % | final AVDD + DVDD current against the operating point's |
| `en_low_idd_ua` | uA | AVDD + DVDD current over the last microsecond with EN low (no row reads it) |
| `vref_op`, `idd_op` | V, A | the operating point of the THD fixture |

Each event has a window of 25 us (the 20 us limit, 3 us of margin and the 2 us tail), and "final"
is the mean over the window's last 2 us. A signal's settle time is where its last excursion out of
the band crosses back in, interpolated between the two samples around it. A signal still out of
its band at the window's end counts the whole window, 25 us.

A bias that never starts also settles. The deck therefore compares each event's final VREF and
supply current with the operating point of the THD fixture, and unless VREF is within 15 mV and
the current within 10 % after both events, the measure `startup_live` finds nothing and
`settle_us`, which rests on it, is not printed. signoff then voids the run ("the measure
startup_live found nothing, and other figures rest on it"), and `lp_thd_pct` of that run goes with
it. The comparison is only as good as the operating point, so the deck sets a nodeset of 1.5 V on
VREF. Without it the operating point of a behavioural dead bias (the test case below) is the dead
one (VREF 0 V, 0.5 nA), and only the 10 % band on a current of a nanoampere voided the run.

#### Numerical hazards of the start-up transient

- The trapezoidal rule leaves an undamped alternating error on the output currents after the ramp.
  At TMAX 100 ns and reltol 1e-4 ILP alternated between -0.135 and +0.056 uA from sample to sample
  around its operating point of -0.040 uA, for the whole 150 us of a scratch run. The start-up
  fixture therefore uses Gear integration.
- With Gear at the default trtol of 7, 7 of the 18 points at tt and ff (-40, 27 and 125 C, 3.0, 3.3
  and 3.6 V) ended in a state where the nets inside R1 or R2 sit at hundreds of volts (97 MV in one scratch run),
  and the supply current at -15 to -48 mA. A single Newton solve threw those nets past about 100 V,
  where the kit's res_xhigh_po body (bp2 = -0.1228) turns to negative resistance, in the same step
  in which a follower's X node and its X capacitor's floating plate (cxb) jumped by several volts,
  during the ramp or after EN rose. The gate voided every such run. A shunt of 1 Tohm on every net
  (rshunt) still left 6 of the 18 voided. Of the 7, TMAX 20 ns left one voided, and TMAX 50 ns
  left one of the two it was tried on. reltol 1e-4, maxord 1 and trtol 1 each ran all 7, and trtol 1 was the cheapest, so the deck uses it.

#### Checks of the deck

| test | what it holds |
|---|---|
| `tests/startup_lines.rs` with `benches/tests/startup_check.sp` | the measuring lines, equal line for line to the bench's, on piecewise-linear waveforms of known settle time: either event last, by 0.1 and 0.3 us among others, with VREF, LP or HP last (14.0, 17.3, 16.2 and 19.5 us, to 1 ns), a late bump just inside and just outside each band (0.099 and 0.101 uA, 14.9 and 15.1 mV), a signal that never settles (25 us), final VREF 14 mV off (passes), 16 and 20 mV off after either event (void), supply current 9.5 % off (passes), 10.5 and 15 % off after either event (void), a dead bias (void), and a missing VREF probe, LP output source or DVDD source (void) |
| `tests/thd_lines.rs` with `benches/tests/thd_check_lp.sp` | the THD lines, 1.3 periods from the start, on a current with 1 % at 2 f and 0.5 % at 3 f: 1.11797 % against 1.1180 % |
| `tests/startup_mutants.rs` | the deck at tt, 27 C, 3.3 V on a stand-in biquad whose bias is behavioural (`tests/cases/startup/biquad_standin.spice`) and on the generator's biquad: settle_us under 20 us on both; with `tests/mutants/startup/bias_startup_removed.patch` (the stand-in's kick) and `tests/mutants/startup/biquad_startup_kick_removed.patch` (the bias cell's MN_SUK) the run is void by the start-up gate |

Just outside a band the crossing lies within a step of the bump's corner, and the interpolation
put it 0.067 us early. The measure is good to one step (at most 100 ns), and an excursion shorter
than a step can be missed.

### Figures on the schematic

`signoff run signoff/biquad.toml -j 7` (schematic, 45 points and 30 mismatch samples at tt, 27 C,
3.3 V, 576 s for the spec check on seven cores, the tree of the commit that adds the EN level
shifter) gives the table below. The `ac` columns hold every pass of the deck, DVDD equal to AVDD
and under it; every DVDD pass agrees with its equal-supply pass to 1e-6 relative or better.

| row (limit) | 45 points | worst point | 30 samples |
|---|---|---|---|
| f0 (f0_corners 0.7 to 1.3 MHz; f0_typ 0.95 to 1.05 at tt) | 0.9275 to 1.027 MHz | fs 125 C 3.0 V | 0.9613 to 1.003 MHz |
| q0 (0.601 to 0.813) | 0.7271 to 0.7402  | fs 125 C 3.0 V | 0.7233 to 0.7476  |
| lp_gain (-1 to 1 dB) | -0.01574 to -0.006976 dB | sf -40 C 3.0 V | -0.3649 to 0.3094 dB |
| hp_gain (-1 to 1 dB) | -0.8572 to -0.3436 dB | fs 125 C 3.0 V | -0.6347 to -0.3373 dB |
| idd (600 uA) | 417.4 to 583.4 uA | sf -40 C 3.6 V | 447.3 to 556.7 uA |
| thd_lp (1 %) | 0.08389 to 0.2435 % | fs 125 C 3.0 V | 0.0931 to 1.045 % |
| psr_lp (2 uA/V) | 0.02303 to 0.02931 uA/V | ff -40 C 3.0 V | 0.02159 to 0.06513 uA/V |
| psr_bp (2 uA/V) | 0.1426 to 0.1865 uA/V | ff -40 C 3.0 V | 0.1313 to 0.2928 uA/V |
| psr_hp (2 uA/V) | 0.9055 to 1.346 uA/V | ff -40 C 3.3 V | 0.7169 to 2.772 uA/V |
| startup (20 us) | 8.663 to 16.51 us | sf 125 C 3.0 V |  |
| pd_idd (1 uA) | 0.0003476 to 0.02146 uA | sf 125 C 3.6 V |  |
| notch_depth (stretch, 30 dB) | 31.06 to 34.86 dB | ff 125 C 3.3 V | 28.55 to 36.92 dB |
| ap_ripple (stretch, 1 dB) | 0.5089 to 1.159 dB | fs 125 C 3.0 V | 0.5426 to 0.8711 dB |
| noise (stretch, 8 nA rms) | 10.15 to 11.96 nA | sf 125 C 3.6 V |  |
| lp_offset (stretch, 0.5 uA) | 0.02945 to 0.04643 uA | sf -40 C 3.0 V | 0.001738 to 2.103 uA |
| psr_dvdd (stretch, 0.2 uA/V) | 5.6e-25 to 1.5e-20 uA/V | ff 125 C 3.6 V |  |

Every binding row holds at the 45 points on the schematic, with DVDD at AVDD and under it.
psr_hp_mc misses in 4 of 30 samples and thd_lp_mc in one. idd has 17 uA of room at sf, -40 C,
3.6 V, where the bias cell delivers 16 % more than at tt. The slowest start-up is the AVDD ramp at
sf, 125 C, 3.0 V. The LP noise leaves out R1's and R2's thermal noise: the kit's res_xhigh_po body
is a behavioural resistor, which ngspice treats as noiseless (one 8.26 kohm segment gives 0.36 nA
rms from 100 Hz to 10 MHz against 4.48 nA for 4kT/R). The nodal model puts R's share at ILP at
about 2.1 nA.

With the followers' extracted netlists in place of their schematics (schematic top, bias cell and
passives, 80 fF at A, the kit's resistor temperature law, tt, 27 C, 3.3 V, the draw of the EN buffer
as first built), thd_lp_mc and f0_typ_mc each miss already in one sample of 30. LP THD exceeds 1 %,
an even-order error from one follower's mismatched P and N copies. f0 falls under 0.95 MHz, as
extraction and the capacitance at A put the nominal f0 about 2 % under the schematic's. Over the
points with the same followers and the kit's resistor temperature law, the notch_depth stretch row
misses at the 125 C points.

With `ena` at AVDD the PMOS switches' gates follow AVDD at 100 kHz as their sources do, and the
supply rows moved by under 1 % (psr_hp 1.343 to 1.346 uA/V at worst). DVDD now reaches the
analog side only through the latch's gate capacitance, so psr_dvdd fell from 0.0419 uA/V at worst
to numerical noise. With the buffer on DVDD the same deck gave f0 0.5838 MHz, HP -2.872 dB and
102.3 uA/V on HP at fs, 125 C with AVDD 3.6 V and DVDD 3.0 V.

### Mismatch

The 30 samples at tt, 27 C, 3.3 V of the same run, mean and spread (one standard deviation) of each
figure with DVDD at AVDD:

| row (limit) | mean | sigma | least | greatest |
|---|---|---|---|---|
| f0_typ_mc | 0.9881 MHz | 0.0107 MHz | 0.9613 | 1.003 |
| q0_mc | 0.7348  | 0.00585  | 0.7233 | 0.7476 |
| lp_gain_mc | -0.01374 dB | 0.173 dB | -0.3649 | 0.3094 |
| hp_gain_mc | -0.487 dB | 0.0953 dB | -0.6347 | -0.3373 |
| idd_mc | 507.2 uA | 32.7 uA | 447.3 | 556.7 |
| thd_lp_mc | 0.3887 % | 0.238 % | 0.0931 | 1.045 |
| psr_lp_mc | 0.03101 uA/V | 0.00978 uA/V | 0.02159 | 0.06513 |
| psr_bp_mc | 0.1923 uA/V | 0.049 uA/V | 0.1313 | 0.2928 |
| psr_hp_mc | 1.385 uA/V | 0.531 uA/V | 0.7169 | 2.772 |
| notch_depth_mc | 33.21 dB | 2.34 dB | 28.55 | 36.92 |
| ap_ripple_mc | 0.7137 dB | 0.0968 dB | 0.5426 | 0.8711 |
| lp_offset_mc | 0.4881 uA | 0.451 uA | 0.001738 | 2.103 |

The kit draws each device's mismatch in netlist order, and the EN buffer comes first, so its eight
added devices make these samples a new draw of the same analog devices. At tt without mismatch
every figure is unchanged to the printed digits. The draw before gave idd 428.5 to 590.2 uA (sigma
41.1 uA), psr_hp 0.6288 to 2.781 uA/V with six samples over 2 uA/V, and LP THD 0.8427 % at most.

idd spreads by 33 uA, about 6 %, most of it the bias cell's reference current: its triode resistor
and gate diodes are small devices, the loop's own gain multiplies their threshold mismatch, and
every follower's current follows. Three standard deviations above the mean is about 605 uA, so the
reference needs larger devices and less loop gain before the biquad is laid out. psr_hp spreads to
2.77 uA/V and misses in four samples. In the worst sample of the draw before (2.78 uA/V) VREF, X1
and X2 moved with AVDD as at the typical point (5.3 mV/V, X2 - X1 0.1 mV/V at 100 kHz), while IHP
carried 28 nA/V against 12 nA/V: the excess goes straight from AVDD into cf2's + output, whose
cancellation the mismatch breaks. On the follower's own ac bench with 30 samples
(`signoff sim signoff/cf.toml ac --schematic --samples 30`) cf2's Z1 reads 0.46 to 6.9 nA/V, and
13 of 30 samples exceed the 3 nA/V of psr_z, a row with no mismatch twin. LP THD exceeds 1 % in
sample 6 of this draw (1.045 %), which is not analysed yet.

### Second opinions

- Input-referred supply rejection against the output-referred figure, by hand (tt, 27 C, 3.3 V, a
  copy of the ac run on the bias cell with four capacitor units at each gate diode). With 1 V on
  AVDD at 100 kHz the outputs carry 11.975 nA (IHP), 24.37 nA (IBP) and 27.21 nA (ILP). The signal
  gains at 100 kHz are -40.068, -16.882 and -0.0117 dB, that is 0.009922, 0.14334 and 0.99865. By
  hand that gives 1.2069, 0.1700 and 0.02724 uA/V, and the deck printed 1.20689, 0.17021 and
  0.027243 uA/V. The HP gain at 100 kHz also agrees with (f/f0)^2 = 0.0103 (-39.8 dB) for the
  measured f0 of 0.987 MHz.
- THD: the LP lines of the tran deck read 1.11797 % on a current of known distortion (1 % second
  and 0.5 % third harmonic, 1.1180 % expected), `benches/tests/thd_check_lp.sp` in
  `tests/thd_lines.rs`.

### Crossings

`make crossings` runs the ac bench at tt with the kit's resistor and capacitor corners both high
and both low, at the 45 points' temperatures and supplies (schematic, `signoff/biquad_crossings.toml`).
The crossings of process, temperature and supply that the plan names (ss, -40 C, 3.0 V; ff, 125 C,
3.0 V; sf and fs at both temperatures and 3.0 V) are points of the biquad's own 45. With both high
and R flat over temperature, as the simulator runs the kit's resistor, f0 is 0.754 to 0.800 MHz
and every other row holds (HP at 10 MHz -0.71 dB at worst, psr_hp at most 0.79 uA/V). With the
kit's resistor temperature law, f0 with both high falls under 0.7 MHz at -40 C on tt, ss and ff.
With both low, f0 is 1.219 to 1.318 MHz and psr_hp misses at four of the nine points,
up to 2.17 uA/V (worst -40 C, 3.3 V), because C1 and C2 are smaller and the HP gain at 100 kHz
falls with them. HP at 10 MHz is -0.779 dB at worst (125 C, 3.0 V). DR-11 keeps the R and C corners
out of the f0 rows; the psr_hp miss is listed in signoff/pending under the crossings (make
crossings, 2026-12-25, the bias cell as committed with this note).

### Sign-off with no layout

With `layout = ""` signoff judges each binding row's `ROW/schematic` item on the schematic and
fails each `ROW` item with "biquad has no layout yet". DRC, LVS, extraction and LEF make no item at
all, only a note, so their pending rows are replaced by one project row until stage 9.
