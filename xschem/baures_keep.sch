v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* baures_keep.sch      common-mode reference of the bank keepers
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Keeper reference} -340 -480 0 0 0.4 0.4 {}
T {A divider of its own, so the off plates recharge after power-down without pulling on the CMFB's VCM} -340 -440 0 0 0.25 0.25 {}

C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -330 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -600 -290 0 0 {name=p4 lab=KVCM}

T {32/0.25 in eight fingers: the same switch as the VCM divider, on at PD fall} -280 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPD L=0.25 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l3 lab=KT}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l4 lab=VDD}

T {1/21.25: the units of the VCM divider, two over three, the top two 0.3 um short for MPD} -260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -250 0 0 {name=RT1 W=1 L=20.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -280 0 1 {name=l5 lab=KT}
C {devices/lab_pin.sym} -300 -220 0 1 {name=l6 lab=KD1}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 -150 0 0 {name=RT2 W=1 L=20.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l8 lab=KD1}
C {devices/lab_pin.sym} -300 -120 0 1 {name=l9 lab=KVCM}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 -50 0 0 {name=RB1 W=1 L=21.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -80 0 1 {name=l11 lab=KVCM}
C {devices/lab_pin.sym} -300 -20 0 1 {name=l12 lab=KD2}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 50 0 0 {name=RB2 W=1 L=21.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 20 0 1 {name=l14 lab=KD2}
C {devices/lab_pin.sym} -300 80 0 1 {name=l15 lab=KD3}
C {devices/lab_pin.sym} -320 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 150 0 0 {name=RB3 W=1 L=21.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 120 0 1 {name=l17 lab=KD3}
C {devices/lab_pin.sym} -300 180 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -320 150 0 0 {name=l19 lab=VSS}
