.. ------------------------------------------------------------------------------
.. crossings.rst   blocks at the corner crossings
.. ------------------------------------------------------------------------------

=======================
Baures corner crossings
=======================

1. Crossings
============

The sign-off runs at five locked corners (tt, ss_cold, ff_hot_lv, ss_cold_rc_low and
ff_hot_rc_high), which move process, supply, temperature and the passives together
or set the passives against the transistors. The specification's ranges of 1.71 to
1.89 V and -40 to 85 C also allow combinations that no locked corner holds. Three of
them are run once, outside CI, before the corners are closed. The first two are
where a figure was found to be at its least, and the third is the slow, cold side at
the high supply.

The crossings are listed in the following table.

======================  =======  ===========  ======  ===========  ==========================================
Crossing                Process  Temperature  Supply  Res and cap  Reason
======================  =======  ===========  ======  ===========  ==========================================
``ff_85_1v89_low``      ff       85 C         1.89 V  low          least loop margin and wake-up excursion
                                                                   margin of the first sign-off (its ff_hot)
``ss_85_1v71_low``      ss       85 C         1.71 V  low          tail headroom under the constant-gm bias
``ss_m40_1v89_high``    ss       -40 C        1.89 V  high         slow and cold at the high supply
======================  =======  ===========  ======  ===========  ==========================================

Under the constant-gm bias the unit current, its overdrive and the tail's saturation
voltage all scale as 1/K. The slow process at 85 C and 1.71 V with the passives low
is therefore at least as tight for the tails as the fast one, ff_hot_lv, which is now
a locked corner. Every tail must keep 50 mV of headroom at both, so the two
testbenches that print the tail headroom are also run at ff_hot_lv.

2. Testbenches
==============

Each block is run on the shortest testbench that measures its function. The trim
search, the loop at its three settings, the stage fit, the common-mode loop and the
whole-circuit wake-up are run as well, because their rows are specified on them and
not on a block testbench. The testbenches are given in the following table.

=============================================  ===============  =================================
Block                                          Testbench        Source
=============================================  ===============  =================================
Amplifier with its CMFB                        ``amp_ac``       ``benches/blocks/amp_ac.sp``
Output common-mode loop                        ``amp_cmfb``     ``benches/blocks/amp_cmfb.sp``
Bias start-up                                  ``bias_start``   ``benches/blocks/bias_start.sp``
Tuning bank                                    ``bank_cap``     ``benches/blocks/bank_cap.sp``
Trim search, both bands                        ``tune``         ``scripts/tune.tcl``
Charge pump                                    ``boost_rise``   ``benches/blocks/boost_rise.sp``
Level shifter                                  ``boost_shift``  ``benches/blocks/boost_shift.sp``
Output clamp                                   ``amp_clamp``    ``benches/blocks/amp_clamp.sp``
Sequencer netlist                              ``seq_tran``     ``benches/blocks/seq_tran.sp``
Loaded resonator, gain                         ``loaded_ac``    ``benches/loaded_ac.sp``
Loaded resonator, loop gain                    ``loop``         ``benches/loop.sp``
Loaded resonator, common-mode loop gain        ``cmfb_loop``    ``benches/cmfb_loop.sp``
Amplifier stage poles and zeros                ``stages``       ``benches/stages.sp``
Whole circuit, wake-up, BAND low, code 0       ``wakeup_low``   ``benches/wakeup_low.sp``
Whole circuit, wake-up, BAND high, code 31     ``wakeup_high``  ``benches/wakeup_high.sp``
Whole circuit, wake-up, BAND low, code 16      ``wakeup``       ``benches/wakeup.sp``
=============================================  ===============  =================================

The loop and the stage fit run at (BAND low, code 0), (BAND low, code 16) and
(BAND high, code 31). The loop's figures carry the suffixes ``b0c0``, ``b0c16`` and
``b1c31``, and the stage fit prints each figure once a setting, which the tables give
as a range. ``bank_cap`` drives the band pins low on its code banks and adds one bank
at code 0 with BAND high, whose extra capacitance it prints as ``band_ff``.
``boost_rise`` loads the pump with a seventh shifter for BAND, as in the macro.

