Baures wake-up and whole-circuit function at BAND low, code 0
* ------------------------------------------------------------------------------
* wakeup_low.sp   wake-up and whole-circuit function, BAND low, code 0
* ------------------------------------------------------------------------------

.param code=0
.param band=0
.param clock_start=0
.param signal=1
.include ../spice/baures.spice
.include lib/macro_bench.sp
.include lib/wakeup_body.sp
.end
