Baures amplifier input-referred noise
* ------------------------------------------------------------------------------
* noise.sp   the amplifier alone, input-referred noise at 10 MHz
* ------------------------------------------------------------------------------

* The amplifier runs open loop from a noiseless source at 0.6 VDD, loaded on
* each output by the resonator's admittance at 10 MHz (about 2 kOhm and
* 4.8 pF). No bank switch or clamp is in the circuit, because the kit gives a
* fully-on thick-oxide switch negative thermal noise. The noise is an estimate
* from .noise at 10 MHz.
.include ../spice/baures_core.spice

vdd       vdd    0      {vdd}
vref      vref   0      {0.6*vdd}
vpd       pd     0      0
vben      ben    0      {vdd}
vcen      cen    0      {vdd}

* differential input, INN held at the reference
vin       inn    vref   dc 0
vid       inp    inn    dc 0 ac 1

xbias     vdd 0 pd ben nbias vcm                   baures_bias
xcore     vdd 0 inp inn outp outn nbias nbiaso cmg vcm    baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso  baures_cmfb

* resonator admittance at 10 MHz
xrlp      outp   vref   0   sky130_fd_pr__res_high_po W=1 L=5.03
xrln      outn   vref   0   sky130_fd_pr__res_high_po W=1 L=5.03
xclp      outp   vref       sky130_fd_pr__cap_mim_m3_1 W=49 L=49 MF=1
xcln      outn   vref       sky130_fd_pr__cap_mim_m3_1 W=49 L=49 MF=1

.control
set num_threads=1

* input-referred noise
noise v(outp, outn) vid lin 1 10e6 10e6
setplot noise1
let en_nv = 1e9 * inoise_spectrum
echo "en_nv = $&en_nv"
.endc
.end
