Baures amplifier input offset
* ------------------------------------------------------------------------------
* amp_offset.sp    input offset in the loaded resonator, one sample a run
* ------------------------------------------------------------------------------

* At DC node B sees only R2, so the loop holds the output difference at the
* input offset (sign aside).
.param cw   = 39.37
.param vcm  = {0.6*vdd}
.include ../../spice/baures_core.spice

vdd       vdd    0      {vdd}
vcm       vcm    0      {vcm}
vben      ben    0      {vdd}
vcen      cen    0      {vdd}
vclamp    clamp  0      0

ibias     vdd    nbias  100u
xdiode    nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad=2.32 as=3.48 pd=17.16 ps=25.74

xcore     vdd 0 bp bn outp outn nbias nbiaso cmg vcm            baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso  baures_cmfb
xclamp    outp outn clamp 0                           baures_clamp

* resonator network
vsrcp     srcp   0      {vcm}
vsrcn     srcn   0      {vcm}
xr1p      srcp   ap     0  sky130_fd_pr__res_high_po W=1 L=29.6
xr1n      srcn   an     0  sky130_fd_pr__res_high_po W=1 L=29.6
xc1p      outp   ap        sky130_fd_pr__cap_mim_m3_1 W={cw} L={cw}
xc1n      outn   an        sky130_fd_pr__cap_mim_m3_1 W={cw} L={cw}
xc2p      bp     ap        sky130_fd_pr__cap_mim_m3_1 W={cw} L={cw}
xc2n      bn     an        sky130_fd_pr__cap_mim_m3_1 W={cw} L={cw}
xr2p      outp   bp     0  sky130_fd_pr__res_high_po W=1 L=29.6
xr2n      outn   bn     0  sky130_fd_pr__res_high_po W=1 L=29.6
xrqp      ap     outn   0  sky130_fd_pr__res_high_po W=1 L=14.85
xrqn      an     outp   0  sky130_fd_pr__res_high_po W=1 L=14.85
xrdp      ap     vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrdn      an     vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrlp      outp   vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrln      outn   vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6

.save v(outp) v(outn) v(bp) v(bn)

.control
set num_threads=1
op
let vos_mv = 1000 * (v(bp) - v(bn))
let out_mv = 1000 * (v(outp) - v(outn))
print vos_mv out_mv
.endc
.end
