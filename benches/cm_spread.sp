Baures output common mode under mismatch
* ------------------------------------------------------------------------------
* cm_spread.sp   settled output common mode, one mismatch sample
* ------------------------------------------------------------------------------

* The amplifier, bias and CMFB run in the loaded resonator at code 16 with
* every enable high. The run is a transient to a settled state, because a
* failed operating point would pass silently into one. The boost source stays
* at 2 VDD, since the switches' on-resistance plays no part at DC.
.param mc_mm_switch=1
.param code=16
.param band=0
.param input_ac=0
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp

xdut      vdd 0 inp inn sump sumn outp outn outp outn cmg cmg
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

.save v(outp) v(outn) v(vref)

.control
set num_threads=1
tran 1n 400n

* common mode against 0.6 VDD, averaged once settled
let common = (v(outp) + v(outn)) / 2 - v(vref)
meas tran cm_v avg common from=300n to=400n
meas tran cm_drift_v pp common from=300n to=400n
let cm_error_mv = abs(cm_v) * 1000
let cm_drift_mv = cm_drift_v * 1000
echo "cm_error_mv = $&cm_error_mv"
echo "cm_drift_mv = $&cm_drift_mv"
.endc
.end
