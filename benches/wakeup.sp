Baures wake-up and whole-circuit function
* ------------------------------------------------------------------------------
* wakeup.sp       wake-up and whole-circuit function, BAND low, code 16
* ------------------------------------------------------------------------------

.param code=16
.param band=0
.param clock_start=0
.param signal=0
.include ../spice/baures.spice
.include lib/macro_bench.sp
.include lib/wakeup_body.sp
.end
