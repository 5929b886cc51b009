* Stand-in for the biquad while its bias cell is built, for the tests of the tran bench only: the core,
* an EN buffer and a behavioural self-biased bias whose loop has a dead state at zero current.
.subckt en_buffer DVDD DVSS EN ENA
XP1 enb EN DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XN1 enb EN DVSS DVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XP2 ENA enb DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XN2 ENA enb DVSS DVSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends en_buffer

* VREF is the loop's state. Without Bkick it rests at 0, 0.75 or 1.5 V, of which 0 and 1.5 V are
* stable. Bkick, the start-up, lifts VREF out of the dead state and is 26 nA at 1.5 V.
.subckt bias AVDD AVSS EN VREF IB1 IB2 IB3
Bgate gate AVSS v = 0.5*(1 + tanh(20*(v(EN,AVSS) - 1.2)))*min(1, max(0, (v(AVDD,AVSS) - 1.2)/1.5))
Bloop AVSS VREF i = 150u*v(gate,AVSS)*(v(VREF,AVSS)/1.5)^2*(3 - 2*v(VREF,AVSS)/1.5)
Bkick AVSS VREF i = 90u*v(gate,AVSS)*exp(-(v(VREF,AVSS)/0.525)^2)
Rloop VREF AVSS 10k
Cloop VREF AVSS 100p
Bib1 AVDD IB1 i = 10u*max(0, v(VREF,AVSS)/1.5)
Bib2 AVDD IB2 i = 10u*max(0, v(VREF,AVSS)/1.5)
Bib3 AVDD IB3 i = 10u*max(0, v(VREF,AVSS)/1.5)
Bown AVDD AVSS i = 20u*max(0, v(VREF,AVSS)/1.5)
.ends bias

.subckt biquad AVDD AVSS DVDD DVSS EN IIN ILP IBP IHP
Xen DVDD DVSS EN ena en_buffer
Xbias AVDD AVSS ena vref ib1 ib2 ib3 bias
Xcore AVDD AVSS ena ib1 ib2 ib3 vref IIN ILP IBP IHP biquad_core
.ends biquad
