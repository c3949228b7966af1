v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* baures_bank.sch      5-bit binary MIM bank and band capacitor
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Fixed part} -340 -180 0 0 0.4 0.4 {}
T {Binary units} -20 -180 0 0 0.4 0.4 {}
T {Switches to NODE} 1160 -180 0 0 0.4 0.4 {}
T {Keepers to KVCM} 1460 -180 0 0 0.4 0.4 {}
T {Bottom plates (c1) sit on COMMON, the low-impedance side, to keep their substrate capacitance off NODE} -340 -140 0 0 0.25 0.25 {}

C {devices/iopin.sym} -600 -100 0 0 {name=p1 lab=COMMON}
C {devices/iopin.sym} -600 -70 0 0 {name=p2 lab=NODE}
C {devices/iopin.sym} -600 -40 0 0 {name=p3 lab=KVCM}
C {devices/iopin.sym} -600 -10 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -600 30 0 0 {name=p5 lab=S0}
C {devices/ipin.sym} -600 60 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -600 90 0 0 {name=p7 lab=S2}
C {devices/ipin.sym} -600 120 0 0 {name=p8 lab=S3}
C {devices/ipin.sym} -600 150 0 0 {name=p9 lab=S4}
C {devices/ipin.sym} -600 190 0 0 {name=p10 lab=K0}
C {devices/ipin.sym} -600 220 0 0 {name=p11 lab=K1}
C {devices/ipin.sym} -600 250 0 0 {name=p12 lab=K2}
C {devices/ipin.sym} -600 280 0 0 {name=p13 lab=K3}
C {devices/ipin.sym} -600 310 0 0 {name=p14 lab=K4}
C {devices/ipin.sym} -600 350 0 0 {name=p15 lab=SB}
C {devices/ipin.sym} -600 380 0 0 {name=p16 lab=KB}

T {33.36/33.36: 2.25 pF, so that BAND low, code 0 lies above 10 MHz with R and C high at 85 C} -280 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=CF W=33.36 L=33.36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l1 lab=NODE}
C {devices/lab_pin.sym} -300 30 0 1 {name=l2 lab=COMMON}

T {4.42/4.42: 41.8 fF unit, 31 units span 1.57 of the fixed part; bit 4 as 16 separate units} -20 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C4A W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 lab=P4}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 0 0 {name=C4B W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l5 lab=P4}
C {devices/lab_pin.sym} 60 30 0 1 {name=l6 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C4C W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7 lab=P4}
C {devices/lab_pin.sym} 120 30 0 1 {name=l8 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 0 0 0 {name=C4D W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l9 lab=P4}
C {devices/lab_pin.sym} 180 30 0 1 {name=l10 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C4E W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l11 lab=P4}
C {devices/lab_pin.sym} 240 30 0 1 {name=l12 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4F W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l13 lab=P4}
C {devices/lab_pin.sym} 300 30 0 1 {name=l14 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4G W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l15 lab=P4}
C {devices/lab_pin.sym} 360 30 0 1 {name=l16 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C4H W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=P4}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C4I W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l19 lab=P4}
C {devices/lab_pin.sym} 480 30 0 1 {name=l20 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=C4J W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l21 lab=P4}
C {devices/lab_pin.sym} 540 30 0 1 {name=l22 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4K W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l23 lab=P4}
C {devices/lab_pin.sym} 600 30 0 1 {name=l24 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=C4L W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l25 lab=P4}
C {devices/lab_pin.sym} 660 30 0 1 {name=l26 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C4M W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l27 lab=P4}
C {devices/lab_pin.sym} 720 30 0 1 {name=l28 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4N W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l29 lab=P4}
C {devices/lab_pin.sym} 780 30 0 1 {name=l30 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C4O W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l31 lab=P4}
C {devices/lab_pin.sym} 840 30 0 1 {name=l32 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4P W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l33 lab=P4}
C {devices/lab_pin.sym} 900 30 0 1 {name=l34 lab=COMMON}

