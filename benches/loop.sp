Baures loaded resonator loop gain
* ------------------------------------------------------------------------------
* loop.sp   differential loop gain at the three settings of band and code
* ------------------------------------------------------------------------------

* A Tian probe on each output breaks the loop between the amplifier and
* everything it drives. The two sides are driven in antiphase, so the
* half-differences give the differential-mode loop gain.
.param code=16
.param band=0
.param input_ac=0
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp
.include lib/boost_replica.sp

xdut      vdd 0 inp inn sump sumn outp outn aoutp aoutn cmg cmg
+         code0 code1 code2 code3 code4 band vboost pd ben cen rel
+         baures_analog

* probes, amplifier side a, load side l
vprp      outp   aoutp  dc 0 ac 1
vprn      outn   aoutn  dc 0 ac -1
iprp      0      outp   dc 0 ac 0
iprn      0      outn   dc 0 ac 0

.save v(outp) v(outn) i(vprp) i(vprn) v(rboost)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.2n 600n
meas tran vboost_v min v(rboost) from=450n to=600n
set boost = $&vboost_v

* settings (BAND low, code 0), (BAND low, code 16) and (BAND high, code 31)
foreach code 0 16 31
  set band = 0
  if $code = 31
    set band = 1
  end
  alterparam code = $code
  alterparam band = $band
  reset
  alter vbst dc = $boost

  * The loop gain dips below unity at the centre frequency, and its phase
  * bends sharply at the two crossings there, so 4 to 25 MHz is swept in
  * 10 kHz steps between two logarithmic runs. The three parts are appended
  * to one file in rising frequency.
  foreach part 1 2 3
    if $part = 1
      set range = ( dec 40 1e4 3.99e6 )
    end
    if $part = 2
      set range = ( lin 2101 4e6 25e6 )
    end
    if $part = 3
      set range = ( dec 40 25.01e6 20e9 )
    end

    * voltage injection
    alter vprp ac = 1
    alter vprn ac = -1
    alter iprp ac = 0
    alter iprn ac = 0
    ac $range
    let vx1 = (v(outp) - v(outn)) / 2
    let ix1 = (i(vprp) - i(vprn)) / 2
    set voltage_run = $curplot

    * current injection
    alter vprp ac = 0
    alter vprn ac = 0
    alter iprp ac = 1
    alter iprn ac = -1
    ac $range
    let vx2 = (v(outp) - v(outn)) / 2
    let ix2 = (i(vprp) - i(vprn)) / 2
    let vx1 = {$voltage_run}.vx1
    let ix1 = {$voltage_run}.ix1
    let t = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

    if $part = 1
      unset appendwrite
      set wr_vecnames
    else
      set appendwrite
      unset wr_vecnames
    end
    wrdata loop_b{$band}c{$code}.dat t
  end
end
.endc
.end
