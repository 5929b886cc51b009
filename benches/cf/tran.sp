cf tran: harmonic distortion of every output of cf1, cf2, cf3, 10 uA amplitude at 100 kHz into X
* signoff supplies models, temperature, seed, {vdd} and the cells.
* Each instance has its own AVDD and IBIAS sources; every output is held at 1.5 V by its own source,
* whose current is the output current. 1.2 periods after the operating point, TMAX 20 ns; ngspice's
* fourier takes the last period of what is kept, 2 to 12 us. The outputs settle within the first
* microsecond: over the 45 points every THD figure agrees with a 5-period run to 2e-7 relative. fourier
* refuses a kept span of exactly one period ("wavelength longer than time span"), so the run keeps
* from 1.5 us. nfreqs = 10 is harmonics 0 to 9,
* and its THD is sqrt(sum of |H2|^2 .. |H9|^2)/|H1|, in %. benches/tests/thd_check.sp tests the same
* lines on a known 1 % + 0.5 % signal.
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}

VDD_T1 avdd_t1 0 {vdd}
IB_T1 0 ibias_t1 {ibias}
IX_T1 0 x_t1 dc 0 sin(0 10u 100k)
XT1 avdd_t1 0 en ibias_t1 vref x_t1 z1_t1 z2_t1 cf1
VZ1_T1 z1_t1 0 1.5
VZ2_T1 z2_t1 0 1.5

VDD_T2 avdd_t2 0 {vdd}
IB_T2 0 ibias_t2 {ibias}
IX_T2 0 x_t2 dc 0 sin(0 10u 100k)
XT2 avdd_t2 0 en ibias_t2 vref x_t2 z1_t2 cf2
VZ1_T2 z1_t2 0 1.5

VDD_T3 avdd_t3 0 {vdd}
IB_T3 0 ibias_t3 {ibias}
IX_T3 0 x_t3 dc 0 sin(0 10u 100k)
XT3 avdd_t3 0 en ibias_t3 vref x_t3 z1_t3 z2_t3 z3_t3 cf3
VZ1_T3 z1_t3 0 1.5
VZ2_T3 z2_t3 0 1.5
VZ3_T3 z3_t3 0 1.5

.control
set num_threads=1
set nfreqs=10
* the operating point starts with gmin stepping: Newton's first iterations wander in these cells
optran 0 1 1 100n 10u 0
tran 20n 12u 1.5u 20n
* the first fourier command names its results thd11, thd12, ... in the order of its vectors
fourier 100k i(vz1_t1) i(vz2_t1) i(vz1_t2) i(vz1_t3) i(vz2_t3) i(vz3_t3)
foreach k 1 2 3 4 5 6
  let thd_pct = thd1$k
  print thd_pct
end
.endc
.end
