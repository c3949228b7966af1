v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* baures_cmfb.sch      output common-mode loop, replica preset until release
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Common-mode sense} -60 -520 0 0 0.4 0.4 {}
T {100 kOhm a side: 2% of the differential load} -60 -480 0 0 0.25 0.25 {}
T {50 fF across each resistor: keeps the sense node flat past the loop crossover} 380 -480 0 0 0.25 0.25 {}
T {Error pair and replica sink} -60 -110 0 0 0.4 0.4 {}
T {Error pair 32/1 in sixteen fingers on a 200 uA tail: area for its offset. Both drains sit on pfet diodes,
because CMG falls to 0.26 V at ss_cold_rc_low and a pair drain there would be in triode; on with CMFB_EN} -60 -80 0 0 0.25 0.25 {}
T {Replica sink 43/0.5 on NBIASO: an eighth of the output tails, so the preset follows them as they ramp; switched off CMG at RELEASE} 360 -50 0 0 0.25 0.25 {}
T {Error tail: 48/0.5 on CMFB_EN and 16/0.5 always on, together four copies of the 100 uA bias diode} -60 220 0 0 0.25 0.25 {}
T {Load gates} 760 -340 0 0 0.4 0.4 {}
T {Replica of the output loads: 51.5/1, an eighth of one 384/1 load at an eighth of its current, trimmed for the error pair.
Its low impedance lets CMG follow the output tails as NBIASO ramps. Before CMFB_EN it carries only the
trickle, so the loads are off, and nothing holds CMG at VDD. It leaves CMG at RELEASE, which raises CMG's impedance and the DC loop gain.} 760 -310 0 0 0.25 0.25 {}
T {64/1 diode in eight fingers, 32/1 output in four of the same width: area for matching, and half the pair current
on CMG, which holds the loop crossover near 30 MHz} 1360 -310 0 0 0.25 0.25 {}
T {Loop compensation} 1360 -640 0 0 0.4 0.4 {}
T {0.2 pF from CMG to each output: Miller on the load gates, over 80 degrees of margin at every corner.
The two cancel for the differential signal, which sees them as part of its output capacitance.} 1360 -610 0 0 0.25 0.25 {}
T {Tail enables} -60 300 0 0 0.4 0.4 {}
T {Pass devices at NBIAS and pull-downs carry no current. The error-tail pass device is 1/0.5, so the rest
of the tail comes on within a few ns of CMFB_EN; at 0.42/8 it took 50 to 70 ns at ss_cold, and the output
tails had left the outputs by then.} -60 330 0 0 0.25 0.25 {}
T {Enable inverter, minimum size} 960 240 0 0 0.25 0.25 {}

C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -330 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -300 -300 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 -270 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -300 -240 0 0 {name=p6 lab=NBIAS}
C {devices/ipin.sym} -300 -180 0 0 {name=p8 lab=CMFB_EN}
C {devices/ipin.sym} -300 -160 0 0 {name=p11 lab=RELEASE}
C {devices/opin.sym} -300 -140 0 0 {name=p9 lab=CMG}
C {devices/opin.sym} -300 -110 0 0 {name=p10 lab=NBIASO}

C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1
W=0.69
L=216.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=SENSE}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R2
W=0.69
L=216.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l4 lab=OUTN}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l8 lab=SENSE}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l10 lab=SENSE}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=32
nf=16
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=MIRROR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=SENSE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 lab=TAIL_A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=1
W=32
nf=16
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l15 lab=MIRROR_B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l16 lab=VCM}
C {devices/lab_pin.sym} 220 30 0 0 {name=l17 lab=TAIL_A}
C {devices/lab_pin.sym} 220 0 0 1 {name=l18 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M3
L=0.5
W=48
nf=12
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
C {devices/lab_pin.sym} 120 120 0 0 {name=l19 lab=TAIL_A}
C {devices/lab_pin.sym} 80 150 0 0 {name=l20 lab=GATE_A}
C {devices/lab_pin.sym} 120 180 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 120 150 0 1 {name=l22 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M26
L=1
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
C {devices/lab_pin.sym} 320 120 0 0 {name=l240 lab=TAIL_A}
C {devices/lab_pin.sym} 280 150 0 0 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 320 180 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l243 lab=VSS}
T {Pair dummies: one 2/1 finger at each end of the two pair rows, held off} 340 190 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5
L=0.5
W=43
nf=8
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l27 lab=REPLICA_RETURN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=NBIASO}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7
L=1
W=51.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l36 lab=REPLICA_RETURN}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l37 lab=REPLICA}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l38 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l43 lab=NBIAS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 lab=CMFB_EN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l45 lab=GATE_A}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 220 370 0 0 {name=l47 lab=GATE_A}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 lab=CMFB_EN_B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l50 lab=VSS}




