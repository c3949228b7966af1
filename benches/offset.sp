Baures amplifier input offset
* ------------------------------------------------------------------------------
* offset.sp   output offset of the resonator, one mismatch sample
* ------------------------------------------------------------------------------

* At DC node B sees only R2 from the output, so the amplifier runs as a
* follower and the output offset is its input offset. The boost source stays
* at 2 VDD here: the switches' on-resistance plays no part at DC.
.param mc_mm_switch=1
.param code=16
.param band=0
.param input_ac=1
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp

xdut      vdd 0 inp inn sump sumn outp outn outp outn cmg cmg
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

.save v(outp) v(outn)

.control
set num_threads=1
tran 1n 300n
let difference = v(outp) - v(outn)
meas tran offset_v avg difference from=200n to=300n
let vos_mv = offset_v * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
