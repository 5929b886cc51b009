cf ac: current gain, its bandwidth and peaking, Rx and Rz of cf1, cf2, cf3
* signoff supplies models, temperature, seed, {vdd} and the cells.
* Each instance has its own AVDD and IBIAS sources; every output is held at 1.5 V by its own source,
* whose branch current is the current delivered out of Z (it flows into the source's + node).
* Fixture A (XAn): AC current 1 A into X. alpha = polarity x Re(Iz/Ix) at 100 kHz, not |Iz/Ix|, so that
*   an output of the wrong sense prints about -1 and fails the row (issue "Cases from a second review",
*   case 3); alpha_bw_mhz = where |Iz/Ix| falls to 0.7071 of its 100 kHz value (a gain that never falls
*   within the sweep fails the measure, and so the row); rx_ohm = |V(X)| at 1 MHz (1 A in, so V = ohm).
* Fixture B (XBn): as A with 10 pF from X to AVSS; alpha_peak_db = 20 log10(max |Iz/Ix| / |Iz/Ix| at 100 kHz).
* Fixture C (XCnk): X open, only output k's holding source carries ac 1; rz_mohm = 1/|Iz| at 100 kHz.
* Polarity: cf1 Z1 +, Z2 -; cf2 Z1 +; cf3 Z1 +, Z2 +, Z3 -.
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}

* fixture A
VDD_A1 avdd_a1 0 {vdd}
IB_A1 0 ibias_a1 {ibias}
IX_A1 0 x_a1 dc 0 ac 1
XA1 avdd_a1 0 en ibias_a1 vref x_a1 z1_a1 z2_a1 cf1
VZ1_A1 z1_a1 0 1.5
VZ2_A1 z2_a1 0 1.5

VDD_A2 avdd_a2 0 {vdd}
IB_A2 0 ibias_a2 {ibias}
IX_A2 0 x_a2 dc 0 ac 1
XA2 avdd_a2 0 en ibias_a2 vref x_a2 z1_a2 cf2
VZ1_A2 z1_a2 0 1.5

VDD_A3 avdd_a3 0 {vdd}
IB_A3 0 ibias_a3 {ibias}
IX_A3 0 x_a3 dc 0 ac 1
XA3 avdd_a3 0 en ibias_a3 vref x_a3 z1_a3 z2_a3 z3_a3 cf3
VZ1_A3 z1_a3 0 1.5
VZ2_A3 z2_a3 0 1.5
VZ3_A3 z3_a3 0 1.5

* fixture B: 10 pF at X
VDD_B1 avdd_b1 0 {vdd}
IB_B1 0 ibias_b1 {ibias}
IX_B1 0 x_b1 dc 0 ac 1
CX_B1 x_b1 0 10p
XB1 avdd_b1 0 en ibias_b1 vref x_b1 z1_b1 z2_b1 cf1
VZ1_B1 z1_b1 0 1.5
VZ2_B1 z2_b1 0 1.5

VDD_B2 avdd_b2 0 {vdd}
IB_B2 0 ibias_b2 {ibias}
IX_B2 0 x_b2 dc 0 ac 1
CX_B2 x_b2 0 10p
XB2 avdd_b2 0 en ibias_b2 vref x_b2 z1_b2 cf2
VZ1_B2 z1_b2 0 1.5

VDD_B3 avdd_b3 0 {vdd}
IB_B3 0 ibias_b3 {ibias}
IX_B3 0 x_b3 dc 0 ac 1
CX_B3 x_b3 0 10p
XB3 avdd_b3 0 en ibias_b3 vref x_b3 z1_b3 z2_b3 z3_b3 cf3
VZ1_B3 z1_b3 0 1.5
VZ2_B3 z2_b3 0 1.5
VZ3_B3 z3_b3 0 1.5

