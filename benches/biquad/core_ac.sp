biquad core ac: f0, Q0, gains, notch, allpass, supply current and supply rejection
* signoff supplies models, temperature, seed, {vdd} and the cells.
* One instance of the core. IBIAS1..3 are pushed in by ideal 10 uA sources and VREF is an ideal
* 1.5 V source (the bias cell comes in stage 6), so idd_ua is the AVDD current without the bias.
* Every output is held at 1.5 V by its own source, whose branch current is the current delivered out
* of the output (it flows into the source's + node). Notch = LP + HP and allpass = LP + BP + HP are
* sums of those currents, as joined outputs would carry.
* signal, 1 A ac into IIN, 100 points a decade from 10 kHz to 100 MHz:
*   f0_mhz = sqrt(f_lo f_hi) of the BP -3 dB points (DR-8); q0 = f0/(f_hi - f_lo);
*   q0_slope = -(1/2) d(phase)/d(ln f) of LP at its -90 degree point (a second method, no row reads it);
*   lp_gain_db at 100 kHz, hp_gain_db at 10 MHz;
*   notch_depth_db = notch gain at 100 kHz over its least gain in the sweep, dB;
*   ap_ripple_db = the largest |allpass gain| in dB from 100 kHz to 10 MHz.
* supply, 1 V ac on AVDD, IIN ac 0: lp/bp/hp_ua_per_v = |output current| / |the output's signal gain|
*   at 100 kHz, in uA/V (input-referred).
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}
VDD avdd 0 dc {vdd} ac 0
IB1 0 ibias1 {ibias}
IB2 0 ibias2 {ibias}
IB3 0 ibias3 {ibias}
IIN 0 iin dc 0 ac 1
X1 avdd 0 en ibias1 ibias2 ibias3 vref iin ilp ibp ihp biquad_core
VLP ilp 0 dc 1.5 ac 0
VBP ibp 0 dc 1.5 ac 0
VHP ihp 0 dc 1.5 ac 0

.control
set num_threads=1
* Every operating point starts with gmin stepping: Newton's first iterations from the junction guesses
* wander in the followers, and at tt -40 C 3.6 V and fs 27 C 3.3 V an iterate overflowed a resistor
* body's expression (an ngspice error, which voids the run).
optran 0 1 1 100n 10u 0

* OPERATING POINT
op
* a source's branch current flows into its + node, so the current drawn from AVDD is -i(VDD)
let idd_ua = -i(vdd)*1e6
print idd_ua

* SIGNAL
ac dec 100 10k 100meg
let fmhz = real(frequency)/1e6
let lp = i(vlp)
let bp = i(vbp)
let hp = i(vhp)
let bp_db = db(bp)
meas ac bp_peak_db max bp_db
let bp_level = bp_peak_db - 3.0103
meas ac f_lo find fmhz when bp_db = bp_level rise = 1
meas ac f_hi find fmhz when bp_db = bp_level fall = 1
let f0_mhz = sqrt(f_lo*f_hi)
print f0_mhz
let q0 = f0_mhz/(f_hi - f_lo)
print q0
let lp_phase = cph(lp)
let minus_90 = -pi/2
meas ac f_90 when lp_phase = minus_90 cross = 1
let f_up = f_90*1.02
let f_down = f_90/1.02
meas ac phase_up find lp_phase at = $&f_up
meas ac phase_down find lp_phase at = $&f_down
let q0_slope = -0.5*(phase_up - phase_down)/ln(1.02*1.02)
print q0_slope
let lp_db = db(lp)
meas ac lp_gain_db find lp_db at = 100k
let hp_db = db(hp)
meas ac hp_gain_db find hp_db at = 10meg
let notch_db = db(lp + hp)
meas ac notch_100k find notch_db at = 100k
meas ac notch_least min notch_db
let notch_depth_db = notch_100k - notch_least
print notch_depth_db
let ap_db = abs(db(lp + bp + hp))
meas ac ap_ripple_db max ap_db from = 100k to = 10meg
* the signal gains at 100 kHz, kept as strings: the next analysis starts a plot of its own
meas ac lp_sig find lp_db at = 100k
meas ac bp_sig find bp_db at = 100k
meas ac hp_sig find hp_db at = 100k
set lp_sig_db = $&lp_sig
set bp_sig_db = $&bp_sig
set hp_sig_db = $&hp_sig

* SUPPLY INJECTION
alter @iin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let lp_ua_per_v = abs(i(vlp))*1e6/exp(ln(10)*$lp_sig_db/20)
print lp_ua_per_v
let bp_ua_per_v = abs(i(vbp))*1e6/exp(ln(10)*$bp_sig_db/20)
print bp_ua_per_v
let hp_ua_per_v = abs(i(vhp))*1e6/exp(ln(10)*$hp_sig_db/20)
print hp_ua_per_v
.endc
.end
