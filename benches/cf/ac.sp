cf ac: operating point, power-down, current gain, Rx, Rz and supply rejection of cf1, cf2, cf3
* signoff supplies models, temperature, seed, {vdd} and the cells.
* One instance a cell, on its own AVDD and IBIAS sources; the fixtures are states of that instance, set
* by alter between analyses. IBIAS is pushed in from ground by an ideal source, so the reference current
* is not in the AVDD figure. Every output is held at 1.5 V by its own source, whose branch current is the
* current delivered out of Z (it flows into the source's + node). X is open at DC (IX carries ac only).
* op: iq_cfN_ua = AVDD current; vx_offset_mv = |V(X) - VREF|; iz_offset_ua = |Iz| of every output.
* signal, 1 A ac into X: alpha = sense x Re(Iz/Ix) at 100 kHz, so that an output of the wrong sense prints
*   about -1 and fails the row; alpha_bw_mhz = where |Iz/Ix| falls to 0.7071 of its 100 kHz value (a gain
*   that never falls within the sweep fails the measure, and so the row); rx_ohm = |V(X)| at 1 MHz.
*   alpha_peak_open_db = 20 log10(max |Iz/Ix| / |Iz/Ix| at 100 kHz), the loop's own damping;
*   cf2_zx10_ohm = |V(X)| of cf2 at 10 MHz, the impedance in series with C1 at the HP row's frequency.
* the same with 10 pF from X to AVSS: alpha_peak_db = 20 log10(max |Iz/Ix| / |Iz/Ix| at 100 kHz).
* X with its load in the biquad at the 35 kohm level: X1 and X3 the resistor to VREF, X2 C1 (3.26 pF)
*   in series with R1 to VREF: alpha_peak_load_db, as above.
* X open, ac 1 on the holding source of output k alone: rz_mohm = 1/|Iz| at 100 kHz.
* X open, 1 V ac on AVDD: z_na_per_v = |Iz| x 1e9 at 100 kHz.
* X fed by 20 kohm from VREF (R1 of the biquad), 1 V ac on AVDD: x_mv_per_v = |V(X)| x 1000 at 100 kHz.
* EN low: pd_iq_ua = AVDD current (pA values are real, not a unit slip).
* Sense: cf1 Z1 +, Z2 -; cf2 Z1 +; cf3 Z1 +, Z2 +, Z3 -.
.param ibias=10u
* Every inner net of each instance gets a nodeset, written in by incufo build (build/bench/cf_ac.sp).
* @nodeset lines

VREF vref 0 1.5
VEN en 0 {vdd}

VDD_1 avdd_1 0 dc {vdd} ac 0
IB_1 0 ibias_1 {ibias}
IX_1 0 x_1 dc 0 ac 0
CX_1 x_1 0 0
RX_1 vref x_1 1e15
RL_1 x_1 l_1 1e15
CL_1 l_1 vref 1
X1 avdd_1 0 en ibias_1 vref x_1 z1_1 z2_1 cf1
VZ1_1 z1_1 0 dc 1.5 ac 0
VZ2_1 z2_1 0 dc 1.5 ac 0

VDD_2 avdd_2 0 dc {vdd} ac 0
IB_2 0 ibias_2 {ibias}
IX_2 0 x_2 dc 0 ac 0
CX_2 x_2 0 0
RX_2 vref x_2 1e15
RL_2 x_2 l_2 1e15
CL_2 l_2 vref 3.26p
X2 avdd_2 0 en ibias_2 vref x_2 z1_2 cf2
VZ1_2 z1_2 0 dc 1.5 ac 0

VDD_3 avdd_3 0 dc {vdd} ac 0
IB_3 0 ibias_3 {ibias}
IX_3 0 x_3 dc 0 ac 0
CX_3 x_3 0 0
RX_3 vref x_3 1e15
RL_3 x_3 l_3 1e15
CL_3 l_3 vref 1
X3 avdd_3 0 en ibias_3 vref x_3 z1_3 z2_3 z3_3 cf3
VZ1_3 z1_3 0 dc 1.5 ac 0
VZ2_3 z2_3 0 dc 1.5 ac 0
VZ3_3 z3_3 0 dc 1.5 ac 0

.control
set num_threads=1
* @nodeset nets
set outputs = ( vz1_1 vz2_1 vz1_2 vz1_3 vz2_3 vz3_3 )
set sense = ( 1 -1 1 1 1 -1 )

* OPERATING POINT
* Newton's first iterations from the junction guesses wander in these cells (on the biquad core's deck
* far enough to overflow a resistor's expression), so the first operating point starts with gmin stepping.
optran 0 1 1 100n 10u 0
op
* a source's branch current flows into its + node, so the current drawn from AVDD is -i(VDD)
let iq_cf1_ua = -i(vdd_1)*1e6
print iq_cf1_ua
let iq_cf2_ua = -i(vdd_2)*1e6
print iq_cf2_ua
let iq_cf3_ua = -i(vdd_3)*1e6
print iq_cf3_ua
foreach n 1 2 3
  let vx_offset_mv = abs(v(x_$n) - v(vref))*1000
  print vx_offset_mv
end
foreach src $outputs
  let iz_offset_ua = abs(i($src))*1e6
  print iz_offset_ua
end

* ONE OPERATING POINT FOR EVERY FIXTURE
* Each later analysis solves its operating point again from the junction guesses, which takes gmin
* stepping and some 800 Newton iterations in these cells. With every inner net's nodeset at this
* point's solution (reset brings the new values in, and keeps the sample's mismatch) it takes about ten.
let k = 0
foreach net $nodeset_nets
  let k = k + 1
  let guess = v($net)
  alterparam ns$&k = $&guess