* fixture C: X open, ac 1 on one output's holding source
VDD_C11 avdd_c11 0 {vdd}
IB_C11 0 ibias_c11 {ibias}
XC11 avdd_c11 0 en ibias_c11 vref x_c11 z1_c11 z2_c11 cf1
VZ1_C11 z1_c11 0 dc 1.5 ac 1
VZ2_C11 z2_c11 0 1.5

VDD_C12 avdd_c12 0 {vdd}
IB_C12 0 ibias_c12 {ibias}
XC12 avdd_c12 0 en ibias_c12 vref x_c12 z1_c12 z2_c12 cf1
VZ1_C12 z1_c12 0 1.5
VZ2_C12 z2_c12 0 dc 1.5 ac 1

VDD_C21 avdd_c21 0 {vdd}
IB_C21 0 ibias_c21 {ibias}
XC21 avdd_c21 0 en ibias_c21 vref x_c21 z1_c21 cf2
VZ1_C21 z1_c21 0 dc 1.5 ac 1

VDD_C31 avdd_c31 0 {vdd}
IB_C31 0 ibias_c31 {ibias}
XC31 avdd_c31 0 en ibias_c31 vref x_c31 z1_c31 z2_c31 z3_c31 cf3
VZ1_C31 z1_c31 0 dc 1.5 ac 1
VZ2_C31 z2_c31 0 1.5
VZ3_C31 z3_c31 0 1.5

VDD_C32 avdd_c32 0 {vdd}
IB_C32 0 ibias_c32 {ibias}
XC32 avdd_c32 0 en ibias_c32 vref x_c32 z1_c32 z2_c32 z3_c32 cf3
VZ1_C32 z1_c32 0 1.5
VZ2_C32 z2_c32 0 dc 1.5 ac 1
VZ3_C32 z3_c32 0 1.5

VDD_C33 avdd_c33 0 {vdd}
IB_C33 0 ibias_c33 {ibias}
XC33 avdd_c33 0 en ibias_c33 vref x_c33 z1_c33 z2_c33 z3_c33 cf3
VZ1_C33 z1_c33 0 1.5
VZ2_C33 z2_c33 0 1.5
VZ3_C33 z3_c33 0 dc 1.5 ac 1

.control
set num_threads=1
ac dec 20 1k 2g
let fmhz = real(frequency)/1e6
* Ix = 1, so Iz/Ix is the holding source's current; sense: + 1, - -1, in the order of the outputs
set sense = ( 1 -1 1 1 1 -1 )
let k = 0
foreach src vz1_a1 vz2_a1 vz1_a2 vz1_a3 vz2_a3 vz3_a3
  let k = k + 1
  let gain_re = $sense[$&k]*real(i($src))
  meas ac alpha find gain_re at=100k
end
* One meas line for all outputs: signoff voids the whole run if a failed measure's name occurs twice
* in the deck, so this keeps a failure to alpha_bw_mhz (its values turn nan, the row fails).
foreach src vz1_a1 vz2_a1 vz1_a2 vz1_a3 vz2_a3 vz3_a3
  let gain_mag = abs(i($src))
  meas ac gain_100k find gain_mag at=100k
  let gain_3db = 0.7071*gain_100k
  meas ac alpha_bw_mhz find fmhz when gain_mag=gain_3db fall=1
end
foreach n 1 2 3
  let vx_mag = abs(v(x_a$n))
  meas ac rx_ohm find vx_mag at=1meg
end
foreach src vz1_b1 vz2_b1 vz1_b2 vz1_b3 vz2_b3 vz3_b3
  let gain_mag = abs(i($src))
  meas ac gain_max max gain_mag
  meas ac gain_100k find gain_mag at=100k
  let alpha_peak_db = 20*log10(gain_max/gain_100k)
  print alpha_peak_db
end
foreach src vz1_c11 vz2_c12 vz1_c21 vz1_c31 vz2_c32 vz3_c33
  let iz_mag = abs(i($src))
  meas ac iz_100k find iz_mag at=100k
  let rz_mohm = 1e-6/iz_100k
  print rz_mohm
end
.endc
.end
