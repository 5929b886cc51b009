* A biquad of known answers for the measuring lines of benches/biquad/ac.sp (plain ngspice, no models).
* Ideal followers: each X is held at VREF by a 0 V source, whose current the outputs copy with their
* sense. R1 and R2 are noiseless (VCCS), so that RN alone makes noise at ILP: 4kT/RN, white.
* The supplies draw ia and idg with EN high, ipa and ipd with EN low. Capacitors couple AVDD (ca_*)
* and DVDD (cd_*) into each output. ioff flows into ILP at DC. AVDD draws kd and ke per volt that
* DVDD and EN sit under it. Every value is a .param of the test.
.subckt biquad AVDD AVSS DVDD DVSS EN IIN ILP IBP IHP
BA AVDD AVSS I = v(EN, DVSS) > 1.65 ? ia : ipa
BD DVDD DVSS I = v(EN, DVSS) > 1.65 ? idg : ipd
BK AVDD AVSS I = kd*v(AVDD, DVDD) + ke*v(AVDD, EN)
VR vref AVSS 1.5
VX1 x1 vref 0
VX2 x2 vref 0
VX3 x3 vref 0
G1 IIN x1 IIN x1 {1/r1}
C1 IIN x2 {c1}
G2 b x3 b x3 {1/r2}
C2 b AVSS {c2}
F11 AVSS b VX1 1
F12 IBP AVSS VX1 1
F21 AVSS IHP VX2 1
F31 AVSS b VX3 1
F32 AVSS ILP VX3 1
F33 IIN AVSS VX3 1
RN ILP quiet {rn}
VQ quiet AVSS 1.5
IOFF AVSS ILP {ioff}
CAL AVDD ILP {ca_lp}
CAB AVDD IBP {ca_bp}
CAH AVDD IHP {ca_hp}
CDL DVDD ILP {cd_lp}
CDB DVDD IBP {cd_bp}
CDH DVDD IHP {cd_hp}
.ends biquad
