.. ------------------------------------------------------------------------------
.. design_review.rst   review findings of the Baures plan
.. ------------------------------------------------------------------------------

=====================
Baures design review
=====================

1. Findings
===========

The plan was reviewed by reading and hand calculation before design work, against
the specification and its locked rows. The table below lists each failing case, its
severity, the fix taken into the design (or the reason for none) and the bench or run
that covers it. A run marked "later" is named here and made once the part it needs
exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 1
     - The network's own load phase (about -31 degrees at 10 MHz) leaves 32 degrees of
       margin at the unity crossings near f0 with stage poles at 60 MHz.
     - high
     - Rq is set a few percent above the lossless value (0.52 R2), so the loop stays
       above unity through the resonance. Stage poles p1 to p3 sit at 200 MHz or more.
     - ``loop`` at codes 0, 16 and 31, every corner.
   * - 2
     - With a lossless network the upper resonance crossing has +59 degrees, which a
       plain 180 + angle reports as a -121 degree margin.
     - high
     - The margin is 180 - abs(angle T), with the angle wrapped to +-180 degrees, at
       every unity crossing.
     - ``loop``, and the known answers of ``tests/test_loop_margins.tcl``.
   * - 3
     - The high-frequency feedback factor is about 0.9, not 0.45, so the output path
       crosses near 2 GHz.
     - high
     - Targets restated for a feedback factor of 0.85 to 0.9 at every code, output path
       sized against the real network.
     - ``loop`` at code 31, which prints the crossover of each code.
   * - 4
     - A low-impedance keeper hangs 1.5 pF of off bits from node B and the output at
       code 0, so the feedback factor moves from 0.43 to 0.91 across codes.
     - high
     - Keepers of at least 50 kOhm, so off bits float at 10 MHz and above.
     - ``loop`` at code 0 with the bank in the schematic.
   * - 5
     - At VCM no thin-oxide switch turns on, so the bank does not tune and the clamp does
       not clamp.
     - high
     - Bank switches, keepers and clamp are nfet_g5v0d10v5 devices driven from the boost
       rail through thick-oxide level shifters.
     - Bank block bench (switch operating point at VCM, on-resistance times bit
       capacitance) at tt and ss_cold.
   * - 6
     - The first bank span could not reach 10 MHz at ff_hot (code 31 at 10.2 MHz).
     - high
     - The bank spans 0.79 to 1.28 of the nominal capacitance.
     - ``tune`` at ff_hot, which prints the best code and its neighbours.
   * - 7
     - The step at code 0 is 1.98% of C at ss_cold, so the best-code error can reach
       1.0%, and off bits and a low gain pull f0 further down.
     - medium
     - Loaded gain target raised to 40 dB. Placing the corners near code centres was
       not adopted, because that would tune the bank to the three corners.
     - Later: ``tune`` on the extracted core at every corner, and once outside CI with
       50 fF added on nodes A and B.
   * - 8
     - No feed-forward zero can land on the first pole.
     - medium
     - Zeros were placed on p2 to p4 with p1 above 200 MHz. That fix was wrong, and
       finding 17 replaces it.
     - ``stages``, which fits each stage's gain and pole and the zeros of the
       multipath transfer function (``scripts/stage_fit.tcl``).
   * - 9
     - With the output-load gates at their nominal level in power-down, each output
       pulls about 170 uA into the network.
     - high
     - The gates are pulled to VDD in power-down and follow a replica bias between
       bias_en and cmfb_en.
     - ``powerdown`` at ff_hot (current and output level), ``wakeup``.
   * - 10
     - A free-running clock costs 7 to 11 uA in the flops in power-down.
     - high
     - CLK passes a kit clock gate closed by PD, ahead of the synchroniser and the boost.
     - ``powerdown`` with CLK running.
   * - 11
     - A supply ramp with PD low can leave the counter at or above 18, raising READY
       before the bias exists.
     - medium
     - PD must be high while VDD ramps (a datasheet condition), and PD returns the
       sequencer to idle from any state.
     - Sequencer Icarus test from every counter state; ``bias_start`` supply ramp.
   * - 12
     - Eight stage-1 units per side give about 3.6 mV of offset sigma.
     - low
     - Sixteen units in stage 1 and wider loads.
     - ``offset``, 30 samples at tt.
   * - 13
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so a noise
       estimate with the bank switches on reads low.
     - medium
     - The noise bench holds no bank switch or clamp.
     - ``noise``.

2. Second review
================