C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M17
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l76 lab=CMFB_EN}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l77 lab=CMFB_EN_B}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l78 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M18
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1220 420 0 0 {name=l79 lab=CMFB_EN_B}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l80 lab=CMFB_EN}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l82 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M19
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l84 lab=MIRROR}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l85 lab=MIRROR}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l86 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M20
L=1
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l88 lab=MIRROR}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l89 lab=CMG}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l90 lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -500 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l91 lab=CMG}
C {devices/lab_pin.sym} 1400 -470 0 0 {name=l92 lab=OUTP}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -500 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -530 0 0 {name=l93 lab=CMG}
C {devices/lab_pin.sym} 1600 -470 0 0 {name=l94 lab=OUTN}

C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M21
L=2
W=1.92
nf=1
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
C {devices/lab_pin.sym} 1420 270 0 0 {name=l200 lab=RAMP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l201 lab=NBIAS}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l203 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M22
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l204 lab=RAMP}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l205 lab=RAMP}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l207 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M23
L=2.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l208 lab=NBIASO}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l209 lab=RAMP}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l211 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M24
L=2.5
W=1.92
nf=1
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
C {devices/lab_pin.sym} 1820 370 0 0 {name=l212 lab=NBIASO}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l213 lab=NBIASO}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l215 lab=VSS}
T {Output tail bias} 1360 120 0 0 0.4 0.4 {}
T {NBIASO feeds the tails of stage 4 and feed-forward 3. From CMFB_EN 2.4 uA from an 8/2.5 mirror charges
their 3.5 pF of gates from the precharge level into a 1.92/2.5 diode at the bias diode's current density.
Long devices: their mismatch moves every output tail and dominated the common-mode spread at 1/0.5.
L = 2.5 slows the ramp through the knee, where CMG moves fastest, so the loop can follow it at ff;
a 10% mismatch of 2 mA moves the outputs by 30 mV/ns. At ss_cold NBIASO is still rising at READY.} 1360 150 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=R3
W=1.41
L=9.89
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l220 lab=REPLICA}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l221 lab=REPLICA_RETURN}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l222 lab=VSS}
T {2.7 kOhm: drops the replica's drain to about VCM, so it sees the loads' drain-source voltage} 940 -100 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M25
L=2
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l230 lab=REPLICA_RETURN}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l231 lab=NBIAS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l233 lab=VSS}
T {Trickle sink 0.5/2, about 1 uA from bias_en: starts CMG down from VDD before CMFB_EN and keeps the replica conducting.
It leaves CMG with the replica sink, because 1 uA on CMG would be about 1.5 mV of offset after release.} 1060 -40 0 0 0.2 0.2 {}

