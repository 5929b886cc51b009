biquad ac: supply current, power-down, offset, f0, Q0, gains, notch, allpass, supply rejection and noise
* signoff supplies models, temperature, seed, {vdd} and the cells.
* One instance of the biquad. AVDD and DVDD are {vdd} from sources of their own, and EN sits at the
* DVDD level (EN's source carries DVDD's ac as well, as logic on DVDD would). The supplies are
* separate pins, each anywhere in 3.0 to 3.6 V, so the signal and AVDD fixtures run again with DVDD
* and EN 0.3 and 0.6 V under AVDD wherever DVDD stays at 3.0 V or more; each pass prints its own
* figures. Every output is held at 1.5 V by its own source, whose branch current is the current
* delivered out of the output (it flows into the source's + node). Notch = LP + HP and allpass =
* LP + BP + HP are sums of those currents, as joined outputs would carry. IIN is an ideal current
* source.
* op, EN high: idd_ua = AVDD and DVDD current; lp_offset_ua = |ILP|; vref_v = VREF (for the record).
* with DVDD under AVDD: idd_ua again, dvdd_v = DVDD of the pass (for the record).
* signal, 1 A ac into IIN, 100 points a decade from 10 kHz to 100 MHz:
*   f0_mhz = sqrt(f_lo f_hi) of the BP -3 dB points (DR-8); q0 = f0/(f_hi - f_lo);
*   lp_gain_db at 100 kHz, hp_gain_db at 10 MHz;
*   notch_depth_db = notch gain at 100 kHz over its least gain in the sweep, dB;
*   ap_ripple_db = the largest |allpass gain| in dB from 100 kHz to 10 MHz.
* 1 V ac on AVDD, IIN ac 0: lp/bp/hp_ua_per_v = |output current| / |the output's signal gain| at
*   100 kHz, in uA/V (input-referred).
* 1 V ac on DVDD and EN: dvdd_ua_per_v = the largest of the three outputs, input-referred as above.
* noise: lp_noise_na = ILP's noise current from 100 Hz to 10 MHz, nA rms. HLP turns the current of
*   VLP into a voltage across 1 ohm, since .noise takes a voltage as its output.
* op, EN low: pd_idd_ua = |AVDD current| + |DVDD current| (nA and below are real values).
* Every inner net of the biquad gets a nodeset, written in by incufo build (build/bench/biquad_ac.sp).
* @nodeset lines

VDD avdd 0 dc {vdd} ac 0
VDVDD dvdd 0 dc {vdd} ac 0
VEN en 0 dc {vdd} ac 0
IIN 0 iin dc 0 ac 1
X1 avdd 0 dvdd 0 en iin ilp ibp ihp biquad
VLP ilp 0 dc 1.5 ac 0
VBP ibp 0 dc 1.5 ac 0
VHP ihp 0 dc 1.5 ac 0
HLP nlp 0 VLP 1

.control
set num_threads=1
* @nodeset nets
* Every operating point starts with gmin stepping: Newton's first iterations from the junction guesses
* wander in the followers, and at tt -40 C 3.6 V and fs 27 C 3.3 V an iterate overflowed a resistor
* body's expression (an ngspice error, which voids the run).
optran 0 1 1 100n 10u 0

* OPERATING POINT
op
* a source's branch current flows into its + node, so the current drawn from a supply is -i()
let idd_ua = -(i(vdd) + i(vdvdd))*1e6
print idd_ua
let lp_offset_ua = abs(i(vlp))*1e6
print lp_offset_ua
let vref_v = v(x1.vref)
print vref_v

* ONE OPERATING POINT FOR EVERY FIXTURE
* Each later analysis solves its operating point again from the junction guesses. With every inner
* net's nodeset at this point's solution (reset brings the new values in, and keeps the sample's
* mismatch) it takes a few iterations.
let k = 0
foreach net $nodeset_nets
  let k = k + 1
  let guess = v($net)
  alterparam ns$&k = $&guess
end
reset
optran 1 1 1 100n 10u 0

* SIGNAL AND SUPPLY INJECTION, DVDD AT AVDD AND UNDER IT
* AVDD kept as a string, since each analysis starts a plot of its own
let avdd_v = @vdd[dc]
set avdd_v = "$&avdd_v"
foreach drop 0 0.3 0.6
  let dvdd_v = $avdd_v - $drop
  set dvdd_level = "$&dvdd_v"
  if dvdd_v > 2.999
    if $drop > 0
      alter @vdvdd[dc] = $dvdd_level
      alter @ven[dc] = $dvdd_level
      op
      let idd_ua = -(i(vdd) + i(vdvdd))*1e6
      print idd_ua
      let dvdd_v = $dvdd_level
      print dvdd_v
    end

    * SIGNAL
    alter @iin[acmag] = 1
    alter @vdd[acmag] = 0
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
    * the signal gains at 100 kHz, kept as strings too
    meas ac lp_sig find lp_db at = 100k
    meas ac bp_sig find bp_db at = 100k
    meas ac hp_sig find hp_db at = 100k
    set lp_sig_db = $&lp_sig
    set bp_sig_db = $&bp_sig
    set hp_sig_db = $&hp_sig

    * SUPPLY INJECTION, AVDD
    alter @iin[acmag] = 0
    alter @vdd[acmag] = 1
    ac lin 1 100k 100k
    let lp_ua_per_v = abs(i(vlp))*1e6/exp(ln(10)*$lp_sig_db/20)
    print lp_ua_per_v
    let bp_ua_per_v = abs(i(vbp))*1e6/exp(ln(10)*$bp_sig_db/20)
    print bp_ua_per_v
    let hp_ua_per_v = abs(i(vhp))*1e6/exp(ln(10)*$hp_sig_db/20)
    print hp_ua_per_v

    * SUPPLY INJECTION, DVDD
    * with DVDD at AVDD alone
    if $drop = 0
      alter @vdd[acmag] = 0
      alter @vdvdd[acmag] = 1
      alter @ven[acmag] = 1
      ac lin 1 100k 100k
      let lp_dvdd = abs(i(vlp))*1e6/exp(ln(10)*$lp_sig_db/20)
      let bp_dvdd = abs(i(vbp))*1e6/exp(ln(10)*$bp_sig_db/20)
      let hp_dvdd = abs(i(vhp))*1e6/exp(ln(10)*$hp_sig_db/20)
      compose dvdd_outputs values $&lp_dvdd $&bp_dvdd $&hp_dvdd
      let dvdd_ua_per_v = vecmax(dvdd_outputs)
      print dvdd_ua_per_v
      alter @vdvdd[acmag] = 0
      alter @ven[acmag] = 0
    end
  end
end
alter @vdd[acmag] = 0
alter @vdvdd[dc] = $avdd_v
alter @ven[dc] = $avdd_v

* NOISE
alter @iin[acmag] = 1
noise v(nlp) iin dec 10 100 10meg
let lp_noise_na = onoise_total*1e9
print lp_noise_na

* POWER-DOWN
* From the enabled point's nodesets, Newton's plain iterations threw R2's body past its range at
* ss, 27 C, 3.6 V (an ngspice error, which voids the run), so this point starts with gmin stepping too.
alter @ven[dc] = 0
optran 0 1 1 100n 10u 0
op
let pd_idd_ua = (abs(i(vdd)) + abs(i(vdvdd)))*1e6
print pd_idd_ua
.endc
.end
