bias start-up block bench
* ------------------------------------------------------------------------------
* bias_start.sp      bias settling after a supply ramp and an enable
* ------------------------------------------------------------------------------

* supply ramp with PD high, PD released at 2 us, enable cycled at 3 us
Vdd   vdd   0  pwl(0 0 1u {vdd})
Vpd   pd_s  0  pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
Ven   en_s  0  pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd})
Rpd   pd_s  pd 1k
Ren   en_s  en 1k

Xbias vdd 0 pd en nbias vcm baures_bias

* tail load: one real unit at 0.3 V of drain, the rest of the 5 pF as a lump
Vtail dtail 0 0.3
XMT   dtail nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018
Cgate nbias 0 4.9p

* replica of the diode, drain held at NBIAS, to read the reference current
Ediode ddiode 0 nbias 0 1
Vdiode ddiode drep 0
XMR    drep nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018

.save v(nbias) v(vcm) v(vdd) v(xbias.su) i(Vdd) i(Vtail) i(Vdiode)

.control
set num_threads=1
tran 0.2n 4u

* settled values
meas tran nbias_a  find v(nbias)    at=2.95u
meas tran nbias_b  find v(nbias)    at=3.95u
meas tran vcm_v    find v(vcm)      at=2.95u
meas tran vdd_v    find v(vdd)      at=2.95u
meas tran su_v     find v(xbias.su) at=2.95u
meas tran itail    find i(Vtail)    at=2.95u
meas tran iref     find i(Vdiode)   at=2.95u
meas tran idd      avg  i(Vdd)      from=2.8u to=2.95u
meas tran nbias_pd max  v(nbias)    from=0    to=2u

* last exit from a 1% band around each settled tail current
* The band is taken on the current because NBIAS enters its own 1% band
* while the tail current is still about 10% away.
meas tran itail_b  find i(Vtail)    at=3.95u
let erra = abs(i(Vtail)/itail - 1)
let errb = abs(i(Vtail)/itail_b - 1)
meas tran ta when erra=0.01 cross=last from=2u   to=2.99u
meas tran tb when errb=0.01 cross=last from=3.5u to=4u

let settle_ramp_ns = (ta - 2.001u)*1e9
let settle_en_ns   = (tb - 3.501u)*1e9
let settle_ns      = max(settle_ramp_ns, settle_en_ns)
let iref_ua        = iref*1e6
let itail_ua       = -itail*1e6
let idd_ma         = -idd*1e3
let vcm_ratio      = vcm_v/vdd_v
let startup_mv     = su_v*1e3
let nbias_ramp_mv  = nbias_pd*1e3
echo "nbias_v = $&nbias_a"
echo "iref_ua = $&iref_ua"
echo "itail_ua = $&itail_ua"
echo "idd_ma = $&idd_ma"
echo "vcm_ratio = $&vcm_ratio"
echo "startup_mv = $&startup_mv"
echo "nbias_ramp_mv = $&nbias_ramp_mv"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_en_ns = $&settle_en_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
