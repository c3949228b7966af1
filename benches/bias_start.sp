Baures bias start-up
* ------------------------------------------------------------------------------
* bias_start.sp   bias settling after a supply ramp and after a re-enable
* ------------------------------------------------------------------------------

* VDD ramps in 500 ns with PD high, PD falls at 802 ns, rises again at 1.8 us
* and falls at 2.302 us, each fall 2 ns after a clock edge. Settling is judged
* on the drain current of a tail copy on NBIAS, not on NBIAS itself, because
* the gate voltage reaches its band well before the current does.
.param code=16
.param band=0
.param clock_start=500n
.include ../spice/baures.spice
.include lib/macro_bench.sp

vdd       vdd    0      pwl(0 0 500n {vdd})
vpd       pds    0      pwl(0 0 500n {vdd} 802n {vdd} 803n 0 1800n 0 1801n {vdd} 2302n {vdd} 2303n 0)
vsp       sp     vref   0
vsn       sn     vref   0
vdacp     dacp   vref   0
vdacn     dacn   vref   0

xdut      vdd 0 inp inn sump sumn outp outn code4 code3 code2 code1 code0
+         band pd clk ready baures

* tail copy
vtail     dtail  0      0.3
xtail     dtail  xdut.xana.nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
+         ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018

.save v(xdut.bias_en) v(xdut.xana.nbias) v(half) i(vtail)

.control
set num_threads=1
tran 0.2n 3.3u

let tail = -i(vtail)
meas tran t_first when v(xdut.bias_en) = v(half) rise=1
meas tran t_second when v(xdut.bias_en) = v(half) rise=2
meas tran final_first find tail at=1.75u
meas tran final_second find tail at=3.25u
meas tran nbias_first find v(xdut.xana.nbias) at=1.75u
meas tran nbias_second find v(xdut.xana.nbias) at=3.25u

* last time outside the 1% band, from bias_en to the end of each window
let outside = (abs(tail - final_first) gt 0.01 * final_first) * (time gt t_first) * (time lt 1.75u)
let settle_first = (vecmax(time * outside) - t_first) * 1e9
let outside = (abs(tail - final_second) gt 0.01 * final_second) * (time gt t_second) * (time lt 3.25u)
let settle_second = (vecmax(time * outside) - t_second) * 1e9
let settle_ns = settle_first
if settle_second gt settle_first
  let settle_ns = settle_second
end

* A bias that never comes up has no band to leave, so it is failed here.
if final_first lt 10u or final_second lt 10u
  let settle_ns = 1e4
end
let tail_first_ua = final_first * 1e6
let tail_second_ua = final_second * 1e6
echo "tail_first_ua = $&tail_first_ua"
echo "tail_second_ua = $&tail_second_ua"
echo "nbias_v = $&nbias_first"
echo "settle_first_ns = $&settle_first"
echo "settle_second_ns = $&settle_second"
echo "settle_ns = $&settle_ns"
.endc
.end
