biquad tran: THD of the LP output, start-up from the AVDD ramp and from EN
* signoff supplies models, temperature, seed, {vdd} and the cells.
* One instance, two fixtures in turn. Every output is held at 1.5 V by its own source, whose branch
* current is the output current; -i(VAVDD) - i(VDVDD) is the supply current.
VAVDD avdd 0 pwl(0 {vdd} 1 {vdd})
VDVDD dvdd 0 {vdd}
VEN en 0 pwl(0 {vdd} 1 {vdd})
IIN 0 iin dc 0 sin(0 10u 100k)
X1 avdd 0 dvdd 0 en iin ilp ibp ihp biquad
VLP ilp 0 1.5
VBP ibp 0 1.5
VHP ihp 0 1.5
* A self-biased bias has a second, dead operating point. The start-up check compares against the
* operating point of the THD fixture, so that one must be the live one.
.nodeset v(x1.vref)=1.5

.control
set num_threads=1
set nfreqs=10
optran 0 1 1 100n 10u 0

* THD
* The LP output settles within 3 us of the sine's start: fourier takes the last period, 3 to 13 us,
* and agrees with a 5-period run to 3e-5 relative. Its first command names the LP result thd11.
tran 20n 13u 0 20n
let vref_op = v(x1.vref)[0]
let idd_op = -i(vavdd)[0] - i(vdvdd)[0]
let vdd_op = v(avdd)[0]
set vref_op = "$&vref_op"
set idd_op = "$&idd_op"
set vdd_op = "$&vdd_op"
print vref_op idd_op
fourier 100k i(vlp)
let lp_thd_pct = thd11
print lp_thd_pct

* START-UP
* AVDD ramps over 0 to 10 us, EN falls at 26 us and rises at 31 us. Each event has a 25 us window
* (20 us limit, 3 us margin, 2 us tail for the final values).
* Gear integration, because the trapezoidal rule leaves an undamped alternating error of about
* 0.1 uA in the output currents after the ramp, as large as the band. trtol 1 (default 7) keeps the
* steps short where the followers turn on. With longer steps a Newton iterate can throw the nets
* inside R1 or R2 past 100 V, where the kit's res_xhigh_po body turns to negative resistance, and
* the run then settles there, drawing tens of mA.
option method=gear
option trtol=1
alter @iin[sin] = [ 0 0 100k ]
alter @vavdd[pwl] = [ 0 0 10u $vdd_op ]
alter @ven[pwl] = [ 0 $vdd_op 26u $vdd_op 26.1u 0 31u 0 31.1u $vdd_op ]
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
