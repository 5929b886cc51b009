cf op: quiescent currents, X and output offsets, power-down current of cf1, cf2, cf3
* signoff supplies models, temperature, seed, {vdd} and the cells.
* Per cell: an enabled fixture with X open and a disabled one (EN = 0). Each instance has its own AVDD
* source, so that source's current is that cell's alone; IBIAS is pushed in from ground by an ideal
* source, so the reference current is not in the AVDD figure. Every output is held at 1.5 V by its own
* source, whose current is the output current (+ = delivered out of Z).
* Prints (units as the rows): iq_cf1_ua iq_cf2_ua iq_cf3_ua (uA), vx_offset_mv (mV, one a cell),
* iz_offset_ua (uA, one an output: 6 lines), pd_iq_ua (uA, one a cell; pA values are real, not a unit slip).
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}

* enabled, X open
VDD_E1 avdd_e1 0 {vdd}
IB_E1 0 ibias_e1 {ibias}
XE1 avdd_e1 0 en ibias_e1 vref x_e1 z1_e1 z2_e1 cf1
VZ1_E1 z1_e1 0 1.5
VZ2_E1 z2_e1 0 1.5

VDD_E2 avdd_e2 0 {vdd}
IB_E2 0 ibias_e2 {ibias}
XE2 avdd_e2 0 en ibias_e2 vref x_e2 z1_e2 cf2
VZ1_E2 z1_e2 0 1.5

VDD_E3 avdd_e3 0 {vdd}
IB_E3 0 ibias_e3 {ibias}
XE3 avdd_e3 0 en ibias_e3 vref x_e3 z1_e3 z2_e3 z3_e3 cf3
VZ1_E3 z1_e3 0 1.5
VZ2_E3 z2_e3 0 1.5
VZ3_E3 z3_e3 0 1.5

* disabled: EN tied to AVSS
VDD_D1 avdd_d1 0 {vdd}
IB_D1 0 ibias_d1 {ibias}
XD1 avdd_d1 0 0 ibias_d1 vref x_d1 z1_d1 z2_d1 cf1
VZ1_D1 z1_d1 0 1.5
VZ2_D1 z2_d1 0 1.5

VDD_D2 avdd_d2 0 {vdd}
IB_D2 0 ibias_d2 {ibias}
XD2 avdd_d2 0 0 ibias_d2 vref x_d2 z1_d2 cf2
VZ1_D2 z1_d2 0 1.5

VDD_D3 avdd_d3 0 {vdd}
IB_D3 0 ibias_d3 {ibias}
XD3 avdd_d3 0 0 ibias_d3 vref x_d3 z1_d3 z2_d3 z3_d3 cf3
VZ1_D3 z1_d3 0 1.5
VZ2_D3 z2_d3 0 1.5
VZ3_D3 z3_d3 0 1.5

.control
set num_threads=1
op
* a source's branch current flows into its + node, so the current drawn from AVDD is -i(VDD)
let iq_cf1_ua = -i(vdd_e1)*1e6
print iq_cf1_ua
let iq_cf2_ua = -i(vdd_e2)*1e6
print iq_cf2_ua
let iq_cf3_ua = -i(vdd_e3)*1e6
print iq_cf3_ua
foreach n 1 2 3
  let vx_offset_mv = abs(v(x_e$n) - v(vref))*1000
  print vx_offset_mv
end
foreach src vz1_e1 vz2_e1 vz1_e2 vz1_e3 vz2_e3 vz3_e3
  let iz_offset_ua = abs(i($src))*1e6
  print iz_offset_ua
end
foreach n 1 2 3
  let pd_iq_ua = abs(i(vdd_d$n))*1e6
  print pd_iq_ua
end
.endc
.end