A second reading of the plan raised three more cases. Each was run on the
schematic at tt before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 14
     - With p1 to p3 above 200 MHz every term of the multipath numerator is positive
       for real s between 0 and -200 MHz, so feed-forward path 3 cannot cancel an
       output pole near 17 MHz.
     - medium
     - The first core had p1 = 4.0 GHz, p2 = 24 MHz, p3 = 1.9 GHz and p4 = 24 MHz,
       with zeros at 0.68, 1.57 and 4.57 GHz, so no zero cancelled its pole. Finding
       17 replaces this case with its fix.
     - ``stages`` stage fit at every corner.
   * - 15
     - A resonator whose Rq is 4.8 kOhm instead of 5.2 kOhm oscillates, growing with
       a time constant of about 2 us, but the loop gain never crosses unity near
       10 MHz, so phase margins at the crossings look healthy.
     - high
     - The loop measurement counts the encirclements of -1 by the loop gain over the
       whole sweep at every code and fails both margins unless the count is zero.
       A planted fault draws Rq at 4.8 kOhm; ``loop`` then reports two
       encirclements at codes 16 and 31, which a transient kick confirms as growth.
     - ``loop``, the fault ``network_rq_short``, and the unstable cases of
       ``tests/test_loop_margins.tcl``.
   * - 16
     - AC benches must assume a boost voltage, so a charge pump that falls short
       leaves the bank switches off while every row still passes.
     - high
     - Every small-signal bench first runs the real charge pump and level shifters
       on the bench clock for 600 ns and sets its boost source to the lowest
       settled level. ``wakeup`` records the lowest boost voltage of the whole
       circuit after READY.
     - ``loaded_ac``, ``loop``, ``cmfb_loop``, ``tune``, ``f0_spread`` (figure
       ``vboost_v``) and ``wakeup`` (figure ``vboost_min_v``).

3. Third review: the first circuit and the amplifier revision
=============================================================

The first circuit was read again as a design review, netlists and waveforms, with
short runs of single benches, and the revision of the amplifier was reviewed by a
reader who had only the specification and the plan. Findings 17 to 26 below are that
review's, with the fix taken into the second circuit and the run that covers each.
Findings 8 and 14 above are replaced by finding 17.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 17
     - With p1 to p3 at 200 MHz or more no zero lies near the output pole. The first
       circuit has zeros at 0.68, 1.57 and 4.57 GHz against poles of 24 MHz.
     - high
     - Node 1 is the slow node (3.6 MHz at tt) and every inner node is a res_high_po
       load and a MIM capacitor, with every gain a unit gm tied to 1/R by the
       constant-gm bias. Each zero is solved onto the pole of the node that its path
       drives.
     - ``stages`` (row ``zero_error``) at codes 0, 16 and 31, every corner.
   * - 18
     - At each corner's best code the bank holds R C1, so the output pole stops
       following 1/RC while its zero does.
     - high
     - Measured first: the network's admittance at 10 MHz has a conductance to
       capacitance ratio that holds within 1.6% over codes 0 to 31, so the output pole
       does not move with the code. A complementary bank on the inverted code would
       hold the capacitance but not the conductance, and spread the output pole by 17%
       over the codes at tt. It was therefore not built. The output devices are
       cascoded so that the network sets the output's conductance, and the zeros are
       centred between the corners.
     - ``stages``, and the run with the complementary capacitance recorded in the note
       on feed-forward zero cancellation.
   * - 19
     - The output devices set the output pole, and their conductance moves 2.4 to 1
       with the unit current over the corners.
     - medium
     - Feed-forward 3 drives the output through nfet cascodes whose sources sit at a
       replica of the units' headroom. The 384/1 pfet loads add 11% (ss_cold) to 31%
       (ff_hot) to the network's conductance, which moves the output pole with the
       corner the same way as its zero.
     - ``stages`` at every corner, ``make crossings``.
   * - 20
     - Sized at tt, 17 mS of gm in feed-forward 3 gives 32 dB at ss_cold.
     - medium
     - Feed-forward 3 has 40 units, sized at ss_cold. The target is 33 dB at every
       corner.
     - ``loaded_ac`` at every corner.
   * - 21
     - Re-centring the bank cannot keep a full step at both ends.
     - medium
     - The bank is 1.7% below the plan's capacitance, for the amplifier's phase of
       about -72 degrees at 10 MHz, so that 10 MHz lies inside its span with at least
       0.5% to spare at ss_cold (code 0) and ff_hot (code 31).
     - ``tune`` at every corner, ``make tune_parasitic``.
   * - 22
     - With PD high the keepers pull every off plate to 0 V, and the recharge from the
       CMFB's VCM makes VCM sag. The thick-oxide keepers also stall near VDD less a
       threshold. At code 0 the common-mode error at READY is 13.5 mV.
     - high
     - The keepers are thin-oxide 0.42/10 devices, gates at VDD, in weak inversion at
       KVCM, a divider of their own that PD alone switches.
     - ``wakeup``, ``wakeup_c0`` and ``wakeup_c31`` at every corner.
   * - 23
     - Between bias_en and cmfb_en both outputs fall to 0.11 V, because the output
       tails turn on in a few ns while the load gates slew from VDD.
     - medium
     - Stage 4 and feed-forward 3 take their tail bias from NBIASO, which the CMFB
       precharges from bias_en to the tails' threshold (5.5 uA into a 320/0.5 limiter
       diode) and from CMFB_EN charges from 2.4 uA into a scaled diode. A replica of an
       eighth of the output stage on NBIASO moves the load gates with the tails, and the
       cascode gates rise over about 100 ns after bias_en. Seven attempts are recorded in
       the note on the wake-up excursion, and the precharge in Section 4 of the note on
       the CMFB's DC loop gain.
     - ``wakeup``, ``wakeup_c0`` and ``wakeup_c31`` (rows ``wake_excursion``).
   * - 24
     - The output common-mode error under mismatch has a sigma of 5.5 mV at tt, and 3
       of 30 samples exceed 10 mV.
     - medium
     - After a contribution sweep the CMFB's error pair is 32/1 on a 200 uA tail, its
       mirror 64/1, and the VCM divider's units 2/42.
     - ``cm_spread``, 30 samples at tt (row ``cm_spread``).
   * - 25
     - The tails of stages 1, 2 and 4 are in triode at ff, 85 C, 1.71 V.
     - low
     - The unit pair is 8/0.5 at the bias diode's current density, which needs 0.1 V
       less gate drive, and each inner node drops about 0.5 V at tt. Every tail was in
       saturation at the first sign-off's crossings, with 19 mV or more. At the later
       crossing ss, 85 C, 1.71 V with the passives low stage 1's tail is in triode
       (finding 40), which stays open.
     - ``make crossings``, which prints each stage's tail headroom.
   * - 26
     - Bias settling is judged on NBIAS, which settles while the tail current is still
       11.7% off at ss_cold.
     - low
     - ``bias_start`` judges a bench copy of a unit tail on NBIAS. The row holds (252 ns
       at ss_cold), but the plan's 100 ns is missed, because the release edge still
       disturbs the tail current after the bias has settled (note on bias settling).
     - ``bias_start``.

