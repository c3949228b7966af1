Baures amplifier core gain at 10 MHz into the resonator's load
* ------------------------------------------------------------------------------
* core_gain.sp   core, bias and CMFB alone on an equivalent load
* ------------------------------------------------------------------------------

* The load on each output is the resonator's admittance at 10 MHz and code 16,
* measured at tt on the schematic: 0.497 mS and 4.80 pF, the second resonator's
* input resistors included. Kit devices carry it, so it follows the res and cap
* corners as the network does.
vdd       vdd    0      {vdd}
vpd       pd     0      0
vben      ben    0      {vdd}
vcen      cen    0      {vdd}

xbias     vdd 0 pd ben nbias vcm                                  baures_bias
xcore     vdd 0 inp inn outp outn nbias nbiaso cmg vcm            baures_core
xcmfb     vdd 0 outp outn vcm nbias cen cen cmg nbiaso            baures_cmfb

* input about VCM, 50 Ohm source
vsp       sp     vcm    dc 0 ac 0.5
vsn       sn     vcm    dc 0 ac -0.5
rsp       sp     inp    50
rsn       sn     inn    50

* resonator load
vref      vref   0      {0.6*vdd}
xrlp      outp   vref   0   sky130_fd_pr__res_high_po W=1 L=5.15
xrln      outn   vref   0   sky130_fd_pr__res_high_po W=1 L=5.15
xclp      outp   0      sky130_fd_pr__cap_mim_m3_1 W=48.83 L=48.83 MF=1
xcln      outn   0      sky130_fd_pr__cap_mim_m3_1 W=48.83 L=48.83 MF=1

.save v(outp) v(outn) v(inp) v(inn)

.control
set num_threads=1
ac dec 20 1e6 100e6
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_10m_db find gain_db at=10e6
.endc
.end
