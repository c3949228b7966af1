v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* baures_bias.sch      constant-gm bias, start-up and VCM divider
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Enable logic} -340 -480 0 0 0.4 0.4 {}
T {Constant-gm core} 160 -480 0 0 0.4 0.4 {}
T {Start-up} 760 -480 0 0 0.4 0.4 {}
T {VCM divider} 1260 -480 0 0 0.4 0.4 {}
T {Units 2.85 um wide, a generator width: the divider sets the output common mode, and 2.85/61 has a third of the mismatch of 1/21} 1260 -420 0 0 0.2 0.2 {}

C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -330 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -600 -300 0 0 {name=p4 lab=BIAS_EN}
C {devices/opin.sym} -600 -260 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} -600 -230 0 0 {name=p6 lab=VCM}

T {0.84/0.25: pfets at 0.25 um leak 10^4 less than at 0.15 um} -280 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MLP1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l3 lab=PDB}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l4 lab=VDD}

T {0.42/0.15: minimum} -280 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l8 lab=VSS}

T {0.84/0.25: NAND pull-up} -280 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -150 0 0 {name=MLP2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l10 lab=BIAS_EN}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l11 lab=ENB}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l12 lab=VDD}

T {0.84/0.25: NAND pull-up} -80 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MLP3 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l15 lab=ENB}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l16 lab=VDD}

T {0.84/0.15: two in series} -280 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 0 0 {name=MLN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l18 lab=BIAS_EN}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l19 lab=NAND}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l20 lab=VSS}

T {0.84/0.15} -280 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MLN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 20 0 1 {name=l21 lab=NAND}
C {devices/lab_pin.sym} -320 50 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} -280 80 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -280 50 0 1 {name=l24 lab=VSS}

T {1.68/0.25: drives the gating pfet gate} -280 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MLP4 L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -320 200 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} -280 230 0 1 {name=l27 lab=EN}
C {devices/lab_pin.sym} -280 200 0 1 {name=l28 lab=VDD}

T {0.84/0.15} -280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MLN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 270 0 1 {name=l29 lab=EN}
C {devices/lab_pin.sym} -320 300 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} -280 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -280 300 0 1 {name=l32 lab=VSS}

T {32/0.5 in eight fingers: VSD of M3 and M4 match within 0.1 V} 220 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M3 L=0.5 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 lab=PG}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l35 lab=PG}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l36 lab=VDD}

T {32/0.5: mirror of M3} 420 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 L=0.5 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l39 lab=NBIAS}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l40 lab=VDD}

T {64/0.5 in 16 fingers: four times M1} 220 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M2 L=0.5 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l41 lab=PG}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l42 lab=NBIAS}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l43 lab=NR}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l44 lab=VSS}

T {16/0.5 in four fingers: the tail unit itself, as a diode} 420 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l45 lab=NBIAS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l46 lab=NBIAS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l48 lab=VSS}

T {2.85/5.49: gm of M1 times R near 1 sets 100 uA} 220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -50 0 0 {name=R1 W=2.85 L=5.49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l49 lab=NR}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l51 lab=VSS}

T {24/0.5 in six fingers: off fingers that part M1 from M2 and close the row} 420 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MD1 L=0.5 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l97 lab=NR}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l100 lab=VSS}

T {1/0.25: holds PG at VDD when off} 620 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPG L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l53 lab=EN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l54 lab=PG}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l55 lab=VDD}

T {2/0.15: empties 5 pF of tail gates} 620 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNG L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l56 lab=NBIAS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l57 lab=ENB}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l59 lab=VSS}

T {0.42/8: weak pull-up, a few uA only while enabled} 820 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l62 lab=SU}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l63 lab=VDD}

T {2/0.5: wins over MS2 once NBIAS is up} 820 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l64 lab=SU}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l65 lab=NBIAS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l67 lab=VSS}

T {0.42/0.15: keeps start-up off when disabled} 1020 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l68 lab=SU}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l69 lab=ENB}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l71 lab=VSS}

T {1/0.5: kick on PG, sized to start the loop fast} 1020 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l72 lab=PG}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l73 lab=SU}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l75 lab=VSS}

T {32/0.25 in eight fingers: 0.2% of the divider} 1320 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPD L=0.25 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l77 lab=ENB}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l78 lab=VT}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l79 lab=VDD}

T {2.85/61.08: five 7.1 k units, two over three, the top two 0.86 um short for MPD} 1340 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -250 0 0 {name=RT1 W=2.85 L=60.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l80 lab=VT}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l81 lab=VD1}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -150 0 0 {name=RT2 W=2.85 L=60.22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l83 lab=VD1}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l84 lab=VCM}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -50 0 0 {name=RB1 W=2.85 L=61.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l86 lab=VCM}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l87 lab=VD2}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 50 0 0 {name=RB2 W=2.85 L=61.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 20 0 1 {name=l89 lab=VD2}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l90 lab=VD3}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 150 0 0 {name=RB3 W=2.85 L=61.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l92 lab=VD3}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l94 lab=VSS}

T {22/22: 1 pF, 9 ns with the 8.6 k source} 1520 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=CV W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l95 lab=VCM}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l96 lab=VSS}