4. Layout review
================

The core, its bias and the CMFB were drawn and every bench of the resonator was
moved onto their extracted netlists. Findings 27 to 32 are the failures met on the
way, with the fix and the run that covers each. The notes named in the table hold
the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 27
     - The core's own row (gain at 10 MHz with its bias and CMFB) is refused by the
       sign-off of kind analog while the bias and the CMFB have no layout.
     - high
     - The bias and the CMFB are drawn too and signed off beside the core in
       ``signoff/core.toml`` (note on the bias and CMFB layout).
     - ``signoff run signoff/core.toml`` (row ``core_gain``).
   * - 28
     - The schematics name res_high_po widths of 1 and 2 um, which the kit's
       generators cannot draw, and the extraction carries the drawn width.
     - medium
     - Every drawn resistor moved to a generator width with the same resistance at tt
       (note on resistor widths).
     - LVS of ``signoff/core.toml``; ``cmfb_loop`` and ``bias_start``.
   * - 29
     - On the first extraction p2 fell by 12% and p3 by 9%, from the wiring on nodes 2
       and 3 and the extra capacitance over each MIM, and the output zero missed its
       pole by 30.9% at ff_hot.
     - high
     - xc2 and xc3 are sized on the extraction (0.31 and 0.59 pF), which puts p2 and
       p3 back on their zeros. xc1 (10.7 pF) re-centres the output zero between
       ss_cold and ff_hot.
     - ``stages`` at every corner (row ``zero_error``).
   * - 30
     - 11 fF between the CMG and sense trunks of the CMFB made the output common mode
       ring through the wake-up, 120 mV at tt.
     - high
     - A grounded shield between the trunks and the sense track moved beside VSS; the
       coupling is 1.4 fF (note on CMFB sense coupling).
     - ``wakeup``, ``wakeup_c0`` and ``wakeup_c31`` (rows ``wake_excursion``).
   * - 31
     - Magic extracts each gate finger as a device, and the whole-circuit runs became
       2.5 times slower, past CI's 30 minutes.
     - medium
     - ``scripts/merge_fingers.tcl`` merges parallel fingers into nf devices, and the
       configurations simulate these netlists (key ``extracted``), which keep every
       capacitor of the extraction.
     - ``loaded_ac`` at tt on both netlists (note on the core array layout); the
       merge's own tests.
   * - 32
     - Magic's extraction adds 0.089 fF/um2 between the plates of each MIM on top of
       the kit's device model, about 4% of its value.
     - medium
     - The node capacitors are sized on the extraction, which the sign-off simulates.
       If that capacitance is not on silicon, p1 to p3 sit up to 4% higher, and the
       output zero, which moves about twice as far as p1, may leave the 20% of the
       zero-error row at one corner. It stays open until a silicon or field-solver
       figure for the MIM is available.
     - Not run.

