bank capacitance block bench
* ------------------------------------------------------------------------------
* bank_cap.sp      bank capacitance by code and switch Ron C
* ------------------------------------------------------------------------------

* Switch gates sit at 1.9 VDD, a little under the lowest settled level of
* the pump at every corner, so Ron is not read optimistic. Keeper gates sit
* at VDD, as the macro drives them.
.param vcm    = {0.6*vdd}
.param vboost = {1.9*vdd}

Vcm vcm 0 {vcm}
Vhi hi  0 {vboost}
Vkg kg  0 {vdd}

* one bank a code, COMMON driven, NODE at VCM through a sense source
Va0  a0  vcm dc 0 ac 1
Vb0  b0  vcm 0
X0   a0  b0  vcm 0 0  0  0  0  0  kg kg kg kg kg 0  kg baures_bank
Va1  a1  vcm dc 0 ac 1
Vb1  b1  vcm 0
X1   a1  b1  vcm 0 hi 0  0  0  0  0  kg kg kg kg 0  kg baures_bank
Va15 a15 vcm dc 0 ac 1
Vb15 b15 vcm 0
X15  a15 b15 vcm 0 hi hi hi hi 0  0  0  0  0  kg 0  kg baures_bank
Va16 a16 vcm dc 0 ac 1
Vb16 b16 vcm 0
X16  a16 b16 vcm 0 0  0  0  0  hi kg kg kg kg 0  0  kg baures_bank
Va31 a31 vcm dc 0 ac 1
Vb31 b31 vcm 0
X31  a31 b31 vcm 0 hi hi hi hi hi 0  0  0  0  0  0  kg baures_bank

* band capacitor alone: code 0, BAND high
Vab  ab  vcm dc 0 ac 1
Vbb  bb  vcm 0
Xb   ab  bb  vcm 0 0  0  0  0  0  kg kg kg kg kg hi 0  baures_bank

* NODE side driven, COMMON at VCM, for the capacitance NODE adds to ground
Vn0  n0  vcm dc 0 ac 1
Xn0  vcm n0  vcm 0 0  0  0  0  0  kg kg kg kg kg 0  kg baures_bank
Vn31 n31 vcm dc 0 ac 1
Xn31 vcm n31 vcm 0 hi hi hi hi hi 0  0  0  0  0  0  kg baures_bank

* switch resistance: 10 uA into the plates of code 31, both ends at VCM
Xr   vcm vcm vcm 0 hi hi hi hi hi 0  0  0  0  0  0  kg baures_bank
Ir4  0 xr.p4 10u
Ir0  0 xr.p0 10u

* keeper loss at 10 MHz: bit 4 off, the keeper pin driven
Vka  ka  vcm dc 0 ac 1
Xk   vcm vcm ka  0 hi hi hi hi 0  0  0  0  0  kg 0  kg baures_bank

.save i(Vn0) i(Vn31) i(Vb0) i(Vb1) i(Vb15) i(Vb16) i(Vb31) i(Vbb) i(Vka) v(xr.p4) v(xr.p0) v(xk.p4) v(vcm)

.control
set num_threads=1

* switch resistance and the off plate at DC
op
let r4 = (v(xr.p4) - v(vcm))/10u
let r0 = (v(xr.p0) - v(vcm))/10u
let plate_uv = (v(xk.p4) - v(vcm))*1e6
let keep_vgs = @m.xk.xmk4.msky130_fd_pr__nfet_01v8[vgs]
let keep_vth = @m.xk.xmk4.msky130_fd_pr__nfet_01v8[vth]
let keep_id  = @m.xk.xmk4.msky130_fd_pr__nfet_01v8[id]
let keep_rds = 1/@m.xk.xmk4.msky130_fd_pr__nfet_01v8[gds]

* capacitance at 10 MHz
ac lin 1 10meg 10meg
let w = 2*pi*real(frequency)
let c0  = imag(i(Vb0))/w
let c1  = imag(i(Vb1))/w
let c15 = imag(i(Vb15))/w
let c16 = imag(i(Vb16))/w
let c31 = imag(i(Vb31))/w
let cb  = imag(i(Vbb))/w
let rk  = 1/abs(real(i(Vka)))

* figures
let c0_pf        = real(c0)*1e12
let c16_pf       = real(c16)*1e12
let c31_pf       = real(c31)*1e12
let lsb_ff       = real(c1 - c0)*1e15
let msb_step_ff  = real(c16 - c15)*1e15
let mean_step_ff = real(c31 - c0)/31*1e15
let span         = real(c31/c0)
let band_ff      = real(cb - c0)*1e15
let ron4         = op1.r4
let ron0         = op1.r0
let keeper_kohm  = real(rk)/1e3
let plate_uv     = op1.plate_uv
let keep_vgs     = op1.keep_vgs
let keep_vth     = op1.keep_vth
let keep_id_pa   = abs(op1.keep_id)*1e12
let keep_rds_mohm = op1.keep_rds/1e6
let rc4_ps       = op1.r4*real(c16 - c0)*1e12
let rc0_ps       = op1.r0*real(c1 - c0)*1e12
let rc_ps        = max(rc4_ps, rc0_ps)
let cpar0_ff     = (-imag(i(Vn0))/w - real(c0))*1e15
let cpar31_ff    = (-imag(i(Vn31))/w - real(c31))*1e15
let rc_limit_ps  = 1/(2*pi*10e6)/100*1e12
echo "c0_pf = $&c0_pf"
echo "c16_pf = $&c16_pf"
echo "c31_pf = $&c31_pf"
echo "span = $&span"
echo "band_ff = $&band_ff"
echo "lsb_ff = $&lsb_ff"
echo "msb_step_ff = $&msb_step_ff"
echo "mean_step_ff = $&mean_step_ff"
echo "ron4_ohm = $&ron4"
echo "ron0_ohm = $&ron0"
echo "keeper_kohm = $&keeper_kohm"
echo "plate_uv = $&plate_uv"
echo "keep_vgs = $&keep_vgs"
echo "keep_vth = $&keep_vth"
echo "keep_id_pa = $&keep_id_pa"
echo "keep_rds_mohm = $&keep_rds_mohm"
echo "rc4_ps = $&rc4_ps"
echo "rc0_ps = $&rc0_ps"
echo "rc_ps = $&rc_ps"
echo "node_par0_ff = $&cpar0_ff"
echo "node_par31_ff = $&cpar31_ff"
echo "rc_limit_ps = $&rc_limit_ps"
.endc
.end
