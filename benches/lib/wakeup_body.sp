* ------------------------------------------------------------------------------
* wakeup_body.sp   wake-up from power-down, then a 10 MHz tone
* ------------------------------------------------------------------------------

* The including deck sets the parameters code, band and signal, and includes
* the macro and lib/macro_bench.sp. PD falls 2 ns after a clock edge, so that
* the first edge that the sequencer counts is a whole period later and READY
* comes at its latest. With signal = 1 a full-scale 10 MHz input and the
* modulator's 1-bit DAC pattern start at the fall of PD, because the
* modulator does not wait for READY. With signal = 0 the DAC rests at the
* reference and a tone of 20 mV a side starts at 700 ns, after READY. The
* amplifier gain is taken over ten cycles from 1.2 us.
.include full_scale.sp
.param pd_fall    = 102n
.param dac_ref    = {signal * dac_full}
.param tone       = {signal ? dac_full : 0.02}
.param tone_start = {signal ? pd_fall : 700n}
.csparam signal = {signal}
.csparam full_scale = {full_scale}

vdd       vdd    0      {vdd}
vpd       pds    0      pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
vsp       sp     vref   sin(0 {tone}  10e6 {tone_start})
vsn       sn     vref   sin(0 {-tone} 10e6 {tone_start})
.include dac_pattern.sp

xdut      vdd 0 inp inn sump sumn outp outn code4 code3 code2 code1 code0
+         band pd clk ready baures

.save v(pd) v(ready) v(outp) v(outn) v(xdut.xana.bp) v(xdut.xana.bn)
.save v(xdut.vboost) i(vdd) v(half) v(vref) v(xdut.bias_en)
.save v(xdut.cmfb_en) v(xdut.release)

* The step is held at 0.1 ns for the sequencer's flops: with a 1 ns ceiling
* the gated clock fell in one 0.3 ns step and every flop loaded a 1.
.control
set num_threads=1
tran 0.1n 2.2u
set wake_run = $curplot

* ready time and output common mode at ready
meas tran t_pd when v(pd) = v(half) fall=1
meas tran t_ready when v(ready) = v(half) rise=1
let ready_ns = (t_ready - t_pd) * 1e9
let common = (v(outp) + v(outn)) / 2
meas tran cm_ready find common at=$&t_ready
let cm_error_mv = abs(cm_ready - mean(v(vref))) * 1000
echo "ready_ns = $&ready_ns"
echo "cm_error_mv = $&cm_error_mv"

* largest common-mode excursion from the fall of PD to ready
let excursion = abs(common - v(vref))
meas tran cm_excursion_v max excursion from=$&t_pd to=$&t_ready
let cm_excursion_mv = cm_excursion_v * 1000
echo "cm_excursion_mv = $&cm_excursion_mv"

* supply current and boost rail once running
meas tran idd_a avg i(vdd) from=1.2u to=2.2u
let idd_ma = -idd_a * 1000
echo "idd_ma = $&idd_ma"
meas tran vboost_min_v min v(xdut.vboost) from=$&t_ready to=2.2u

* gain at 10 MHz, output over node B, by single-bin DFT
let out = v(outp) - v(outn)
let node_b = v(xdut.xana.bp) - v(xdut.xana.bn)
linearize out node_b
let window = (time ge 1.2u) * (time lt 2.2u)
let phase = 2 * pi * 10e6 * time
let out_sin = mean(out * sin(phase) * window)
let out_cos = mean(out * cos(phase) * window)
let b_sin = mean(node_b * sin(phase) * window)
let b_cos = mean(node_b * cos(phase) * window)
let gain_10m_db = 10 * log10((out_sin^2 + out_cos^2) / (b_sin^2 + b_cos^2))
let out_mv = 2000 * sqrt(out_sin^2 + out_cos^2) / mean(window)
echo "gain_10m_db = $&gain_10m_db"
echo "out_amplitude_mv = $&out_mv"
let b_uv = 2e6 * sqrt(b_sin^2 + b_cos^2) / mean(window)
echo "b_amplitude_uv = $&b_uv"

* Pump and clock spurs, from the quiet run alone, where nothing else lies at
* their frequencies. The tone still grows over the window, so each line is
* taken through a Hann window, whose leakage from the tone falls fast enough
* to leave 20 bins clear. The lines at the clock and its second harmonic add
* to the output whatever the tone, so they are given against the full-scale
* swing. The tone's products with them grow with the tone, so they are given
* against the tone, which is the same ratio at full scale.
if signal = 0
  let hann = window * (1 - cos(2 * pi * (time - 1.2u) / 1u)) / 2
  let phase = 2 * pi * 10e6 * time
  let tone_sin = mean(out * sin(phase) * hann)
  let tone_cos = mean(out * cos(phase) * hann)
  let tone_pk = 2 * sqrt(tone_sin^2 + tone_cos^2) / mean(hann)
  foreach line 40 80 30 50 70 90
    let phase = 2 * pi * {$line}e6 * time
    let line_sin = mean(out * sin(phase) * hann)
    let line_cos = mean(out * cos(phase) * hann)
    let line_pk = 2 * sqrt(line_sin^2 + line_cos^2) / mean(hann)
    set reference = tone_pk
    if $line = 40 or $line = 80
      set reference = full_scale
    end
    let spur = db(line_pk / $reference)
    echo "spur_{$line}m_dbc = $&spur"
  end
end

* curves for the datasheet, on a 2 ns grid
setplot new
compose time start=0 stop=2.2u step=2n
setscale time
let pd = interpolate({$wake_run}.v(pd))
let bias_en = interpolate({$wake_run}.v(xdut.bias_en))
let cmfb_en = interpolate({$wake_run}.v(xdut.cmfb_en))
let release = interpolate({$wake_run}.v(xdut.release))
let ready = interpolate({$wake_run}.v(ready))
let common = interpolate({$wake_run}.common)
let reference = interpolate({$wake_run}.v(vref))
let out = interpolate({$wake_run}.out)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat pd bias_en cmfb_en release ready common reference out
.endc