5. Five-corner review
=====================

The signed-off design was read again with its corner crossings, and the plan's third
revision added the band bit and the five locked corners. Findings 33 to 39 are that
review's, with the fix now in the design and the run that covers each. Findings 36,
40, 41 and 45 are entered in Section 6, and 42 to 44 and 46 belong to later work and
are not entered yet. The crossing ss, 85 C,
1.71 V with the passives low has stage 1's tail in triode (finding 40), which
``make crossings`` prints and ``signoff/pending`` lists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 33
     - The bank cannot tune the passives' extremes: code 0 gives 9.375 MHz at ff,
       85 C, 1.89 V with the passives high, and code 31 gives 10.608 MHz at ss,
       -40 C, 1.71 V with them low.
     - high
     - A band capacitor of 0.75 pF (0.33 of the fixed part) on the BAND pin, with its
       own switch, level shifter and keeper, in each bank. The trim search runs over
       both bands (note on the band bit).
     - ``tune`` at the five corners (rows ``f0_error``, ``tune_range`` and
       ``tune_spare``), and its known answers in ``tests/test_tune.tcl``.
   * - 34
     - The sign-off corners paired R high with -40 C and R low with 85 C, so they saw
       an RC spread of 1.56 where the kit gives 1.77.
     - high
     - The locked corners ss_cold_rc_low and ff_hot_rc_high hold the RC extremes
       against the transistors, and every row runs at the five corners.
     - ``signoff run signoff/baures.toml`` and ``signoff/core.toml`` at the five
       corners.
   * - 35
     - At ff, 85 C, 1.71 V with the passives low the whole circuit settles 19.1 mV
       below 0.6 VDD at codes 0 and 31, and the first CMFB's static error reaches
       -8.9 mV at ss, -40 C, 1.71 V with the passives low.
     - high
     - That crossing is the locked corner ff_hot_lv, and the CMFB's DC loop gain is
       raised to 50 dB or more (finding 37). The error at READY is 4.8 mV at
       ff_hot_lv (BAND low, code 16).
     - ``wakeup``, ``wakeup_low`` and ``wakeup_high`` at ff_hot_lv (rows
       ``wake_cm``); ``cm_spread`` at ff_hot_lv.
   * - 37
     - The first CMFB's DC loop gain is 13.7 to 23.1 dB, because the replica is a diode
       on CMG, and its static error leaves about 1 mV of the 10 mV budget for
       mismatch.
     - medium
     - The replica leaves CMG at RELEASE through one switch, and stays a diode on its
       own sink. Both pair drains sit on pfet diodes whose outputs reach CMG (one
       through an nfet mirror), because a pair drain on CMG is in triode at CMG's low
       level. The DC gain is 50.2 to 65.0 dB and the phase margin 53.5 deg or more.
       A precharge of NBIASO to the output tails' threshold moves their knee towards
       CMFB_EN, and a quarter of the error tail stands from bias_en. The error at READY
       holds at every corner and setting; at BAND low, code 0 the knee still comes
       after release at the slow corners, and that excursion stays over 100 mV after
       twelve attempts (note on the CMFB's DC loop gain, Sections 3 and 4).
     - ``cmfb_loop`` at the five corners (rows ``cmfb_pm`` and ``cmfb_dc_gain``);
       ``cm_spread`` at tt, ss_cold_rc_low and ff_hot_lv.
   * - 38
     - A 5-bit span of 1.53 tunes only about 48.6% at ss, -40 C with the passives
       low, because the resonator keeps part of the bank's span.
     - high
     - The 5-bit span is 1.58 (units of 41.8 fF on a 2.25 pF fixed part), so the
       tuning row holds with BAND low at every corner. The largest step is 1.9%, which
       bounds the best-code error near 0.95%.
     - ``tune`` with BAND low at the five corners (row ``tune_range``).
   * - 39
     - The band capacitor lands on the output node, and at ss_cold_rc_low with BAND
       high, code 31 the output zero missed its pole by 20.6%.
     - medium
     - xc1 is re-centred between ss_cold at BAND low, code 0 and ss_cold_rc_low at
       BAND high, code 31. The stage fit, the loop and the wake-up run at (BAND low,
       code 0), (BAND low, code 16) and (BAND high, code 31) (note on zero
       cancellation).
     - ``stages``, ``loop``, ``wakeup``, ``wakeup_low`` and ``wakeup_high`` at the
       five corners (rows ``zero_error``, ``loop_pm``, ``wake_*``).
   * - 47
     - A 40-per-decade sweep read 49.4 deg at the notch, ss_cold_rc_low, BAND high,
       code 31; the loop had 44.6 deg.
     - medium
     - Notch swept in 10 kHz steps; p1 raised to 7.3 MHz (note on the loop phase at
       the notch).
     - ``loop``, five corners.

6. Full-scale review
====================

The same review read the design at the modulator's signal level. The table gives
its findings on the full scale, the tails' headroom, the wake-up with signal and the
pump's spurs, the state of each fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 36
     - No bench drives the resonator at the modulator's signal level. At ss_cold and
       code 0 the loaded resonator gave HD3 of -59.5 dBc at 225 mV differential,
       which extrapolates to about -47 dBc at the 0.46 V that one period of full DAC
       current sets.
     - high
     - The full scale is stated (0.25 V a side of DAC reference, 0.46 V differential
       peak at the output), and the bench ``swing`` holds HD3 to -60 dBc and the
       compression to 0.5 dB at BAND low, code 0 and BAND high, code 31. The
       compression is met, the harmonic is not. Its cause is stage 4, driven from a
       node 3 that swings 144 mV, then stage 3, and at code 0 the bank's MOS keepers.
       Five attempts re-sized stages 3 and 4, replaced the keepers by resistors and
       enlarged the loads, and the last met the harmonic at three corners but broke
       five other rows, so the design keeps its first output stage and the row stands
       in ``signoff/pending`` (notes on the output stage and on the keepers at full
       scale).
     - ``swing`` at the five corners (rows ``swing_hd3`` and ``swing_compression``);
       ``make swing_sweep`` at ss_cold and ss_cold_rc_low (``doc/swing_sweep_table.rst``).
   * - 40
     - Under the constant-gm bias the tails' saturation voltage goes as 1/K, so the
       slow process at 85 C, 1.71 V with the passives low is as tight as the fast one,
       where stage 1's tail has 19 mV.
     - medium
     - That crossing is in ``make crossings``, which prints every tail's headroom
       against 50 mV. Stage 1's tail is in triode there (-10.2 mV) and has 31.1 mV at
       ff_hot_lv. A tail of 48/0.5 in place of 16/0.5 at the same current (the bias
       diode and every NBIAS and NBIASO mirror scaled with it) lowers its saturation
       voltage from 0.19 to 0.12 V there, which would leave about 59 mV. It is not
       drawn yet, because it moves the unit, the bias and the CMFB with the output
       stage's re-size, and the row stands in ``signoff/pending``.
     - ``make crossings`` (tail headroom in ``doc/crossings_table.rst``).
   * - 41
     - Every wake-up ran on a quiet macro, although the modulator does not wait for
       READY.
     - medium
     - The wake-up at BAND low, code 0 and BAND high, code 31 runs with the full-scale
       10 MHz input and a 1-bit 40 MHz DAC pattern on the DAC resistors, both from the
       fall of PD, in the polarity that cancels the input at node A. The pattern comes
       from ``scripts/dac_pattern.tcl`` (``make dac_pattern``), a second-order
       bandpass modulator with NTF 1 + z^-2 that samples the input at the middle of
       each DAC hold (note on the DAC pattern). BAND low, code 16 stays quiet. The
       common-mode error is read on the outputs' mean.
     - ``wakeup_low`` and ``wakeup_high`` at the five corners (rows ``wake_cm_*``,
       ``wake_time_*``, ``function_*`` and ``wake_excursion_*``).
   * - 45
     - No run measured what the pump and the clock put at the outputs.
     - low
     - The quiet wake-up prints the output lines at 40 and 80 MHz against the full
       scale, and the tone's products at 30, 50, 70 and 90 MHz against the tone,
       through a Hann window after READY, with the real pump and clock.
     - ``wakeup`` at the five corners (figures ``spur_*m_dbc``, datasheet Section 8).