The block testbenches carry no corner header, so the configuration
``benches/crossings/crossings.toml`` holds the three crossings as corners with the
kit's ``res`` and ``cap`` keys, and every testbench above as a bench. It includes the
locked file, which brings the five locked corners and the specification's rows. It
lives outside ``signoff/`` so that CI does not run it.

``amp_ac`` and ``loaded_ac`` run from copies that ``scripts/crossings.tcl`` writes
into ``build/crossings/``. Each copy takes an operating point after the testbench's
own analyses and prints, for one unit of each stage (``x1a`` to ``x4a``), the tail's
drain-source voltage (``tailN_vds_mv``) and that voltage less the saturation voltage
of the BSIM4 model (``tailN_headroom_mv``). These probes name schematic devices,
which the extraction renumbers, so the two copies run on the schematic netlists.
Note that ``amp_ac`` feeds the core from an ideal 100 uA into a diode, while
``loaded_ac`` takes the current of the constant-gm block, so their tails differ.

3. Verdicts and running
=======================

Every verdict on a row of the specification is made by ``signoff sim``. For each call
it judges, over the corners of the call, every locked row whose figure the benches
print, and gives one line a row with the verdict, the worst value and the corner
where it occurs. The script copies these lines unchanged into a table below the
bench's figures, and reads no row or limit itself. The project's own rows live in
the sign-off configuration and are not included, so their figures (the loop
encirclements, the zero error of the stage fit and every figure of ``wakeup_low`` and
``wakeup_high``) are tabulated without a verdict.

The tail headroom is the project's own figure, and no row holds it, so the script
judges it itself. A tail under 50 mV is marked "under 50 mV" in the tables, and one
under 0 mV "triode". A range is judged at its lower end.

``make crossings`` runs ``signoff sim`` bench by bench, two simulations at a time, and
keeps each output in ``build/crossings/``. The two end wake-ups share one call, so
that their six runs keep both jobs busy, and ``wakeup`` runs last. A missed row and
a short tail are printed. The target fails once the tables are written if a run
failed, a corner gave no bench line, a tail gave no headroom, signoff could not
measure a row, or a line of the output could not be read.
``tclsh scripts/crossings.tcl crossings --saved`` writes the tables again from the
kept outputs without simulating.

4. Results
==========

4.1 Misses
----------

