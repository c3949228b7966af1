Baures centre frequency under mismatch
* ------------------------------------------------------------------------------
* f0_spread.sp   centre frequency at code 16, one mismatch sample
* ------------------------------------------------------------------------------

.param mc_mm_switch=1
.param code=16
.param band=0
.param input_ac=1
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp
.include lib/boost_replica.sp

xdut      vdd 0 inp inn sump sumn outp outn outp outn cmg cmg
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

.save v(outp) v(outn) v(rboost)

.control
set num_threads=1

tran 0.2n 600n
meas tran vboost_v min v(rboost) from=450n to=600n
alter vbst dc = $&vboost_v

* centre as the geometric mean of the half-power points
ac lin 601 5e6 20e6
let response = mag(v(outp) - v(outn))
let edge = vecmax(response) / sqrt(2)
meas ac f_low when response = edge rise=1
meas ac f_high when response = edge fall=1
let f0_mhz = sqrt(f_low * f_high) / 1e6
let q = sqrt(f_low * f_high) / (f_high - f_low)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc
.end
