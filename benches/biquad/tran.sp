biquad tran: THD of the LP output
* signoff supplies models, temperature, seed, {vdd} and the cells.
* One instance. Every output is held at 1.5 V by its own source, whose branch
* current is the output current; -i(VAVDD) - i(VDVDD) is the supply current.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
VEN en 0 {vdd}
IIN 0 iin dc 0 sin(0 10u 100k)
X1 avdd 0 dvdd 0 en iin ilp ibp ihp biquad
VLP ilp 0 1.5
VBP ibp 0 1.5
VHP ihp 0 1.5
* A self-biased bias has a second, dead operating point; the nodeset starts the search at the live one.
.nodeset v(x1.vref)=1.5

.control
set num_threads=1
set nfreqs=10
optran 0 1 1 100n 10u 0

* THD
* The LP output settles within 3 us of the sine's start: fourier takes the last period, 3 to 13 us,
* and agrees with a 5-period run to 3e-5 relative. Its first command names the LP result thd11.
tran 20n 13u 0 20n
fourier 100k i(vlp)
let lp_thd_pct = thd11
print lp_thd_pct

.endc
.end
