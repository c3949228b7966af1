Baures wake-up and whole-circuit function at code 31
* ------------------------------------------------------------------------------
* wakeup_c31.sp  wake-up and whole-circuit function, code 31
* ------------------------------------------------------------------------------

.param code=31
.param clock_start=0
.include ../spice/baures.spice
.include lib/macro_bench.sp
.include lib/wakeup_body.sp
.end
