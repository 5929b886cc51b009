cf psr: supply rejection at X and at the outputs of cf1, cf2, cf3, 1 V AC on AVDD at 100 kHz
* signoff supplies models, temperature, seed, {vdd} and the cells.
* Only the AVDD sources carry AC; VREF, EN (an ideal {vdd} source), IBIAS and the 1.5 V output holds do not.
* Each instance has its own AVDD and IBIAS sources; every output is held at 1.5 V by its own source.
* Fixture P (XPn): X fed by 20 kohm from VREF (R1 of the biquad); x_mv_per_v = |V(X)| x 1000 per cell.
* Fixture Q (XQn): X open, so no AC current reaches X and only the direct AVDD path to each output shows
*   (architecture.md, design window 2); z_na_per_v = |Iz| x 1e9 per output.
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}

* fixture P: 20 kohm from VREF to X
VDD_P1 avdd_p1 0 dc {vdd} ac 1
IB_P1 0 ibias_p1 {ibias}
RX_P1 vref x_p1 20k
XP1 avdd_p1 0 en ibias_p1 vref x_p1 z1_p1 z2_p1 cf1
VZ1_P1 z1_p1 0 1.5
VZ2_P1 z2_p1 0 1.5

VDD_P2 avdd_p2 0 dc {vdd} ac 1
IB_P2 0 ibias_p2 {ibias}
RX_P2 vref x_p2 20k
XP2 avdd_p2 0 en ibias_p2 vref x_p2 z1_p2 cf2
VZ1_P2 z1_p2 0 1.5

VDD_P3 avdd_p3 0 dc {vdd} ac 1
IB_P3 0 ibias_p3 {ibias}
RX_P3 vref x_p3 20k
XP3 avdd_p3 0 en ibias_p3 vref x_p3 z1_p3 z2_p3 z3_p3 cf3
VZ1_P3 z1_p3 0 1.5
VZ2_P3 z2_p3 0 1.5
VZ3_P3 z3_p3 0 1.5

* fixture Q: X open
VDD_Q1 avdd_q1 0 dc {vdd} ac 1
IB_Q1 0 ibias_q1 {ibias}
XQ1 avdd_q1 0 en ibias_q1 vref x_q1 z1_q1 z2_q1 cf1
VZ1_Q1 z1_q1 0 1.5
VZ2_Q1 z2_q1 0 1.5

VDD_Q2 avdd_q2 0 dc {vdd} ac 1
IB_Q2 0 ibias_q2 {ibias}
XQ2 avdd_q2 0 en ibias_q2 vref x_q2 z1_q2 cf2
VZ1_Q2 z1_q2 0 1.5

VDD_Q3 avdd_q3 0 dc {vdd} ac 1
IB_Q3 0 ibias_q3 {ibias}
XQ3 avdd_q3 0 en ibias_q3 vref x_q3 z1_q3 z2_q3 z3_q3 cf3
VZ1_Q3 z1_q3 0 1.5
VZ2_Q3 z2_q3 0 1.5
VZ3_Q3 z3_q3 0 1.5

.control
set num_threads=1
* 1k to 1 MHz at 20 points a decade puts a point on 100 kHz; the measures interpolate anyway
ac dec 20 1k 1meg
foreach n 1 2 3
  let vx_mag = abs(v(x_p$n))*1000
  meas ac x_mv_per_v find vx_mag at=100k
end
foreach src vz1_q1 vz2_q1 vz1_q2 vz1_q3 vz2_q3 vz3_q3
  let iz_mag = abs(i($src))*1e9
  meas ac z_na_per_v find iz_mag at=100k
end
.endc
.end
