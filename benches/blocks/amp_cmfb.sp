Baures output common-mode loop
* ------------------------------------------------------------------------------
* amp_cmfb.sp      common-mode loop margin and wake-up settling
* ------------------------------------------------------------------------------

.param cw   = 39.37
.param vcm  = {0.6*vdd}
.include ../../spice/baures_core.spice

* ------------------------------------------------------------------ supplies and controls
* Bias and BIAS_EN rise at 50 ns and CMFB_EN at 150 ns, as in the wake-up
* sequence. The DC values serve the small-signal runs.
vdd       vdd    0      {vdd}
vcm       vcm    0      {vcm}
vben      ben    0      dc {vdd} pwl(0 0 50n 0 51n {vdd})
vcen      cen    0      dc {vdd} pwl(0 0 150n 0 151n {vdd})
vclamp    clamp  0      0

* ------------------------------------------------------------------ bias
ibias     vdd    nbias  dc 100u pwl(0 0 50n 0 51n 100u)
xdiode    nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------ amplifier
xcore     vdd 0 bp bn outp outn nbias nbiaso cmgi vcm           baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmgo nbiaso  baures_cmfb
xclamp    outp outn clamp 0                           baures_clamp

* Tian probe between the CMFB output and the load gates
vpr       cmgi   cmgo   dc 0 ac 1
ipr       0      cmgi   dc 0 ac 0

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

.save v(outp) v(outn) v(vcm) v(cmgi) i(vpr)

.control
set num_threads=1

* wake-up: preset error before CMFB_EN, settling after it
tran 0.1n 600n
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_preset find cm at=145n
let preset_mv = 1000 * cm_preset
let cmabs = abs(cm)
meas tran cm_inside when cmabs=0.01 fall=last from=150n
let settle_ns = (cm_inside - 150e-9) * 1e9
meas tran cm_final  avg cm from=550n to=600n
let cm_error_mv = 1000 * cm_final
print preset_mv settle_ns cm_error_mv

* loop gain at the settled point
op
ac dec 50 1e4 20e9
let vx1 = v(cmgi)
let ix1 = i(vpr)
set voltage_run = $curplot
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 50 1e4 20e9
let vx2 = v(cmgi)
let ix2 = i(vpr)
let vx1 = {$voltage_run}.vx1
let ix1 = {$voltage_run}.ix1
let t = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

let tmag = mag(t)
let tdeg = 180 / pi * ph(t)
let f = real(frequency)
let n = length(t)
let dc_db = 20 * log10(tmag[0])
print dc_db
let k = 0
while k < n - 1
  let k1 = k + 1
  if (tmag[k] - 1) * (tmag[k1] - 1) <= 0
    let pm_deg = 180 - abs(tdeg[k])
    let fc_mhz = f[k] / 1e6
    print pm_deg fc_mhz
  end
  if imag(t[k]) * imag(t[k1]) <= 0 and real(t[k]) < 0 and tmag[k] < 1
    let gm_db = -20 * log10(tmag[k])
    print gm_db
  end
  let k = k + 1
end
.endc
.end
