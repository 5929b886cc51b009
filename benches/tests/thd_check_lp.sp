thd_check_lp: the THD lines of benches/biquad/tran.sp applied to a current of known distortion
* Plain ngspice, no models: ngspice -b benches/tests/thd_check_lp.sp, with a .spiceinit holding
* set ngbehavior=hsa and set num_threads=1.
* The B source delivers into a 1.5 V holding source, as the LP output does in the bench:
*   0.2 uA dc + 10 uA at 100 kHz + 1 % at 2 x (0.1 uA) + 0.5 % at 3 x (0.05 uA), harmonics at other phases,
*   and 0.4 % at 10 x, which must not count (the bench sums harmonics 2 to 9).
* Expected: lp_thd_pct = sqrt(1^2 + 0.5^2) = 1.1180 %; 1.1874 % would mean the 10th harmonic was counted,
* 1.0 % or 0.5 % that a harmonic was lost.
B1 0 ilp i = 0.2u + 10u*sin(2*pi*100k*time) + 0.1u*sin(2*2*pi*100k*time + 0.7) + 0.05u*cos(3*2*pi*100k*time) + 0.04u*sin(10*2*pi*100k*time)
VLP ilp 0 1.5
.control
set num_threads=1
set nfreqs=10
tran 20n 13u 0 20n
fourier 100k i(vlp)
let lp_thd_pct = thd11
print lp_thd_pct
.endc
.end
