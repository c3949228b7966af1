Baures amplifier gain in the loaded resonator
* ------------------------------------------------------------------------------
* amp_ac.sp        in-place gain at 10 MHz, common mode and current
* ------------------------------------------------------------------------------

* C1 = C2 are square MIM plates of side cw: 34.87, 39.37 and 44.38 um give
* 2.45, 3.1 and 3.97 pF (codes 0, 16 and 31) at tt.
.param cw   = 39.37
.param vcm  = {0.6*vdd}
.include ../../spice/baures_core.spice

* ------------------------------------------------------------------ supplies and controls
vdd       vdd    0      {vdd}
vamp      vdd    vdda   0
vcm       vcm    0      {vcm}
vben      ben    0      {vdd}
vcen      cen    0      {vdd}
vclamp    clamp  0      0

* ------------------------------------------------------------------ bias
ibias     vdd    nbias  100u
xdiode    nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------ amplifier
* vamp carries the core and CMFB current only
xcore     vdda 0 bp bn outp outn nbias nbiaso cmg vcm           baures_core
xcmfb     vdda 0 outp outn vcm nbias cen cen cmg nbiaso  baures_cmfb
xclamp    outp outn clamp 0                           baures_clamp

* ------------------------------------------------------------------ resonator network
vsrcp     srcp   0      dc {vcm} ac 0.5
vsrcn     srcn   0      dc {vcm} ac 0.5 180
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

.save v(outp) v(outn) v(bp) v(bn) i(vamp) v(cmg) v(vcm)

.control
set num_threads=1

* Take the operating point from a transient, since a failed op turns into a
* transient one without a word.
tran 1n 2u
meas tran vop avg v(outp) from=1.5u to=2u
meas tran von avg v(outn) from=1.5u to=2u
meas tran iamp avg i(vamp) from=1.5u to=2u
meas tran vcmg avg v(cmg) from=1.5u to=2u
meas tran vref avg v(vcm) from=1.5u to=2u
let cm_error_mv = 1000 * ((vop + von) / 2 - vref)
let idd_ma = 1000 * iamp
let cmg_v = vcmg
print cm_error_mv idd_ma cmg_v

* gain in place, output over node B, at each code
foreach side 34.87 39.37 44.38
  alterparam cw = $side
  reset
  ac dec 50 1e6 100e6
  let gain = (v(outp) - v(outn)) / (v(bp) - v(bn))
  let gain_db = db(gain)
  let gain_deg = 180 / pi * ph(-gain)
  meas ac gain_10m_db   find gain_db  at=10e6
  meas ac phase_10m_deg find gain_deg at=10e6
  let resonator_peak = vecmax(mag(v(outp) - v(outn)))
  print resonator_peak
end
.endc
.end
