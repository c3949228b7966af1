Baures wake-up and whole-circuit function at BAND high, code 31
* ------------------------------------------------------------------------------
* wakeup_high.sp  wake-up and whole-circuit function, BAND high, code 31
* ------------------------------------------------------------------------------

.param code=31
.param band=1
.param clock_start=0
.param signal=1
.include ../spice/baures.spice
.include lib/macro_bench.sp
.include lib/wakeup_body.sp
.end
