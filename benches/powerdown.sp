Baures power-down current
* ------------------------------------------------------------------------------
* powerdown.sp   supply current with PD high and the clock running
* ------------------------------------------------------------------------------

.param code=16
.param band=0
.param clock_start=0
.include ../spice/baures.spice
.include lib/macro_bench.sp

vdd       vdd    0      {vdd}
vpd       pds    0      {vdd}
vsp       sp     vref   0
vsn       sn     vref   0
vdacp     dacp   vref   0
vdacn     dacn   vref   0

xdut      vdd 0 inp inn sump sumn outp outn code4 code3 code2 code1 code0
+         band pd clk ready baures

.save v(outp) v(outn) v(ready) i(vdd)

.control
set num_threads=1
tran 0.2n 1u
meas tran idd_a avg i(vdd) from=300n to=1u
let idd_ua = -idd_a * 1e6
echo "idd_ua = $&idd_ua"
meas tran outp_v avg v(outp) from=300n to=1u
meas tran ready_v max v(ready) from=300n to=1u
.endc
.end
