Baures amplifier loop gain in the loaded resonator
* ------------------------------------------------------------------------------
* amp_loop.sp      loop margins at codes 0, 16, 31 and a kick
* ------------------------------------------------------------------------------

* C1 = C2 are square MIM plates of side cw: 34.87, 39.37 and 44.38 um give
* 2.45, 3.1 and 3.97 pF (codes 0, 16 and 31) at tt.
.param cw   = 39.37
.param vcm  = {0.6*vdd}
.include ../../spice/baures_core.spice

* ------------------------------------------------------------------ supplies and controls
vdd       vdd    0      {vdd}
vcm       vcm    0      {vcm}
vben      ben    0      {vdd}
vcen      cen    0      {vdd}
vclamp    clamp  0      0

* ------------------------------------------------------------------ bias
* 100 uA into a copy of the tail unit, as the bias block does
ibias     vdd    nbias  100u
xdiode    nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------ amplifier
xcore     vdd 0 bp bn aoutp aoutn nbias nbiaso cmg vcm          baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso  baures_cmfb
xclamp    outp outn clamp 0                           baures_clamp

* Tian probes between the amplifier (aout) and all it drives (out)
vprp      outp   aoutp  dc 0 ac 1
vprn      outn   aoutn  dc 0 ac 1 180
iprp      0      outp   dc 0 ac 0
iprn      0      outn   dc 0 ac 0 180

* kick for the transient, off in the small-signal runs
ikick     outp   outn   dc 0 pulse(0 200u 5n 1n 1n 3n 10)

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

.save v(outp) v(outn) i(vprp) i(vprn)

.control
set num_threads=1

foreach side 34.87 39.37 44.38
  alterparam cw = $side
  reset

  * voltage injection
  alter @vprp[acmag] = 1
  alter @vprn[acmag] = 1
  alter @iprp[acmag] = 0
  alter @iprn[acmag] = 0
  ac dec 50 1e5 20e9
  let vx1 = (v(outp) - v(outn)) / 2
  let ix1 = (i(vprp) - i(vprn)) / 2
  set voltage_run = $curplot

  * current injection
  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iprp[acmag] = 1
  alter @iprn[acmag] = 1
  ac dec 50 1e5 20e9
  let vx2 = (v(outp) - v(outn)) / 2
  let ix2 = (i(vprp) - i(vprn)) / 2
  let vx1 = {$voltage_run}.vx1
  let ix1 = {$voltage_run}.ix1
  let t = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

  * margins at every crossing, phase wrapped to +-180
  let tmag = mag(t)
  let tdeg = 180 / pi * ph(t)
  let f = real(frequency)
  let n = length(t)
  let k = 0
  let notch = 1e9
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
    if f[k] > 5e6 and f[k] < 20e6 and tmag[k] < notch
      let notch = tmag[k]
    end
    let k = k + 1
  end
  let notch_db = 20 * log10(notch)
  print notch_db
end

* closed loop, differential current kick on the outputs at code 16
alterparam cw = 39.37
reset
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
tran 0.05n 1.2u
let vd = v(outp) - v(outn)
meas tran early max vd from=100n to=300n
meas tran late  max vd from=1000n to=1200n
let kick_ratio = late / early
print kick_ratio
.endc
.end
