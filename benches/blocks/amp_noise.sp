Baures amplifier input-referred noise
* ------------------------------------------------------------------------------
* amp_noise.sp     open-loop noise at 10 MHz, estimate from .noise
* ------------------------------------------------------------------------------

* The amplifier runs open loop with each output loaded by 10 kOhm to VCM. The
* nominal circuit is symmetric, so the outputs rest at the common mode.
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
cwnb      nbias  0      150f

* differential input about VCM
vinn      inn    vcm    0
vin       inp    inn    dc 0 ac 1

xcore     vdd 0 inp inn outp outn nbias nbiaso cmg vcm          baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso  baures_cmfb
xclamp    outp outn clamp 0                           baures_clamp

xrlp      outp   vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
xrln      outn   vcm    0  sky130_fd_pr__res_high_po W=1 L=29.6
cwop      outp   0      40f
cwon      outn   0      40f

.control
set num_threads=1
noise v(outp, outn) vin lin 1 10e6 10e6
setplot noise1
let en_nv = 1e9 * inoise_spectrum
print en_nv
.endc
.end
