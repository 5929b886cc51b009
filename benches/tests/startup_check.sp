startup_check: the start-up measure of benches/biquad/tran.sp applied to waveforms of known settle time
* Plain ngspice, no models: ngspice -b benches/tests/startup_check.sp, with a .spiceinit holding
* set ngbehavior=hsa and set num_threads=1. tests/startup_lines.rs runs it case by case, each case
* with its own values of the parameters below.
* The measuring lines from "let vref_op = v(x1.vref)[0]" to "set vdd_op" and from
* "let vref_op = $vref_op" to "print settle_us" are those of the bench, line for line.
* In each event every signal starts 10 bands off its final value and falls back linearly over 1 us,
* so it crosses into its band exactly at its settle time (settle_SIGNAL_EVENT, from the event's start,
* which is 0 for the ramp and 31 us for EN). A flat bump of bump_bp_1 on BP (ramp) and of bump_vref_2
* on VREF (EN) starts at bump_at from the event's start: it rises over 0.2 us, stays 1 us and falls
* over 0.2 us. The final VREF is offset from the operating point's by vref_off_EVENT (V) and the final
* supply current by the fraction idd_off_EVENT.
.param vdd=3.3
.param vref_op=1.5
.param idd_op=500u
.param lp_final=-40n
.param bp_final=-26n
.param hp_final=-12n
.param settle_lp_1=12u
.param settle_bp_1=9u
.param settle_hp_1=8u
.param settle_vref_1=14u
.param settle_lp_2=7u
.param settle_bp_2=8u
.param settle_hp_2=6u
.param settle_vref_2=11u
.param bump_at=18u
.param bump_bp_1=0
.param bump_vref_2=0
.param vref_off_1=0
.param vref_off_2=0
.param idd_off_1=0
.param idd_off_2=0

.func fall(cross, excess) {excess*min(1, max(0, (cross + 0.1u - time)/1u))}
.func bump(start, height) {height*min(min(1, max(0, (time - start)/0.2u)), max(0, (start + 1.4u - time)/0.2u))}
.func event(ramp, en) {time < 28.5u ? ramp : en}

.subckt biquad AVDD AVSS DVDD DVSS MODE ILP IBP IHP
Blp AVSS ILP i = lp_final + v(MODE)*event(fall(settle_lp_1, 1u), fall(31u + settle_lp_2, 1u))
Bbp AVSS IBP i = bp_final + v(MODE)*event(fall(settle_bp_1, 1u) + bump(bump_at, bump_bp_1), fall(31u + settle_bp_2, 1u))
Bhp AVSS IHP i = hp_final + v(MODE)*event(fall(settle_hp_1, 1u), fall(31u + settle_hp_2, 1u))
Bvref vref AVSS v = vref_op + v(MODE)*event(vref_off_1 + fall(settle_vref_1, 0.15), vref_off_2 + fall(31u + settle_vref_2, 0.15) + bump(31u + bump_at, bump_vref_2))
Bavdd AVDD AVSS i = idd_op*(1 + v(MODE)*event(idd_off_1, idd_off_2))
Bdvdd DVDD DVSS i = 1n
.ends biquad

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
VMODE mode 0 0
X1 avdd 0 dvdd 0 mode ilp ibp ihp biquad
VLP ilp 0 1.5
VBP ibp 0 1.5
VHP ihp 0 1.5

.control
set num_threads=1

* the operating point, as the THD fixture reads it
tran 20n 1u 0 20n
let vref_op = v(x1.vref)[0]
let idd_op = -i(vavdd)[0] - i(vdvdd)[0]
let vdd_op = v(avdd)[0]
set vref_op = "$&vref_op"
set idd_op = "$&idd_op"
set vdd_op = "$&vdd_op"

* the start-up waveforms on the bench's time grid
option method=gear
option trtol=1
alter vmode dc = 1
tran 100n 56u 0 100n
let vref_op = $vref_op
let idd_op = $idd_op
let idx = vector(length(time))
let w_lp = i(vlp)
let w_bp = i(vbp)
let w_hp = i(vhp)
let w_vref = v(x1.vref)
let w_idd = -i(vavdd) - i(vdvdd)
let band_lp = 0.1e-6
let band_bp = 0.1e-6
let band_hp = 0.1e-6
let band_vref = 15e-3
foreach ev 1 2
  let ta = ($ev - 1)*31e-6
  let tb = ta + 25e-6
  let tf = tb - 2e-6
  let inwin = (time ge ta)*(time le tb)
  let lastwin = vecmax(inwin*idx)
  let settle = 0
  foreach sig lp bp hp vref
    meas tran fin_$sig avg w_$sig from=$&tf to=$&tb
    let excess = abs(w_$sig - fin_$sig) - band_$sig
    let outside = (excess gt 0)*inwin
    if vecmax(outside) > 0
      * settled where the last excursion crosses back into the band, or never
      let k = vecmax(outside*idx)
      let ts = tb
      if k < lastwin
        let ts = time[k] + (time[k+1] - time[k])*excess[k]/(excess[k] - excess[k+1])
      end
      if ts - ta > settle
        let settle = ts - ta
      end
    end
  end
  meas tran fin_idd avg w_idd from=$&tf to=$&tb
  let settle_$ev = settle
  let live_$ev = (abs(fin_vref - vref_op) le 15e-3)*(abs(fin_idd - idd_op) le 0.1*abs(idd_op))
  let vref_err_$ev = (fin_vref - vref_op)*1e3
  let idd_err_$ev = (fin_idd/idd_op - 1)*100
end
let ramp_settle_us = settle_1*1e6
let en_settle_us = settle_2*1e6
let ramp_vref_mv = vref_err_1
let en_vref_mv = vref_err_2
let ramp_idd_pct = idd_err_1
let en_idd_pct = idd_err_2
print ramp_settle_us en_settle_us ramp_vref_mv en_vref_mv ramp_idd_pct en_idd_pct
meas tran en_low_idd avg w_idd from=30e-6 to=31e-6
let en_low_idd_ua = en_low_idd*1e6
print en_low_idd_ua

* A bias that never starts settles too. Unless both events end at the operating point's VREF and
* supply current, this measure finds nothing and settle_us, which rests on it, is not printed, so
* the run is void.
let startup_gate = live_1*live_2*time/time[length(time) - 1]
meas tran startup_live when startup_gate = 0.5
let settle_us = settle_1*1e6 + 0*startup_live
if settle_2 > settle_1
  let settle_us = settle_2*1e6 + 0*startup_live
end
print settle_us
.endc
.end
