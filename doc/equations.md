# The biquad's equations

The filter is the three-follower universal biquad of Senani and Gupta ("Current-Mode Universal
Biquad Using Current Followers: A Minimal Realization", Fig. 2 and equations (1) to (4)). Each
follower holds its X node at VREF and copies the current into X to its Z outputs. A + output
delivers that current, a - output sinks it.

| node | what meets there |
|---|---|
| A (IIN) | input current, R1 to X1, C1 to X2, z33 (-) of CF3 |
| B | C2 to AVSS, z11 (+) of CF1, z31 (+) of CF3, R2 to X3 |
| ILP, IBP, IHP | z32 (+) of CF3, z12 (-) of CF1, z21 (+) of CF2 |

Node analysis gives, with D(s) = s^2 + s/(C1 R1) + 1/(C1 C2 R1 R2):

| output | I_out / I_in |
|---|---|
| LP | 1/(C1 C2 R1 R2) / D(s) |
| BP | -(s/(C1 R1)) / D(s) (inverting) |
| HP | s^2 / D(s) |
| notch | LP + HP |
| allpass | LP + BP + HP |

so f0 = 1/(2 pi sqrt(C1 C2 R1 R2)), Q0 = sqrt(C1 R1/(C2 R2)), the BP bandwidth is 1/(2 pi C1 R1)
and H0 = 1 for LP (DC), BP (at f0) and HP (high frequency). For R1 = R2 = R the inverse is
C1 = Q0/(2 pi f0 R) and C2 = 1/(2 pi f0 Q0 R). The code is in `src/filter/`.

## Specifications

| file | R1, R2 | C1 | C2 | f0 | Q0 |
|---|---|---|---|---|---|
| `specs/paper_example.toml` (the paper's example) | 1 kohm | 112.5 pF | 225 pF | 1.000351 MHz | 0.707107 |
| `specs/onchip_1mhz.toml` (scaled to the chip) | 20 kohm | 5.625 pF | 11.25 pF | 1.000351 MHz | 0.707107 |

Both are 1.000 MHz, 0.7071 and H0 = 1 within the files' 0.1 % tolerance (f0 is +0.035 %). A
specification gives either every element or `r_ohm`, from which C1 and C2 follow. A malformed
file is refused with its name and the key, for example
`specs/x.toml: not a valid filter specification: key q0: -0.7071 is not a positive number`.

`incufo equations SPEC` prints the figures below and writes `build/equations/NAME/responses.csv`
(magnitude in dB and phase in degrees of the five outputs, 1 kHz to 100 MHz, 100 points a decade)
and `bode.svg`. `make equations` runs it on both files, and `make test` includes it.

## Sensitivities

The paper's sensitivities are checked against central differences (0.1 % steps) of f0, bandwidth,
Q0 and H0 measured on the responses themselves. There, f0 is where the LP phase crosses -90
degrees, H0 is the BP gain there, and the bandwidth lies between the BP half-power points, so the
closed forms are not used. The check fails past 1e-3, which is well under a factor of 2 on a 1/2
entry (0.25), a swapped sign (1.0) or R1 and R2 swapped in a bandwidth or Q0 entry (1.0).

| figure | R1 | R2 | C1 | C2 |
|---|---|---|---|---|
| f0 | -1/2 | -1/2 | -1/2 | -1/2 |
| bandwidth | -1 | 0 | -1 | 0 |
| Q0 | +1/2 | -1/2 | +1/2 | -1/2 |
| H0 | 0 | 0 | 0 | 0 |

Every entry agrees to 2.1e-12 or better on both specifications (`make equations` in the CI run of
commit 141d786, 2026-12-24), and within the 1e-3 tolerance on a case
with R1 and R2 unequal and Q0 = 2 (unit tests in `src/filter/sensitivity.rs`).

## Ideal-follower run

The bench model `biquad_ideal` (`src/filter/ideal.rs`) holds each X at VREF with a 0 V source and
makes every Z output a current-controlled current source with the senses above. It never enters a
signed-off cell. The deck holds three copies, with the outputs apart, LP and HP joined (the notch)
and all three joined (the allpass), each output held at VREF by its own source. One `.ac` sweep
from 1 kHz to 100 MHz at 100 points a decade, the density of the biquad's own bench, is compared
with the equations at every point. The BP -3 dB frequencies come from ngspice `meas` at the peak
minus 3.0103 dB, as the biquad bench will measure them.

| figure | paper example | on-chip | tolerance |
|---|---|---|---|
| worst magnitude deviation, any output | 8.7e-7 dB (notch, 1.023 MHz) | 8.7e-7 dB (notch, 1.023 MHz) | 0.01 dB |
| worst phase deviation, any output | 6.9e-7 degrees (allpass, 1.072 MHz) | 6.9e-7 degrees | 0.1 degrees |
| f0 = sqrt(f_lo f_hi) | 1.000416 MHz, +0.0064 % | 1.000416 MHz, +0.0064 % | 0.1 % |
| Q0 = f0/(f_hi - f_lo) | 0.707153, +0.0065 % | 0.707153, +0.0065 % | 0.1 % |
| Q0 from the LP phase slope at -90 degrees | 0.706911, -0.034 % from the bandwidth's | the same | 0.1 % |

The two specifications have the same time constants, and ngspice gives the same normalised
figures to the printed digits. Run: `make equations` (`incufo equations` on both files) in the CI
run of commit 141d786, 2026-12-24, ngspice-45.

The second opinion on Q0 uses the LP phase slope at f0, where d(phase)/d(ln f) = -2 Q0 for a
second-order lowpass. It is read from the same sweep by central differences and agrees with the
bandwidth's Q0 to 0.034 %.

The same deck at coarser densities shows why DR-8 needs the -3 dB points read at a fine sweep.
With 20 points a decade sqrt(f_lo f_hi) errs by +0.136 %, at 50 by +0.022 % and at 100 by
+0.0064 % (hand runs of the paper example's deck, 2026-12-24).

The checks are tested on changed decks (`tests/equations_ideal.rs`). A BP output of the wrong sense
is 180 degrees off, a doubled HP copy is +6.02 dB off, LP and HP swapped fail at the LP phase, and
C2 0.3 % large moves the measured f0 by -0.15 % and fails. A missing `f_hi` line, a truncated
`responses.txt`, no file at all and a deck whose `meas` finds no crossing each fail too. The unit
tests in `src/filter/compare.rs` put values 1 % inside and 1 % outside each tolerance, in both
orders where the worst point is picked.

## f0 over temperature and the centring window (DR-11)

The MIM capacitor has no temperature coefficient, so f0(T)/f0(27 C) = R(27 C)/R(T) of
res_xhigh_po. The kit gives that resistor's body two different coefficients, and
`incufo equations specs/onchip_1mhz.toml` reads both from $PDK_ROOT (figures from the CI run of
commit 141d786):

| source | tc1 (1/K) | tc2 (1/K^2) | from | R(-40 C)/R(27 C) | R(125 C)/R(27 C) |
|---|---|---|---|---|---|
| ngspice library, inline on the body | -1.47e-3 | 2.7e-6 | 27 C | 1.1106 | 0.8819 |
| combined library, body model card | -2.47e-3 (-1.47e-3 - 5e-7 x 2000 ohm) | 2.7e-6 | 25 C | 1.1778 | 0.7839 |

Both are checked against ngspice (`tests/resistor_tempco.rs`, same CI run). The ngspice library's resistor
(w = 5.73 um, l = 57.3 um, 20.23 kohm at 27 C) simulates 1.11025 and 0.88173, within 0.03 % of
the body's coefficients alone, because the heads carry a smaller coefficient. A plain resistor
on the combined library's model card simulates exactly the card's ratios. The combined
library's own xhigh_po instance moves by less than 0.05 % from -40 to 125 C. Its body value
holds v(t1,t2), so ngspice turns it into a B source and drops the model card's coefficients.
signoff loads the combined library, so its runs see f0 flat over temperature. Row f0_corners
therefore stands in `signoff/pending` with a `tool:` reason, and this window stands in for it
until the biquad is run with a library whose resistor follows temperature.

The window is the f0 at tt, 27 C, 3.3 V that keeps f0 x (1 +- 1.5 %) inside f0_typ_mc (0.95 to
1.05 MHz) and f0 x R(27 C)/R(T) x (1 +- 1.5 %) inside f0_corners (0.70 to 1.30 MHz) at -40 and
125 C. The 1.5 % covers every other shift (Rx, current gains, parasitics).

| coefficients | f0 at 125 C | f0 at -40 C | window at tt, 27 C | centre |
|---|---|---|---|---|
| ngspice library | x1.134 | x0.900 | 0.9645 (f0_typ_mc) to 1.0345 (f0_typ_mc) MHz | 0.9995 MHz |
| combined library | x1.276 | x0.849 | 0.9645 (f0_typ_mc) to 1.0040 (f0_corners) MHz | 0.9842 MHz |
| both | | | 0.9645 to 1.0040 MHz | 0.9842 MHz |

We size to the window under both sets, centred at 0.984 MHz, since we can't tell from the kit
which set the silicon follows. The plan's 0.965 to 0.999 MHz uses the combined library's
coefficients, and its upper edge matches 2 % rather than 1.5 % of other shift on the hot side.
Its centre of 0.985 MHz stands. The paper-scaled elements (f0 = 1.00035 MHz) lie inside the
window but 1.6 % above its centre, so the sizing stage must move them.

The two libraries also differ at 27 C. The model card counts from 25 C, which puts R(27 C)
0.49 % under the nominal sheet value, and the ngspice library counts from 27 C.

The R and C process corners (rs 2000 -+ 300 ohm/sq, MIM 2.0 -+ 0.22 fF/um^2) are no row and are
not in this window. The datasheet will report them.