Every testbench of the last ``make crossings`` (on be3a2e9, the precharge of the
output tails and the bank's fixed part at 2.25 pF) completed at every crossing, and no
block stopped working. The run took 60 minutes, two simulations at a time, beside a
sign-off run that shared the machine. The stage fit was then run again with the fit
that reads all three settings, and the tables were written with
``crossings.tcl crossings --saved``. Signoff judged the following locked rows met:
the loaded gain (33.5 dB or more), the loop phase margin (52.5 deg or more) and gain
margin (18.9 dB or more), the common-mode loop margin (56.3 deg or more), the
centre-frequency error at the best band and code (0.50 % or less), the tuning range
(52.4 % or more), the bias settling (132 ns or less) and, in ``wakeup``, the
common-mode error at READY (7.9 mV or less), the wake-up time (451 ns or less) and
the loaded gain in transient (33.3 dB or more). The loop has no encirclement of -1
at any setting, and the worst feed-forward zero error of the stage fit is 19.5 %
(``ss_85_1v71_low``), against the project's 20 %.

``signoff sim`` also judges the rows that the specification sets at the typical
corner alone. It reports ``idd_active`` as missed, with 9.11 mA at ``ff_85_1v89_low``
and 8.14 mA at ``ss_85_1v71_low`` against 8 mA. That row does not apply at a
crossing, so this is no miss of the specification.

Two figures of the project's own miss.

The tails are short at ``ss_85_1v71_low``. In the loaded resonator, stage 1's tail
is in triode (-10.2 mV), and stages 2 and 3 keep 35.1 mV and 47.1 mV. At ff_hot_lv
stage 1 keeps 31.1 mV. With its ideal 100 uA bias, ``amp_ac`` keeps 45.5 mV in stage
1 at ``ss_85_1v71_low`` and 81.4 mV at ff_hot_lv. The slow process at 85 C stays the
tighter of the two headroom cases (Baures design review, finding 40).

The output common-mode excursion from bias_en to READY is 213.0 mV at BAND low,
code 0 and 117.5 mV at BAND low, code 16 at ``ss_m40_1v89_high``, against the
project's 100 mV, although the settled error at READY is met. As at ss_cold, the
output tails pass their threshold after release there. This configuration does not
include the project's rows, so the tables give these figures without a verdict. At
the other two crossings the excursion is 82.3 mV or less (``ff_85_1v89_low``, BAND
high, code 31); at ``ss_85_1v71_low`` it was 148.9 mV before the precharge and is
75.2 mV or less now.

The least tail headroom of each stage in the loaded resonator is given in the
following table, in millivolts.

=====  ==================  ==================  ====================  ===========
Stage  ``ff_85_1v89_low``  ``ss_85_1v71_low``  ``ss_m40_1v89_high``  ff_hot_lv
=====  ==================  ==================  ====================  ===========
1      110.7               -10.2               183.6                 31.1
2      145.5               35.1                452.9                 64.1
3      178.0               47.1                463.7                 88.1
4      190.2               71.7                484.9                 104.9
=====  ==================  ==================  ====================  ===========

With its supply held at the level before the pump
runs (1.19 V), the level shifter reaches 1.10 V at ``ss_m40_1v89_high``, as the design
notes record for ss_cold. The charge pump settles at 3.34 V or more.

4.2 Figures
-----------

The tables below were written by the last ``make crossings``, which ran
``benches/crossings/crossings.toml`` with the core, the bias and the CMFB as their
extracted layouts (parallel fingers merged) and every other block as its schematic
with estimated wire loads, apart from ``amp_ac`` and ``loaded_ac`` (Section 2). The
tables give every figure that each testbench prints, then the rows as signoff judged
them.

.. include:: crossings_table.rst

5. Trim search with added node capacitance
==========================================

``make tune_parasitic`` runs the trim search at tt and at the RC extremes,
ss_cold_rc_low and ff_hot_rc_high, with the core, the bias and the CMFB as their
extracted layouts, both as the sign-off's ``tune`` bench and as the bench
``tune_parasitic`` of ``benches/crossings/crossings.toml``. The latter passes
``--node-cap 50f`` to ``scripts/tune.tcl``, which places 50 fF from each of SUMP,
SUMN (node A), ``xdut.bp`` and ``xdut.bn`` (node B) to ground. The added capacitance
stands for wiring that the top level may add on these nodes (Baures design review,
findings 7 and 18). ``tune_parasitic`` has no row, and signoff's verdicts on the rows
of ``tune`` follow the figures, as in Section 3. ``signoff sim`` prints every verdict
as met on the schematic, but the figures come from the extractions that the
configuration names (key ``extracted``).

The band and code that the search picks, and the figures at them, are given for both
benches in the following table.

.. include:: tune_parasitic_table.rst

The search picks the same band and code with and without the added capacitance at
every corner, and the centre frequency at that code falls by 3 to 5 kHz. The error at
the best code stays at 0.60 % or less, at ff_hot_rc_high, where the search takes
code 0 of the low band.

6. Not run
==========

``amp_ac`` and ``loaded_ac`` were run at the crossings on the schematic only. The
whole-circuit testbenches ``powerdown``, ``f0_spread``, ``noise``, ``offset``,
``cm_spread`` and the whole-circuit ``bias_start``, and every mismatch sample, were
not run at the crossings.