end
reset
optran 1 1 1 100n 10u 0

* CURRENT GAIN, X UNLOADED
alter @ix_1[acmag] = 1
alter @ix_2[acmag] = 1
alter @ix_3[acmag] = 1
ac dec 20 10k 2g
let fmhz = real(frequency)/1e6
let k = 0
foreach src $outputs
  let k = k + 1
  let gain_re = $sense[$&k]*real(i($src))
  meas ac alpha find gain_re at=100k
end
* One meas line for all outputs: signoff voids the whole run if a failed measure's name occurs twice
* in the deck, so this keeps a failure to alpha_bw_mhz (its values turn nan, the row fails).
foreach src $outputs
  let gain_mag = abs(i($src))
  meas ac gain_100k find gain_mag at=100k
  let gain_3db = 0.7071*gain_100k
  meas ac alpha_bw_mhz find fmhz when gain_mag=gain_3db fall=1
end
foreach n 1 2 3
  let vx_mag = abs(v(x_$n))
  meas ac rx_ohm find vx_mag at=1meg
end
let vx_mag = abs(v(x_2))
meas ac cf2_zx10_ohm find vx_mag at=10meg
foreach src $outputs
  let gain_mag = abs(i($src))
  meas ac gain_max max gain_mag
  meas ac gain_100k find gain_mag at=100k
  let alpha_peak_open_db = 20*log10(gain_max/gain_100k)
  print alpha_peak_open_db
end

* CURRENT GAIN, 10 PF AT X
alter @cx_1[capacitance] = 10p
alter @cx_2[capacitance] = 10p
alter @cx_3[capacitance] = 10p
ac dec 20 10k 2g
foreach src $outputs
  let gain_mag = abs(i($src))
  meas ac gain_max max gain_mag
  meas ac gain_100k find gain_mag at=100k
  let alpha_peak_db = 20*log10(gain_max/gain_100k)
  print alpha_peak_db
end

* CURRENT GAIN, X WITH ITS BIQUAD LOAD
alter @cx_1[capacitance] = 0
alter @cx_2[capacitance] = 0
alter @cx_3[capacitance] = 0
alter @rl_1[resistance] = 35k
alter @rl_2[resistance] = 35k
alter @rl_3[resistance] = 35k
ac dec 20 100k 1g
foreach src $outputs
  let gain_mag = abs(i($src))
  meas ac gain_max max gain_mag
  meas ac gain_100k find gain_mag at=100k
  let alpha_peak_load_db = 20*log10(gain_max/gain_100k)
  print alpha_peak_load_db
end
alter @rl_1[resistance] = 1e15
alter @rl_2[resistance] = 1e15
alter @rl_3[resistance] = 1e15

* OUTPUT RESISTANCE, X OPEN, ONE OUTPUT AT A TIME
alter @ix_1[acmag] = 0
alter @ix_2[acmag] = 0
alter @ix_3[acmag] = 0
alter @vz1_1[acmag] = 1
ac lin 1 100k 100k
let rz_mohm = 1e-6/abs(i(vz1_1))
print rz_mohm
alter @vz1_1[acmag] = 0
alter @vz2_1[acmag] = 1
ac lin 1 100k 100k
let rz_mohm = 1e-6/abs(i(vz2_1))
print rz_mohm
alter @vz2_1[acmag] = 0
alter @vz1_2[acmag] = 1
ac lin 1 100k 100k
let rz_mohm = 1e-6/abs(i(vz1_2))
print rz_mohm
alter @vz1_2[acmag] = 0
alter @vz1_3[acmag] = 1
ac lin 1 100k 100k
let rz_mohm = 1e-6/abs(i(vz1_3))
print rz_mohm
alter @vz1_3[acmag] = 0
alter @vz2_3[acmag] = 1
ac lin 1 100k 100k
let rz_mohm = 1e-6/abs(i(vz2_3))
print rz_mohm
alter @vz2_3[acmag] = 0
alter @vz3_3[acmag] = 1
ac lin 1 100k 100k
let rz_mohm = 1e-6/abs(i(vz3_3))
print rz_mohm
alter @vz3_3[acmag] = 0

* SUPPLY INJECTION, X OPEN
alter @vdd_1[acmag] = 1
alter @vdd_2[acmag] = 1
alter @vdd_3[acmag] = 1
ac lin 1 100k 100k
foreach src $outputs
  let z_na_per_v = abs(i($src))*1e9
  print z_na_per_v
end

* SUPPLY INJECTION, 20 KOHM FROM VREF TO X
alter @rx_1[resistance] = 20k
alter @rx_2[resistance] = 20k
alter @rx_3[resistance] = 20k
ac lin 1 100k 100k
foreach n 1 2 3
  let x_mv_per_v = abs(v(x_$n))*1000
  print x_mv_per_v
end

* POWER-DOWN
alter @rx_1[resistance] = 1e15
alter @rx_2[resistance] = 1e15
alter @rx_3[resistance] = 1e15
alter @ven[dc] = 0
op
foreach n 1 2 3
  let pd_iq_ua = abs(i(vdd_$n))*1e6
  print pd_iq_ua
end
.endc
.end
