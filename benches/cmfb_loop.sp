Baures output common-mode loop gain
* ------------------------------------------------------------------------------
* cmfb_loop.sp   common-mode loop gain at code 16
* ------------------------------------------------------------------------------

* A Tian probe breaks the loop between the CMFB output and the gates of the
* output-stage loads.
.param code=16
.param band=0
.param input_ac=0
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp
.include lib/boost_replica.sp

xdut      vdd 0 inp inn sump sumn outp outn outp outn cmgo cmgi
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

* probe, CMFB side a, load side l
vpr       cmgi   cmgo   dc 0 ac 1
ipr       0      cmgi   dc 0 ac 0

.save v(cmgi) i(vpr) v(rboost)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.2n 600n
meas tran vboost_v min v(rboost) from=450n to=600n
alter vbst dc = $&vboost_v

* voltage injection
ac dec 40 1e3 20e9
let vx1 = v(cmgi)
let ix1 = i(vpr)
set voltage_run = $curplot

* current injection
alter vpr ac = 0
alter ipr ac = 1
ac dec 40 1e3 20e9
let vx2 = v(cmgi)
let ix2 = i(vpr)
let vx1 = {$voltage_run}.vx1
let ix1 = {$voltage_run}.ix1
let t = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

* DC loop gain at the foot of the sweep
let t_db = db(t)
meas ac dc_db find t_db at=1e3
wrdata cmfb_c16.dat t
.endc
.end
