Baures output clamp in the loaded resonator
* ------------------------------------------------------------------------------
* amp_clamp.sp     clamp resistance and the decay of a stored state
* ------------------------------------------------------------------------------

.param cw   = 39.37
.param vcm  = {0.6*vdd}
.include ../../spice/baures_core.spice

* ------------------------------------------------------------------ supplies and controls
* CLAMP rises to the boost level at 300 ns, after a charge kick into node A
* at 100 ns has left the resonator ringing.
vdd       vdd    0      {vdd}
vcm       vcm    0      {vcm}
vben      ben    0      {vdd}
vcen      cen    0      {vdd}
vclamp    clamp  0      dc 0 pwl(0 0 300n 0 302n {2*vdd})

* ------------------------------------------------------------------ bias
ibias     vdd    nbias  100u
xdiode    nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------ amplifier
xcore     vdd 0 bp bn outp outn nbias nbiaso cmg vcm            baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso  baures_cmfb
xclamp    outp outn clamp 0                           baures_clamp
ikick     ap     an     dc 0 pulse(0 100u 100n 1n 1n 10n 1u)

* ------------------------------------------------------------------ resonator network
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

* modulator DAC and second resonator input
xrdp      ap     vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrdn      an     vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrlp      outp   vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrln      outn   vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6

* estimated wire loads
cwop      outp   0      40f
cwon      outn   0      40f
cwbp      bp     0      20f
cwbn      bn     0      20f
cwap      ap     0      30f
cwan      an     0      30f
cwnb      nbias  0      150f

.save v(outp) v(outn) v(ap) v(an) v(clamp)

.control
set num_threads=1
tran 0.05n 400n
let vd = abs(v(outp) - v(outn))
let va = abs(v(ap) - v(an))
meas tran held    max vd from=250n to=300n
meas tran after   max vd from=305n to=310n
meas tran node_a  max va from=390n to=400n
meas tran boost   find v(clamp) at=399n
let held_mv = 1000 * held
let clamped_mv = 1000 * after
let residual_a_mv = 1000 * node_a
print held_mv clamped_mv residual_a_mv

* resistance across the outputs, clamped
alter vclamp dc = $&boost
op
let ron_ohm = 1 / abs(@m.xclamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds])
print ron_ohm
.endc
.end
