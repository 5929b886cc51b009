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

`incufo core` draws the core from `specs/biquad_1mhz.toml` (R = 37.5 kohm, Q0 0.7071). The drawn
f0 is the centre of the window that keeps f0_typ_mc and f0_corners under both sets of the kit's
resistor coefficients (the note on the biquad's equations, section f0 over temperature), 0.9842
MHz. Each follower's Rx is taken off the resistor in series with its X, and the heads are counted
in the segments.

| element | drawn | as the filter sees it |
|---|---|---|
| R1 | 4 segments of 5.73 x 23.35 um, 33.05 kohm | 37.50 kohm with Rx1 4452 ohm |
| R2 | 4 segments of 5.73 x 23.35 um, 33.05 kohm | 37.50 kohm with Rx3 4452 ohm |
| C1 | 2 units of 27.46 x 27.46 um, 3.049 pF | |
| C2 | 4 units, 6.098 pF | |
| f0, Q0 | | 0.9841 MHz, 0.7071 |

Rx is read from the followers' macromodels at tt, 27 C, 3.3 V (`make core` in the CI run of commit
b630863, 2026-12-24). The
level is not fixed here. It is tabulated in section Resistor level and fixed in stage 6, after
the follower's redesign.

## The core's ac rows

`make core-sim` runs `benches/biquad/ac.sp` through `signoff sim signoff/biquad_core.toml` on the
schematic with bench bias (2026-12-24, on the tree of commit b630863). The rows belong to the whole
biquad, which stage 6 builds, so these are the core's figures, not a sign-off. The combined
library keeps R flat over temperature, so f0 moves here by the followers alone.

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

f0 misses f0_typ at every point, because the core is drawn 6 % low (section The model against
ngspice). hp_gain holds at R = 37.5 kohm at these three points but not at the 45 points with R(T),
where the model puts it at -1.5 to -1.7 dB for 35 to 40 kohm (the model reads 0.3 to 0.4 dB low). Q0 from the BP bandwidth and Q0 from the
LP phase slope at -90 degrees agree within 0.8 % (0.7198 against 0.7143 at tt,
`tests/biquad_core_ac.rs`). noise, lp_offset, pd_idd and the tran rows are not measured by this
deck yet.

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

## The tran bench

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
VREF. Without it the operating point of the stand-in's dead variant (below) is the dead one
(VREF 0 V, 0.5 nA), and only the 10 % band on a current of a nanoampere voided the run.

### Numerical hazards of the start-up transient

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

### Checks of the deck

| test | what it holds |
|---|---|
| `tests/startup_lines.rs` with `benches/tests/startup_check.sp` | the measuring lines, equal line for line to the bench's, on piecewise-linear waveforms of known settle time: either event last, by 0.1 and 0.3 us among others, with VREF, LP or HP last (14.0, 17.3, 16.2 and 19.5 us, to 1 ns), a late bump just inside and just outside each band (0.099 and 0.101 uA, 14.9 and 15.1 mV), a signal that never settles (25 us), final VREF 14 mV off (passes), 16 and 20 mV off after either event (void), supply current 9.5 % off (passes), 10.5 and 15 % off after either event (void), a dead bias (void), and a missing VREF probe, LP output source or DVDD source (void) |
| `tests/thd_lines.rs` with `benches/tests/thd_check_lp.sp` | the THD lines, 1.3 periods from the start, on a current with 1 % at 2 f and 0.5 % at 3 f: 1.11797 % against 1.1180 % |
| `tests/startup_mutants.rs` | the deck at tt, 27 C, 3.3 V on the stand-in: settle_us under 20 us; with `tests/mutants/startup/bias_startup_removed.patch` the run is void by the start-up gate |

Just outside a band the crossing lies within a step of the bump's corner, and the interpolation
put it 0.067 us early. The measure is good to one step (at most 100 ns), and an excursion shorter
than a step can be missed.

### Figures on the stand-in

The bias cell is not built yet, so the deck was run on a stand-in
(`tests/cases/startup/biquad_standin.spice`): the core from `make core` (`tests/startup_mutants.rs`
draws it with the hand sizes instead), an EN buffer of two
inverters on DVDD, and a behavioural self-biased bias whose VREF settles through a 1 us time
constant, with a dead state at zero current and a start-up current source that lifts it out. The
start-up figures are the stand-in's and say nothing of the real bias. Runs of
`signoff sim ... tran --schematic` on a scratch configuration whose `biquad` is the stand-in, with
the deck of commit e67a572 (2026-12-25):

| point | lp_thd_pct | settle_us | ramp, EN settle | worst final VREF, current |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 0.1392 % | 16.737 us | 16.737, 10.075 us | -0.014 mV, -0.0006 % |
| ss, -40 C, 3.0 V | 0.1156 % | 17.467 us | 17.467, 10.072 us | -0.023 mV, -0.0014 % |
| ff, 125 C, 3.6 V | 0.2033 % | 16.147 us | 16.147, 10.081 us | -0.010 mV, -0.0004 % |

Over the 45 points no run was void. THD is 0.1085 to 0.2187 % (worst ff, 125 C, 3.0 V) and settle_us
16.13 to 17.48 us (worst ff, 125 C, 3.0 V). That sweep ran before `en_low_idd_ua` was added, which
changes no analysis.

THD over 1.3 periods against 5 periods (stand-in, the same runs' deck with only the stop time
changed):

| point | 1.2 periods | 1.3 periods | 5 periods |
|---|---|---|---|
| tt, 27 C, 3.3 V | 0.139456 % | 0.139214 % | 0.139218 % |
| ss, -40 C, 3.0 V | 0.115805 % | 0.115610 % | 0.115614 % |
| ff, 125 C, 3.6 V | 0.203639 % | 0.203318 % | 0.203323 % |

The fourier window of 1.2 periods starts while the LP output is still settling and reads 1.6e-3 to
1.7e-3 high. From 1.3 periods it agrees within 3.1e-5, and from 1.5 periods within 4e-7 (tt, 27 C,
3.3 V).

### Cost

At tt, 27 C, 3.3 V on the stand-in, alone on one core with one thread (`rusage everything`, least
of three runs, 9.5 to 11.7 s): reading and expanding 1.0 s, THD operating point and transient 2.6 s
(658 steps), start-up 6.0 s (1907 steps, 6801 iterations), 9.5 s in all. The machine is shared,
and five runs side by side with the followers' tran deck on the schematic took 10.1 to 17.6 s
against 4.8 to 8.3 s, 1.2 to 2.7 times as long (median 2.2). The plan's budget is 14 s of a core
inside CI. The real bias and EN buffer add devices and their own start-up, so the figure must be
taken again on the built biquad.