T {Mirrors onto CMG} 1360 -1000 0 0 0.4 0.4 {}
T {M2 side: a 64/1 diode like M19 and a 32.5/1 output into the nfet mirror, so CMG has no pair drain on it.
The extra 1.6% offsets the output's lower drain-source voltage, which is 0.45 V under the diode's.} 1360 -970 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -880 0 0 {name=M27
L=1
W=64
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -910 0 0 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 1380 -880 0 0 {name=l301 lab=MIRROR_B}
C {devices/lab_pin.sym} 1420 -850 0 0 {name=l302 lab=MIRROR_B}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l303 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -880 0 0 {name=M28
L=1
W=32.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -910 0 0 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 1580 -880 0 0 {name=l305 lab=MIRROR_B}
C {devices/lab_pin.sym} 1620 -850 0 0 {name=l306 lab=MIRROR_N}
C {devices/lab_pin.sym} 1620 -880 0 1 {name=l307 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -740 0 0 {name=M29
L=1
W=32
nf=8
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
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l308 lab=DIODE_FOOT}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l309 lab=MIRROR_N}
C {devices/lab_pin.sym} 1420 -710 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 1420 -740 0 1 {name=l311 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -740 0 0 {name=M30
L=1
W=32
nf=8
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
C {devices/lab_pin.sym} 1620 -770 0 0 {name=l312 lab=SINK_FOOT}
C {devices/lab_pin.sym} 1580 -740 0 0 {name=l313 lab=MIRROR_N}
C {devices/lab_pin.sym} 1620 -710 0 0 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 1620 -740 0 1 {name=l315 lab=VSS}
T {nfet mirror 32/1 under 128/0.5, both with their gates on MIRROR_N: the wide upper device holds the lower
one near 85 mV at either drain voltage, so the mirror keeps its ratio with its output at CMG = 0.26 V} 1660 -700 0 0 0.25 0.25 {}

T {Release switches} 760 -1000 0 0 0.4 0.4 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -880 0 0 {name=M31
L=0.15
W=20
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
C {devices/lab_pin.sym} 820 -910 0 0 {name=l316 lab=CMG}
C {devices/lab_pin.sym} 780 -880 0 0 {name=l317 lab=RELEASE_B}
C {devices/lab_pin.sym} 820 -850 0 0 {name=l318 lab=REPLICA_RETURN}
C {devices/lab_pin.sym} 820 -880 0 1 {name=l319 lab=VSS}
T {Replica switch 20/0.15 between CMG and the replica's gate, R3 and sink: about 7 mV before release, with 1.3 V of
gate drive because CMG sits low. At RELEASE the replica stays a diode on its own sink, so no node of it moves
and its gate charge stays off CMG} 860 -840 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -620 0 0 {name=M33
L=0.25
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l325 lab=RELEASE}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l326 lab=RELEASE_B}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l327 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=M34
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l328 lab=RELEASE_B}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l329 lab=RELEASE}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l331 lab=VSS}
T {Release inverter, minimum size} 1060 -480 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -880 0 0 {name=M35
L=0.5
W=128
nf=16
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
C {devices/lab_pin.sym} 1820 -910 0 0 {name=l400 lab=MIRROR_N}
C {devices/lab_pin.sym} 1780 -880 0 0 {name=l401 lab=MIRROR_N}
C {devices/lab_pin.sym} 1820 -850 0 0 {name=l402 lab=DIODE_FOOT}
C {devices/lab_pin.sym} 1820 -880 0 1 {name=l403 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -880 0 0 {name=M36
L=0.5
W=128
nf=16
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
C {devices/lab_pin.sym} 2020 -910 0 0 {name=l404 lab=CMG}
C {devices/lab_pin.sym} 1980 -880 0 0 {name=l405 lab=MIRROR_N}
C {devices/lab_pin.sym} 2020 -850 0 0 {name=l406 lab=SINK_FOOT}
C {devices/lab_pin.sym} 2020 -880 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -740 0 0 {name=M32
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l320 lab=CMG}
C {devices/lab_pin.sym} 780 -740 0 0 {name=l321 lab=RELEASE}
C {devices/lab_pin.sym} 820 -710 0 0 {name=l322 lab=REPLICA_RETURN}
C {devices/lab_pin.sym} 820 -740 0 1 {name=l323 lab=VDD}
T {pfet 20/0.15 beside M31: CMG sits near 1.3 V while the output tails ramp, where the nfet alone does not conduct} 860 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=M46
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
C {devices/lab_pin.sym} 320 620 0 0 {name=l408 lab=TAIL_A}
C {devices/lab_pin.sym} 280 650 0 0 {name=l409 lab=NBIAS}
C {devices/lab_pin.sym} 320 680 0 0 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 320 650 0 1 {name=l411 lab=VSS}

T {Standing error tail 16/0.5, a quarter of the 200 uA, on from BIAS_EN: the mirrors are biased when CMFB_EN
brings the rest, so the loop takes hold within a few ns. The tail from zero rang the outputs at ff_hot_rc_high} 0 700 0 0 0.25 0.25 {}
T {Output tail precharge} 0 850 0 0 0.4 0.4 {}
T {From BIAS_EN to CMFB_EN M43 lifts NBIASO with 5.5 uA into M39, a diode of 320/0.5 at L of the output tails,
so NBIASO stops near their threshold, with about 0.3% of their current, at every corner. The ramp then starts at
the knee instead of crossing 0.4 to 0.7 V of dead range, and ends before READY at ss_cold.
M39 also holds NBIASO low in power-down. All of it is off after CMFB_EN.} 0 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M41
L=0.5
W=4
nf=1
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l412 lab=PN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l413 lab=NBIAS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l415 lab=VSS}

T {quarter unit tail: 22 uA} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M44
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 220 970 0 0 {name=l416 lab=PG}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l417 lab=CMFB_EN_B}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l418 lab=PN}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l419 lab=VSS}

T {switch, off at CMFB_EN} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M42
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 0 {name=l420 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l421 lab=PG}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l422 lab=PG}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l423 lab=VDD}

T {diode of the 22 uA} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M43
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 0 {name=l424 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l425 lab=PG}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l426 lab=NBIASO}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l427 lab=VDD}

T {a quarter of it: 5.5 uA, more overshot the knee at ff} 540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M45
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 970 0 0 {name=l428 lab=VDD}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l429 lab=CMFB_EN_B}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l430 lab=PG}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l431 lab=VDD}

T {holds M42 and M43 off after CMFB_EN} 840 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M39
L=0.5
W=320
nf=32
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
C {devices/lab_pin.sym} 1220 970 0 0 {name=l432 lab=LIM}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l433 lab=LIM}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l435 lab=VSS}

T {limiter, 1/4.3 of the output tails in W/L} 1140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M40
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 1520 970 0 0 {name=l436 lab=NBIASO}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l437 lab=CMFB_EN_B}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l438 lab=LIM}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l439 lab=VSS}

T {switch, off at CMFB_EN} 1440 1050 0 0 0.2 0.2 {}
