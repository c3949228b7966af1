* ------------------------------------------------------------------------------
* baures_core.spice    four-stage nested feed-forward amplifier
* ------------------------------------------------------------------------------

* Every path is a row of unit pairs on one load. A pair drives its drain
* inverted from its gate, so stages 2 to 4 are wired across (gate P to drain
* N) to keep every path into a node in phase with the others.
*
* Node 1 is the slow node. Each feed-forward path drives the node behind the
* stages that it bypasses, and its zero is put on that node's pole: the unit
* counts fix the gain ratios, and the MIM capacitors of nodes 1 to 3 place
* their poles against the output's, which the resonator sets (about 19 MHz
* at tt). Every inner node is a res_high_po load and a MIM capacitor, and
* every gain is a unit gm, tied to 1/R by the constant-gm bias, times a load,
* so the three inner zeros follow their poles at every corner.
.subckt baures_core VDD VSS INP INN OUTP OUTN NBIAS NBIASO CMG VCM

* ------------------------------------------------------------------ stage 1
* 6 units: gain 6 into node 1, noise 5.8 nV/rtHz at 10 MHz
x1a       N1P  N1N  INP  INN   NBIAS VSS baures_pair
x1b       N1P  N1N  INP  INN   NBIAS VSS baures_pair
x1c       N1P  N1N  INP  INN   NBIAS VSS baures_pair
x1d       N1P  N1N  INP  INN   NBIAS VSS baures_pair
x1e       N1P  N1N  INP  INN   NBIAS VSS baures_pair
x1f       N1P  N1N  INP  INN   NBIAS VSS baures_pair

* ------------------------------------------------------------------ stage 2 and feed-forward 1
* 3 + 1 units on node 2
x2a       N2N  N2P  N1P  N1N   NBIAS VSS baures_pair
x2b       N2N  N2P  N1P  N1N   NBIAS VSS baures_pair
x2c       N2N  N2P  N1P  N1N   NBIAS VSS baures_pair
xf1a      N2P  N2N  INP  INN   NBIAS VSS baures_pair

* ------------------------------------------------------------------ stage 3 and feed-forward 2
* 1 + 3 units on node 3
x3a       N3N  N3P  N2P  N2N   NBIAS VSS baures_pair
xf2a      N3P  N3N  INP  INN   NBIAS VSS baures_pair
xf2b      N3P  N3N  INP  INN   NBIAS VSS baures_pair
xf2c      N3P  N3N  INP  INN   NBIAS VSS baures_pair

* ------------------------------------------------------------------ stage 4
* 3 units straight onto the output; node 3 sits too high for the cascodes.
* Stage 4 and feed-forward 3 take their tail bias from NBIASO, which the CMFB
* releases at CMFB_EN.
x4a       OUTN OUTP N3P  N3N   NBIASO VSS baures_pair
x4b       OUTN OUTP N3P  N3N   NBIASO VSS baures_pair
x4c       OUTN OUTP N3P  N3N   NBIASO VSS baures_pair

* ------------------------------------------------------------------ feed-forward 3
* 40 units, the amplifier's gain-bandwidth into the output's 6 pF a side.
* Sized at ss_cold for 33 dB at 10 MHz in place.
xf3_00    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_01    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_02    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_03    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_04    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_05    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_06    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_07    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_08    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_09    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_10    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_11    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_12    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_13    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_14    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_15    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_16    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_17    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_18    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_19    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_20    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_21    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_22    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_23    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_24    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_25    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_26    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_27    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_28    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_29    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_30    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_31    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_32    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_33    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_34    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_35    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_36    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_37    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_38    XP   XN   INP  INN  NBIASO VSS baures_pair
xf3_39    XP   XN   INP  INN  NBIASO VSS baures_pair