T {bit 3 as 8 units} -20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C3A W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l35 lab=P3}
C {devices/lab_pin.sym} 0 230 0 1 {name=l36 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 200 0 0 {name=C3B W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 1 {name=l37 lab=P3}
C {devices/lab_pin.sym} 60 230 0 1 {name=l38 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=C3C W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l39 lab=P3}
C {devices/lab_pin.sym} 120 230 0 1 {name=l40 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 200 0 0 {name=C3D W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 1 {name=l41 lab=P3}
C {devices/lab_pin.sym} 180 230 0 1 {name=l42 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C3E W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 170 0 1 {name=l43 lab=P3}
C {devices/lab_pin.sym} 240 230 0 1 {name=l44 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C3F W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l45 lab=P3}
C {devices/lab_pin.sym} 300 230 0 1 {name=l46 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=C3G W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=l47 lab=P3}
C {devices/lab_pin.sym} 360 230 0 1 {name=l48 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=C3H W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l49 lab=P3}
C {devices/lab_pin.sym} 420 230 0 1 {name=l50 lab=COMMON}

T {bit 2 as 4 units} -20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C2A W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l51 lab=P2}
C {devices/lab_pin.sym} 0 430 0 1 {name=l52 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 400 0 0 {name=C2B W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 60 370 0 1 {name=l53 lab=P2}
C {devices/lab_pin.sym} 60 430 0 1 {name=l54 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=C2C W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l55 lab=P2}
C {devices/lab_pin.sym} 120 430 0 1 {name=l56 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 400 0 0 {name=C2D W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 180 370 0 1 {name=l57 lab=P2}
C {devices/lab_pin.sym} 180 430 0 1 {name=l58 lab=COMMON}

T {bit 1 as 2 units} -20 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1A W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l59 lab=P1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l60 lab=COMMON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 600 0 0 {name=C1B W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 60 570 0 1 {name=l61 lab=P1}
C {devices/lab_pin.sym} 60 630 0 1 {name=l62 lab=COMMON}

T {bit 0, one unit} -20 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C0A W=4.42 L=4.42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l63 lab=P0}
C {devices/lab_pin.sym} 0 830 0 1 {name=l64 lab=COMMON}

T {48/0.5 in 16 fingers: Ron C of 669 fF near 55 ps at ss_cold} 1220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MS4 L=0.5 W=48 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l65 lab=NODE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=S4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l67 lab=P4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l68 lab=VSS}

T {24/0.5 in 8 fingers: 3 um a unit} 1220 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MS3 L=0.5 W=24 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l69 lab=NODE}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 lab=S3}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l71 lab=P3}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l72 lab=VSS}

T {12/0.5 in 4 fingers} 1220 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MS2 L=0.5 W=12 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l73 lab=NODE}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l74 lab=S2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l75 lab=P2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l76 lab=VSS}

T {6/0.5 in 2 fingers} 1220 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MS1 L=0.5 W=6 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l77 lab=NODE}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=S1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l79 lab=P1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l80 lab=VSS}

T {3/0.5} 1220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MS0 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l81 lab=NODE}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l82 lab=S0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l83 lab=P0}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l84 lab=VSS}

T {0.42/10 thin oxide, gate at VDD: weak inversion at KVCM, 2 to 90 MOhm over the corners, so an off bit floats at 10 MHz} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MK4 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l85 lab=P4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l86 lab=K4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l87 lab=KVCM}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l88 lab=VSS}

T {0.42/10, the same keeper on every bit} 1520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MK3 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l89 lab=P3}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l90 lab=K3}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l91 lab=KVCM}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l92 lab=VSS}

T {0.42/10} 1520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MK2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l93 lab=P2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l94 lab=K2}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l95 lab=KVCM}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l96 lab=VSS}

T {0.42/10} 1520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MK1 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l97 lab=P1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l98 lab=K1}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l99 lab=KVCM}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l100 lab=VSS}

T {0.42/10} 1520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MK0 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l101 lab=P0}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l102 lab=K0}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l103 lab=KVCM}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l104 lab=VSS}
T {Band capacitor} -20 920 0 0 0.4 0.4 {}
T {19.2/19.2: 0.75 pF, 0.33 of the fixed part, so BAND high spans 1.33 to 1.90 of it} -20 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CB W=19.2 L=19.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l105 lab=PB}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l106 lab=COMMON}
T {54/0.5 in 18 fingers: the Ron C of bit 4 on 0.75 pF} 1220 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MSB L=0.5 W=54 nf=18 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l107 lab=NODE}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l108 lab=SB}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l109 lab=PB}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l110 lab=VSS}
T {0.42/10, as the bit keepers} 1520 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MKB L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l111 lab=PB}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l112 lab=KB}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l113 lab=KVCM}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l114 lab=VSS}
