.. ------------------------------------------------------------------------------
.. crossings.rst   blocks at the corner crossings
.. ------------------------------------------------------------------------------

=======================
Baures corner crossings
=======================

1. Crossings
============

The sign-off corners move process, supply, temperature and the passives together.
The specification's ranges of 1.71 to 1.89 V and -40 to 85 C also allow the
crossings below, at which the shortest testbench of each block is run once, outside
CI. The first is the same corner as ss_cold. The last two set the passives against
the transistors.

The crossings are listed in the following table.

====================  =======  ===========  ======  ===========
Crossing              Process  Temperature  Supply  Res and cap
====================  =======  ===========  ======  ===========
``ss_m40_1v71_high``  ss       -40 C        1.71 V  high
``ff_85_1v71_low``    ff       85 C         1.71 V  low
``ss_m40_1v71_low``   ss       -40 C        1.71 V  low
``ff_85_1v89_high``   ff       85 C         1.89 V  high
====================  =======  ===========  ======  ===========

2. Testbenches
==============

Each block is run on the shortest testbench that measures its function, as given
below. The amplifier's ``amp_offset`` and ``amp_noise`` run faster than ``amp_ac``,
but with no mismatch draw they read only an operating point and a noise estimate.
The trim search is longer than ``bank_cap``, and is run as well because it is the
only testbench that gives the centre-frequency error. The whole-circuit ``cmfb_loop``
is run because the common-mode loop margin is specified on it and not on the block
testbench ``amp_cmfb``.

=======================================  ===============  =================================
Block                                    Testbench        Source
=======================================  ===============  =================================
Amplifier with its CMFB                  ``amp_ac``       ``benches/blocks/amp_ac.sp``
Output common-mode loop                  ``amp_cmfb``     ``benches/blocks/amp_cmfb.sp``
Bias start-up                            ``bias_start``   ``benches/blocks/bias_start.sp``
Tuning bank                              ``bank_cap``     ``benches/blocks/bank_cap.sp``
Trim search                              ``tune``         ``scripts/tune.tcl``
Charge pump                              ``boost_rise``   ``benches/blocks/boost_rise.sp``
Level shifter                            ``boost_shift``  ``benches/blocks/boost_shift.sp``
Output clamp                             ``amp_clamp``    ``benches/blocks/amp_clamp.sp``
Sequencer netlist                        ``seq_tran``     ``benches/blocks/seq_tran.sp``
Loaded resonator, gain                   ``loaded_ac``    ``benches/loaded_ac.sp``
Loaded resonator, loop gain              ``loop``         ``benches/loop.sp``
Loaded resonator, common-mode loop gain  ``cmfb_loop``    ``benches/cmfb_loop.sp``
Amplifier stage poles and zeros          ``stages``       ``benches/stages.sp``
=======================================  ===============  =================================

The block testbenches carry no corner header, so the configuration
``benches/crossings/crossings.toml`` holds the four crossings as corners with the
kit's ``res`` and ``cap`` keys, and every testbench above as a bench. It includes the
locked rows, which bring the corners tt, ss_cold and ff_hot for Section 5. It lives
outside ``signoff/`` so that CI does not run it.

``amp_ac`` and ``loaded_ac`` run from copies that ``scripts/crossings.tcl`` writes
into ``build/crossings/``. Each copy takes an operating point after the testbench's
own analyses and prints, for one unit of each stage (``x1a`` to ``x4a``), the tail's
drain-source voltage (``tailN_vds_mv``) and that voltage less the saturation voltage
of the BSIM4 model (``tailN_headroom_mv``). Note that ``amp_ac`` feeds the core from
an ideal 100 uA into a diode, while ``loaded_ac`` takes the current of the
constant-gm block, so their tails differ.

3. Verdicts and running
=======================

Every verdict on a row of the specification is made by ``signoff sim``. For each
bench it judges, over the four crossings, every locked row whose figure the bench
prints, and gives one line a row with the verdict, the worst value and the crossing
where it occurs. The script copies these lines unchanged into a table below
the bench's figures, and reads no row or limit itself. The figures in the tables are
taken from the bench lines of the same output.

The rows that signoff judges at the crossings are listed below.

==============  ===============  ==========================================
Row             Testbench        Figure
==============  ===============  ==========================================
``gain_10m``    ``loaded_ac``    Loaded amplifier gain at 10 MHz
``loop_pm``     ``loop``         Phase margin of the loaded resonator loop
``loop_gm``     ``loop``         Gain margin of the loaded resonator loop
``cmfb_pm``     ``cmfb_loop``    Phase margin of the common-mode loop
``f0_error``    ``tune``         Centre-frequency error at the best code
``tune_range``  ``tune``         Tuning range
``bias_start``  ``bias_start``   Bias settling
==============  ===============  ==========================================