* ------------------------------------------------------------------ resistor loads
* The loads of nodes 2 and 3 drop about 0.5 V at tt, which keeps the next
* tails out of triode at ff, 85 C, 1.71 V, where the unit current is 1.35
* times that of tt. The loop gain dips below unity at the centre frequency,
* and its phase at the notch's lower unity crossing rests on p1, so node 1's
* load is about 0.4 of theirs and p1 sits near 5.4 MHz at tt and 7.3 MHz at
* ss_cold_rc_low. Node 1 then sits high and stage 2's tails draw about 5%
* more, so node 2's load is 5% shorter to hold its level for stage 3's tails.
xr1p      VDD  N1P  VSS sky130_fd_pr__res_high_po W=1.41 L=3.52   $ 1.09 kOhm, a1 3.5
xr1n      VDD  N1N  VSS sky130_fd_pr__res_high_po W=1.41 L=3.52
xr2p      VDD  N2P  VSS sky130_fd_pr__res_high_po W=1.41 L=10.25  $ 2.64 kOhm, 4 units
xr2n      VDD  N2N  VSS sky130_fd_pr__res_high_po W=1.41 L=10.25
xr3p      VDD  N3P  VSS sky130_fd_pr__res_high_po W=1.41 L=10.89  $ 2.79 kOhm, 4 units
xr3n      VDD  N3N  VSS sky130_fd_pr__res_high_po W=1.41 L=10.89

* ------------------------------------------------------------------ node capacitors
* Across each node pair, so each side sees twice the value. Solved on the
* extracted core, whose wiring and the extra capacitance that Magic finds
* over each MIM add about 15% to node 2 and 10% to node 3, for the zeros
* of the stage fit's numerator on p2 to p4. xc1 centres the output zero on
* its pole between ss_cold at BAND low, code 0 and ss_cold_rc_low at BAND
* high, code 31.
xc1       N1P  N1N  sky130_fd_pr__cap_mim_m3_1 W=81.46 L=81.46 MF=1  $ 13.3 pF, p1 5.4 MHz
xc2       N2P  N2N  sky130_fd_pr__cap_mim_m3_1 W=14.32 L=14.32 MF=1  $ 0.42 pF, p2 64 MHz
xc3       N3P  N3N  sky130_fd_pr__cap_mim_m3_1 W=17.24 L=17.24 MF=1  $ 0.61 pF, p3 42 MHz

* ------------------------------------------------------------------ output cascodes
* One 4/0.3 finger for each feed-forward 3 unit. They take the units' drain
* conductance off the output, so the network sets the output's conductance.
xcasp     OUTP VCAS XP VSS sky130_fd_pr__nfet_01v8 L=0.3 W=160 nf=40
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xcasn     OUTN VCAS XN VSS sky130_fd_pr__nfet_01v8 L=0.3 W=160 nf=40
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'

* ------------------------------------------------------------------ cascode bias
* XB5 is a unit device at VCM on a unit tail, so VS sits where the sources of
* feed-forward 3 sit. Half a unit current through RS lifts VY by about 0.25 V,
* and XB4, one cascode finger at the same current density, puts the cascode
* sources (XP, XN) at VY. That is the units' drain-source headroom at every
* corner, and it scales with their saturation voltage. VCAS rises over about
* 100 ns on its 3 pF after bias_en, so the cascodes charge the units' drains
* without pulling the outputs down.
xb1       PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xb2       PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xb3       VCAS PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xb4       VCAS VCAS VY VSS sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=1
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xrs       VY   VS   VSS sky130_fd_pr__res_high_po W=1.41 L=21.32  $ 5.2 kOhm
xb5       VDD VCM VS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xb6       VS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xcv       VCAS VSS  sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 MF=1  $ 3 pF

* ------------------------------------------------------------------ output loads
* 1.9 mA a side at tt. L = 1 keeps their gate area small enough for CMG to
* follow the wake-up ramp, and W leaves CMG 0.3 V or more above ground at
* ss_cold. Their conductance is 11% (ss_cold) to 31% (ff_hot) of the network's.
xpp       OUTP CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=384 nf=48
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xpn       OUTN CMG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=384 nf=48
+         ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+         pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
.ends baures_core
