boost rise block bench
* ------------------------------------------------------------------------------
* boost_rise.sp      pump rise, settled level and stopped-clock current
* ------------------------------------------------------------------------------

.param tstart = 200n
.param tstop  = 1400n

Vddp vddp 0 {vdd}
Vdds vdds 0 {vdd}
Vcm  vcm  0 {0.6*vdd}

* clock through 1 k with 1 ns edges, running from tstart to tstop
Vclk clk_s 0 pulse(0 {vdd} {tstart} 1n 1n 11.5n 25n {(tstop-tstart)/25n})
Rclk clk_s clkg 1k

Xpump vddp 0 clkg vboost baures_boost

* code 31 with bit 4 cycled at 900 ns, release at 800 ns, all through 1 k
Vcode code_s 0 {vdd}
Rcode code_s code 1k
Vrel  rel_s 0 pwl(0 0 800n 0 801n {vdd})
Rrel  rel_s rel 1k
Vb4   b4_s 0 pwl(0 {vdd} 900n {vdd} 901n 0 1000n 0 1001n {vdd})
Rb4   b4_s b4 1k

* seven shifters, each code bit and BAND into four banks
Xs0 vdds 0 vboost code s0 k0 baures_shift
Xs1 vdds 0 vboost code s1 k1 baures_shift
Xs2 vdds 0 vboost code s2 k2 baures_shift
Xs3 vdds 0 vboost code s3 k3 baures_shift
Xs4 vdds 0 vboost b4   s4 k4 baures_shift
Xsb vdds 0 vboost code sb kb baures_shift
Xsr vdds 0 vboost rel  relh relb baures_shift

Xk1 vcm vcm vcm 0 s0 s1 s2 s3 s4 k0 k1 k2 k3 k4 sb kb baures_bank
Xk2 vcm vcm vcm 0 s0 s1 s2 s3 s4 k0 k1 k2 k3 k4 sb kb baures_bank
Xk3 vcm vcm vcm 0 s0 s1 s2 s3 s4 k0 k1 k2 k3 k4 sb kb baures_bank
Xk4 vcm vcm vcm 0 s0 s1 s2 s3 s4 k0 k1 k2 k3 k4 sb kb baures_bank

* output clamp gate as a 20/0.5 thick device
XMC vcm relb vcm 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145

.save v(vboost) v(s4) i(Vddp) i(Vdds)

.control
set num_threads=1
tran 0.1n 2000n

* settled level: lowest point of the ripple over ten cycles
meas tran vb_init  find v(vboost) at=190n
meas tran vb_min   min  v(vboost) from=1100n to=1350n
meas tran vb_max   max  v(vboost) from=1100n to=1350n
meas tran s4_min   min  v(s4)     from=1100n to=1350n

* rise from the first clock edge to 90% of the settled level
let vb90 = 0.9*vb_min
meas tran t90 when v(vboost)=vb90 rise=1 from=200n

* droop when the MSB switches of four banks turn on at 1001 ns
meas tran vb_bit   min  v(vboost) from=1000n to=1100n

* supply current, clock running and stopped
meas tran ip_run   avg  i(Vddp)   from=1100n to=1350n
meas tran ip_stop  avg  i(Vddp)   from=1700n to=2000n
meas tran is_stop  avg  i(Vdds)   from=1700n to=2000n

* figures
let vboost_v    = vb_min
let rise_ns     = (t90 - 200n)*1e9
let ripple_mv   = (vb_max - vb_min)*1e3
let droop_mv    = (vb_min - vb_bit)*1e3
let s4_drop_mv  = (vb_max - s4_min)*1e3
let irun_ua     = -ip_run*1e6
let istop_ua    = -ip_stop*1e6
let ishift_ua   = -is_stop*1e6
echo "vboost_v = $&vboost_v"
echo "vboost_init_v = $&vb_init"
echo "ripple_mv = $&ripple_mv"
echo "rise_ns = $&rise_ns"
echo "droop_mv = $&droop_mv"
echo "s4_drop_mv = $&s4_drop_mv"
echo "irun_ua = $&irun_ua"
echo "istop_ua = $&istop_ua"
echo "ishift_ua = $&ishift_ua"
.endc
.end