In this configuration ``bias_start`` is the block testbench, so the bias settling row
is judged on the block and not on the whole circuit. ``amp_cmfb`` has no row, and its
figures are only tabulated. The project's own rows, such as the loop encirclements,
live in the sign-off configuration and are not included here, so their figures are
tabulated without a verdict.

The tail headroom is the project's own figure, and no row of the specification holds
it. The script therefore judges it itself. Every tail must be in saturation, with a
headroom of at least 0 mV, and a tail below that is marked "triode" in the tables.

``make crossings`` runs ``signoff sim`` bench by bench at the four crossings, two
simulations at a time, and keeps each output in ``build/crossings/``. A row that
signoff reports as missed and a tail in triode are printed. The target fails once
the tables are written if a run failed, a crossing gave no bench line, a tail gave no
headroom, signoff could not measure a row, or a line of the output could not be read.
``tclsh scripts/crossings.tcl crossings --saved`` writes the tables again from the
kept outputs without simulating.

4. Results
==========

4.1 Misses
----------

No block stopped working at a crossing, and every run of the last ``make crossings``
completed (588 s, two simulations at a time). Signoff judged the loaded gain (33.5 dB
or more), the loop phase margin (52.4 deg or more), the loop gain margin (18.5 dB or
more), the common-mode loop margin (101.1 deg or more), the tuning range (57.7 % or
more) and the bias settling (113 ns or less) met at every crossing. The loop has no
encirclement of -1, and the worst feed-forward zero error of the stage fit is 18.5 %
(``ss_m40_1v71_low``), against the project's 20 %.

The centre-frequency error is missed at the two crossings that set the passives
against the transistors. At ``ss_m40_1v71_low`` the best code is 31 and gives
10.608 MHz (6.1 %), and at ``ff_85_1v89_high`` it is code 0 and gives 9.375 MHz
(6.2 %). The bank's span covers the sign-off corners, where passives and transistors
move together, and at these crossings the centre frequency lies beyond an end of the
bank. The plan records this as a known miss (Baures architecture, Section 6), and the
open items of the sign-off list it with these figures.

Every tail of the amplifier is in saturation at every crossing. The least headroom is
19 mV, in stage 1 of the loaded resonator at ``ff_85_1v71_low``, where the first
amplifier had all four tails in triode. With its ideal 100 uA bias, ``amp_ac`` keeps
55 mV or more.

The level shifter gives partial levels at the ss crossings while its supply is held at
1.01 V, as recorded for ss_cold in the design notes. The charge pump settles at 3.32 V
or more, and the sequencer's events move by less than 0.5 ns over the crossings.

4.2 Figures
-----------

The tables below were written by the last ``make crossings``, which ran
``benches/crossings/crossings.toml`` with the core, the bias and the CMFB as their
extracted layouts (parallel fingers merged) and every other block as its schematic
with estimated wire loads. ``amp_ac`` and ``loaded_ac`` read each tail's operating
point by its device name, which the extraction renumbers, so these two run on the
schematic netlists. The tables give every figure that each testbench prints, then
the rows as signoff judged them.

.. include:: crossings_table.rst

5. Trim search with added node capacitance
==========================================

``make tune_parasitic`` runs the trim search at tt, ss_cold and ff_hot, with the
core, the bias and the CMFB as their extracted layouts, both as the sign-off's
``tune`` bench and as the bench
``tune_parasitic`` of ``benches/crossings/crossings.toml``. The latter passes
``--node-cap 50f`` to ``scripts/tune.tcl``, which places 50 fF from each of SUMP,
SUMN (node A), ``xdut.bp`` and ``xdut.bn`` (node B) to ground. The ``tune`` bench of
the sign-off configuration is unchanged. ``tune_parasitic`` has no row, and signoff's
verdicts on the rows of ``tune`` follow the figures, as in Section 3.

The figures of both benches are given in the following table.

.. include:: tune_parasitic_table.rst

The best code is the same at every corner, the centre frequency at that code falls
by 3 to 5 kHz, and the error at the best code stays at 0.55 % or less (ff_hot). The
added capacitance stands for wiring that the top level may add on these nodes
(Baures design review, findings 7 and 18). ``signoff sim`` prints every verdict as
met on the schematic, but the figures come from the extractions that the
configuration names (key ``extracted``).

6. Not run
==========

``amp_ac`` and ``loaded_ac`` were run at the crossings on the schematic only. The
whole-circuit testbenches
(``wakeup``, ``powerdown``, ``f0_spread``, ``noise``, ``offset``, ``cm_spread`` and the
whole-circuit ``bias_start``) and the mismatch samples were not run at the crossings.
