Baures full-scale swing
* ------------------------------------------------------------------------------
* swing.sp   loaded resonator at full scale, both capacitance ends
* ------------------------------------------------------------------------------

.include lib/full_scale.sp
.param swing_pk=full_scale
.csparam swing_pk={swing_pk}
.param code=0
.param band=0
.param input_ac=1
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp
.include lib/boost_replica.sp

xdut      vdd 0 inp inn sump sumn outp outn outp outn cmg cmg
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

.save v(outp) v(outn) v(rboost)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.2n 600n
meas tran vboost_v min v(rboost) from=450n to=600n
set boost = $&vboost_v

* (BAND low, code 0) and (BAND high, code 31), the capacitance ends
set hd3_worst = -1000
set change_worst = 0
foreach code 0 31
  set band = 0
  set table = fourier11
  if $code = 31
    set band = 1
    set table = fourier21
  end
  alterparam code = $code
  alterparam band = $band
  reset
  alter vbst dc = $boost

  * small-signal gain at 10 MHz, which sets the input for the swing
  ac lin 1 10e6 10e6
  let h_ss = mag(v(outp) - v(outn))
  let vin_half = swing_pk / h_ss / 2
  let vin_neg = -vin_half
  alter @vsp[sin] = [ 0 $&vin_half 10e6 ]
  alter @vsn[sin] = [ 0 $&vin_neg 10e6 ]

  * The slowest setting still beats with its own resonance by 0.3% of the
  * tone at 2 us, so the harmonics are taken over the last eight cycles.
  tran 0.1n 3.6u
  let vd = v(outp) - v(outn)
  set fourgridsize = 8192
  set nfreqs = 25
  fourier 1.25e6 vd
  let h1 = {$table}[1][8]
  let h3 = {$table}[1][24]
  let hd3 = db(h3 / h1)
  let change = abs(db(h1 / swing_pk))
  echo "hd3_b{$band}c{$code}_dbc = $&hd3"
  echo "compression_b{$band}c{$code}_db = $&change"
  echo "swing_b{$band}c{$code}_v = $&h1"
  if hd3 > $hd3_worst
    set hd3_worst = $&hd3
  end
  if change > $change_worst
    set change_worst = $&change
  end
  wrdata swing_b{$band}c{$code}.dat vd
end

* worst of the two ends
echo "hd3_dbc = $hd3_worst"
echo "compression_db = $change_worst"
.endc
.end
