Baures loaded amplifier gain at 10 MHz
* ------------------------------------------------------------------------------
* loaded_ac.sp   amplifier gain in the loaded resonator, code 16
* ------------------------------------------------------------------------------

.param code=16
.param band=0
.param input_ac=1
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp
.include lib/boost_replica.sp

xdut      vdd 0 inp inn sump sumn outp outn outp outn cmg cmg
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

.save v(outp) v(outn) v(xdut.bp) v(xdut.bn) v(inp) v(inn) v(rboost)

.control
set num_threads=1

* boost rail from the replica
tran 0.2n 600n
meas tran vboost_v min v(rboost) from=450n to=600n
alter vbst dc = $&vboost_v

* amplifier gain in place, output over node B
ac dec 50 1e6 100e6
let gain = (v(outp) - v(outn)) / (v(xdut.bp) - v(xdut.bn))
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac gain_10m_db find gain_db at=10e6
meas ac phase_10m_deg find gain_deg at=10e6

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loaded_ac.dat gain_db gain_deg
.endc
.end
