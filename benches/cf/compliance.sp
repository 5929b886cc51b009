cf compliance: where the output resistance of every output of cf1, cf2, cf3 falls under 5 Mohm
* signoff supplies models, temperature, {vdd} and the cells.
* One instance a cell on its own AVDD and IBIAS sources, IBIAS pushed in from ground, X open. Every
* output is held at 1.5 V by its own source, whose branch current is the current delivered out of Z.
* In one transient each output in turn is ramped from 1.5 V up to 2.8 V and back, then down to
* 0.3 V and back, 3 ms an output, with the others at 1.5 V, and rz = |dV/dIz| is taken on the ramps
* (a magnitude, as rz_mohm of the ac bench). A DC sweep of these cells falls back to gmin stepping at
* every point; a slow ramp converges from the last time step. At 1 V/ms an output's capacitance of
* some 100 fF adds 0.1 nA, a constant that the derivative drops.
* v_top_v is the lowest voltage above VREF at which rz falls under 5 Mohm, v_bottom_v the highest
* below VREF. Both are printed once an output, in the order cf1 Z1, Z2, cf2 Z1, cf3 Z1, Z2, Z3, and
* the ramps are kept as compliance.dat in the run folder (time, V, time, Iz for each output).
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}

VDD_1 avdd_1 0 {vdd}
IB_1 0 ibias_1 {ibias}
X1 avdd_1 0 en ibias_1 vref x_1 z1_1 z2_1 cf1
VZ1_1 z1_1 0 pwl(0 1.5 0.01m 1.5 1.31m 2.8 1.41m 1.5 1.5m 1.5 2.7m 0.3 2.8m 1.5 18m 1.5)
VZ2_1 z2_1 0 pwl(0 1.5 3.01m 1.5 4.31m 2.8 4.41m 1.5 4.5m 1.5 5.7m 0.3 5.8m 1.5 18m 1.5)

VDD_2 avdd_2 0 {vdd}
IB_2 0 ibias_2 {ibias}
X2 avdd_2 0 en ibias_2 vref x_2 z1_2 cf2
VZ1_2 z1_2 0 pwl(0 1.5 6.01m 1.5 7.31m 2.8 7.41m 1.5 7.5m 1.5 8.7m 0.3 8.8m 1.5 18m 1.5)

VDD_3 avdd_3 0 {vdd}
IB_3 0 ibias_3 {ibias}
X3 avdd_3 0 en ibias_3 vref x_3 z1_3 z2_3 z3_3 cf3
VZ1_3 z1_3 0 pwl(0 1.5 9.01m 1.5 10.31m 2.8 10.41m 1.5 10.5m 1.5 11.7m 0.3 11.8m 1.5 18m 1.5)
VZ2_3 z2_3 0 pwl(0 1.5 12.01m 1.5 13.31m 2.8 13.41m 1.5 13.5m 1.5 14.7m 0.3 14.8m 1.5 18m 1.5)
VZ3_3 z3_3 0 pwl(0 1.5 15.01m 1.5 16.31m 2.8 16.41m 1.5 16.5m 1.5 17.7m 0.3 17.8m 1.5 18m 1.5)

* the operating point of these cells falls back to gmin stepping
.options klu

.control
set num_threads=1

* OUTPUT RAMPS
* A ramp on which rz never falls under 5 Mohm has no crossing, so its measure fails and signoff
* shows the figure as none. The 1e-24 S keeps a flat step from dividing by zero.
tran 2u 18m 0 2u
linearize
let rz = abs(deriv(v(z1_1)))/(abs(deriv(i(vz1_1))) + 1e-24)
meas tran v_top_v find v(z1_1) when rz=5e6 fall=1 from=0.02m to=1.3m
meas tran v_bottom_v find v(z1_1) when rz=5e6 fall=1 from=1.52m to=2.69m
let rz = abs(deriv(v(z2_1)))/(abs(deriv(i(vz2_1))) + 1e-24)
meas tran v_top_v find v(z2_1) when rz=5e6 fall=1 from=3.02m to=4.3m
meas tran v_bottom_v find v(z2_1) when rz=5e6 fall=1 from=4.52m to=5.69m
let rz = abs(deriv(v(z1_2)))/(abs(deriv(i(vz1_2))) + 1e-24)
meas tran v_top_v find v(z1_2) when rz=5e6 fall=1 from=6.02m to=7.3m
meas tran v_bottom_v find v(z1_2) when rz=5e6 fall=1 from=7.52m to=8.69m
let rz = abs(deriv(v(z1_3)))/(abs(deriv(i(vz1_3))) + 1e-24)
meas tran v_top_v find v(z1_3) when rz=5e6 fall=1 from=9.02m to=10.3m
meas tran v_bottom_v find v(z1_3) when rz=5e6 fall=1 from=10.52m to=11.69m
let rz = abs(deriv(v(z2_3)))/(abs(deriv(i(vz2_3))) + 1e-24)
meas tran v_top_v find v(z2_3) when rz=5e6 fall=1 from=12.02m to=13.3m
meas tran v_bottom_v find v(z2_3) when rz=5e6 fall=1 from=13.52m to=14.69m
let rz = abs(deriv(v(z3_3)))/(abs(deriv(i(vz3_3))) + 1e-24)
meas tran v_top_v find v(z3_3) when rz=5e6 fall=1 from=15.02m to=16.3m
meas tran v_bottom_v find v(z3_3) when rz=5e6 fall=1 from=16.52m to=17.69m
wrdata compliance.dat v(z1_1) i(vz1_1) v(z2_1) i(vz2_1) v(z1_2) i(vz1_2) v(z1_3) i(vz1_3) v(z2_3) i(vz2_3) v(z3_3) i(vz3_3)
.endc
.end
