# cf1, cf2, cf3: class-AB current followers

Hand sizing of the followers of the biquad (gm/ID sizing is a later stage). Generator:
`src/circuits/cf.rs`; sizes in `Sizes::default()`, overridable with `incufo build --sizes FILE`.
Figures name the run that made them; "schematic" is `signoff sim ... --schematic`, "extracted" is
`signoff run signoff/cf.toml` (parasitic capacitance from the layout).

## Circuit

| block | devices | current (design) | why |
|---|---|---|---|
| bias | N_B2/N_B cascoded diode at IBIAS; N_BP/NC_BP, N_BVP/NC_BVP cascoded mirrors; P_B, P_BVN | IBIAS 10 uA (5 units of 2 uA); PMOS bias 4 uA; cascode biases 2 uA each | every mirror of equal one-finger units: the kit's models pick a parameter bin by total width, and a 12-finger device carried 22 % less per finger than a 2-finger one at equal bias (tt, 27 C) |
| PMOS pair | P_AT tail (12 units, 24 uA), P_AR (VREF), P_AX (X), W/L 40/1 | ia = 12 uA a side | drives gn |
| NMOS pair | N_AT tail (12 units), N_AR, N_AX, W/L 20/1 | ia = 12 uA a side | drives gp |
| gate drivers | N_L, P_L: diodes of the push-pull's own finger, 2 fingers | pd = ia - ia/3 = 8 uA | one pole from X to each gate |
| X-side mirrors | N_LX (6 units) to N_SN (2 units); P_LX to P_SP | takes ia/3 from the VREF side | the driver diode sees both halves of the pair's signal: loop gain x 4/3 at no current; equal drain voltages, no systematic offset |
| X stage | P_X, PC_X, NC_X, N_X (P 8/2, N 5/2, cascodes 4/0.5) | iq = 8 uA | the same cascodes and bias as every copy (DR-2) |
| - output | a replica of the X stage | iq | sinks the current that flows into X |
| + output | a replica whose drains feed crossed cascoded mirrors (PD/PDC/PO/POC, ND/NDC/NO/NOC) | 2 iq | delivers the current that flows into X |
| cf2 dummy | P_DUM, N_DUM with their cascodes off | 0 | the gate nodes of cf2 carry cf1's load |
| C at X | N_CX, 2 x 10/10 MOS | - | damps the loop with no load at X |
| power-down | EN inverter; clamps pull gp, pb, vcp and the + mirrors' PMOS gates to AVDD, gn, nb, IBIAS, vcn and the + mirrors' NMOS gates to AVSS | - | DR-6: no gate floats when EN is low |

Quiescent AVDD current by hand (design currents) against the schematic (tt, 27 C, 3.3 V):
RESULT_IQ

## Loop, Rx and bandwidth

X is an integrating node (the cascoded push-pull is a current source), so

    Yx(s) = s Cx + G / (1 + s/wp),   G = (1 + m)/2 (gm_AP r_N + gm_AN r_P)

with m = 1/3 the X-side mirror ratio, gm_AP and gm_AN the pair devices' gm and r the replica-to-
driver-diode gm ratio; wp is the gate nodes' pole (driver diode gm over the gate capacitance of every
replica). Rx = 1/|Yx| at 1 MHz is 1/G while wp is well above 1 MHz. The current gain is
G(s)/(s Cx + G(s)): a second-order low-pass with w0 = sqrt(G wp / Cx) and Q = sqrt(G / (Cx wp)).

RESULT_RX

**Why Rx is not met.** For Q <= 0.7 (no peaking) with the load of fixture A (no capacitor at X)
the loop needs wp >= 2 G/Cx, and alpha_bw >= 50 MHz needs w0 = Q wp >= 2 pi 50 MHz, so wp >= 450
Mrad/s. With 10 pF at X the peaking row holds whatever G is. Rx <= 200 ohm needs G >= 5 mS, and then
Cx >= 2 G / wp = 22 pF inside the cell. The gate pole is gm_diode / C_gates: with four replicas of
16 um2 PMOS on gp (cf3) C_gates is about 0.2 pF, so wp >= 450 Mrad/s needs a driver gm of 90 uS
and G = 5 mS a pair gm of 7.5 mS: about 400 uA in the amplifier at gm/ID = 20, against a cell budget
of 90 to 150 uA. What would close it: a two-path amplifier (a slow, high-gain path for 1 MHz beside the
fast path that sets the damping), or Rx allowed where the biquad needs it (R1 = 20 kohm: 200 ohm is
1 %).

## Headroom at 3.0 V, ss, -40 C

RESULT_HEADROOM

## Offsets from the kit's matching constants

Avt = 12 mV um (pfet_g5v0d10v5), 8.2 mV um (nfet_g5v0d10v5); sigma(dVt) of a pair is sqrt(2) Avt /
sqrt(W L).

RESULT_OFFSET

## Figures

RESULT_FIGURES

## Weaknesses left

RESULT_WEAK
