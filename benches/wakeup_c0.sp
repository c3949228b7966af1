Baures wake-up and whole-circuit function at code 0
* ------------------------------------------------------------------------------
* wakeup_c0.sp   wake-up and whole-circuit function, code 0
* ------------------------------------------------------------------------------

.param code=0
.param clock_start=0
.include ../spice/baures.spice
.include lib/macro_bench.sp
.include lib/wakeup_body.sp
.end
