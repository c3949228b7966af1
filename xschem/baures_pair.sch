v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* baures_pair.sch      unit differential pair with its own tail
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Unit pair} 40 -140 0 0 0.4 0.4 {}
T {8/0.5 in four fingers, at the current density of the bias diode, so its gm follows the constant-gm bias.
0.54 mS a side at 46 uA (tt), gm/Id 12, 25 fF of gate} 40 -100 0 0 0.25 0.25 {}
T {End dummies of the pair row, gates and outer stripes at VSS. Their inner stripes are the tail.} 40 320 0 0 0.25 0.25 {}
T {16/0.5 in four fingers: copy of the bias diode.
With the inputs at VCM it keeps about 0.1 V over its saturation voltage at every corner.} 40 220 0 0 0.25 0.25 {}

C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=DP}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -200 -30 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} -200 0 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -200 40 0 0 {name=p5 lab=NBIAS}
C {devices/iopin.sym} -200 80 0 0 {name=p6 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.5
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.5
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M3
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 120 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 220 180 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
