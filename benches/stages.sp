Baures amplifier stage poles and feed-forward zeros in place
* ------------------------------------------------------------------------------
* stages.sp   stage fit of the amplifier on its resonator load
* ------------------------------------------------------------------------------

* The amplifier runs open loop from a source at 0.6 VDD. Its outputs carry the
* resonator at the code, with node B held at the reference as the loop holds
* it, so the output sees the network's own admittance. One AC run drives the
* input, then one run drives a differential current into each stage node in
* turn, with the next node's response recorded too. The run repeats at (BAND
* low, code 0), (BAND low, code 16) and (BAND high, code 31).
.param code=16
.param band=0
.param input_ac=0
.include ../spice/baures_analog.spice
.include lib/resonator_bench.sp
.include lib/boost_replica.sp

* differential amplifier input, AINN held at the reference
vin       ainn   vref   dc 0
vid       ainp   ainn   dc 0 ac 1

* amplifier, open loop
xbias     vdd 0 pd ben nbias vcm                   baures_bias
xcore     vdd 0 ainp ainn outp outn nbias nbiaso cmg vcm  baures_core
xcmfb     vdd 0 outp outn vcm nbias cen rel cmg nbiaso  baures_cmfb
xclamp    outp outn clamp 0                        baures_clamp
vclamp    clamp  0      0

* resonator with node B at the reference and its input quiet
xkeep     vdd 0 pd kvcm                            baures_keep
xres      vdd 0 inp inn sump sumn vref vref outp outn kvcm
+         code0 code1 code2 code3 code4 band vboost     baures_resonator

* estimated wire loads of the bias lines
cwnb      nbias  0      150f
cwvc      vcm    0      50f

* current drives into the stage nodes, off unless a run sets them
i1p       0      xcore.n1p  dc 0 ac 0
i1n       0      xcore.n1n  dc 0 ac 0
i2p       0      xcore.n2p  dc 0 ac 0
i2n       0      xcore.n2n  dc 0 ac 0
i3p       0      xcore.n3p  dc 0 ac 0
i3n       0      xcore.n3n  dc 0 ac 0
i4p       0      outp       dc 0 ac 0
i4n       0      outn       dc 0 ac 0

.save v(ainp) v(ainn) v(outp) v(outn) v(rboost)
.save v(xcore.n1p) v(xcore.n1n) v(xcore.n2p) v(xcore.n2n) v(xcore.n3p) v(xcore.n3n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* boost rail from the replica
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

  * input driven
  alter vid ac = 1
  ac dec 20 1e6 3e9
  let vin = v(ainp) - v(ainn)
  let v1 = v(xcore.n1p) - v(xcore.n1n)
  let v2 = v(xcore.n2p) - v(xcore.n2n)
  let v3 = v(xcore.n3p) - v(xcore.n3n)
  let vout = v(outp) - v(outn)
  set driven = $curplot
  alter vid ac = 0

  * node impedances, half circuit
  alter i1p ac = 1
  alter i1n ac = -1
  ac dec 20 1e6 3e9
  let z = (v(xcore.n1p) - v(xcore.n1n)) / 2
  let t = (v(xcore.n2p) - v(xcore.n2n)) / 2
  set run1 = $curplot
  alter i1p ac = 0
  alter i1n ac = 0

  alter i2p ac = 1
  alter i2n ac = -1
  ac dec 20 1e6 3e9
  let z = (v(xcore.n2p) - v(xcore.n2n)) / 2
  let t = (v(xcore.n3p) - v(xcore.n3n)) / 2
  set run2 = $curplot
  alter i2p ac = 0
  alter i2n ac = 0

  alter i3p ac = 1
  alter i3n ac = -1
  ac dec 20 1e6 3e9
  let z = (v(xcore.n3p) - v(xcore.n3n)) / 2
  let t = (v(outp) - v(outn)) / 2
  set run3 = $curplot
  alter i3p ac = 0
  alter i3n ac = 0

  alter i4p ac = 1
  alter i4n ac = -1
  ac dec 20 1e6 3e9
  let z = (v(outp) - v(outn)) / 2
  set run4 = $curplot
  alter i4p ac = 0
  alter i4n ac = 0

  setplot $driven
  let z1 = {$run1}.z
  let z2 = {$run2}.z
  let z3 = {$run3}.z
  let z4 = {$run4}.z
  let t1 = {$run1}.t
  let t2 = {$run2}.t
  let t3 = {$run3}.t
  wrdata stages_b{$band}c{$code}.dat vin v1 v2 v3 vout z1 z2 z3 z4 t1 t2 t3
end
.endc
.end
