# Sequencer flops in a coarse transient

## Seen
To shorten the whole-circuit runs, the wake-up decks were run at the default reltol (1e-3) with a 1 ns step ceiling, in place of reltol 1e-4 and a 0.1 ns ceiling, and `bias_start` with a 1 ns ceiling in place of 0.2 ns. At tt with PD falling on a clock edge the figures moved by under 0.2 mV, but across the five corners (a clean-clone CI run on 2b6c5c5) READY came 36 ns after PD at tt, BAND low, code 0, 348 ns at ff_hot_lv and 773 ns at ff_hot_rc_high, BAND low, code 16, where the excursion then read 667 mV; `bias_start` read 644 ns at ff_hot_lv.

## Cause
The simulator, not the sequencer. A run of `wakeup_low` at tt that saved the sequencer's nets shows the gated clock rising at 125.7 ns as it should, and then falling from 1.82 V to 0.25 V in one step of 0.3 ns at 138 ns; in that step the flops' master and slave latches were both open, and every flop loaded a 1 (the count at 15, BIAS_EN and READY together). The same deck with reltol 1e-4 and the 0.1 ns ceiling counts correctly (READY 448.4 ns after PD). An earlier scratch run with the coarse step at ff_hot_rc_high, BAND high, code 31 had READY one period early (425.1 ns), which was first taken for a race of PD against CLK.

## Fix
The wake-up decks keep the 0.1 ns ceiling (at the default reltol) and `bias_start` its 0.2 ns, and a comment in the wake-up deck gives the reason. PD also falls 2 ns after a clock edge in place of on it (102 ns in the wake-up decks; 802 ns and 2.302 us in `bias_start`), because a release on the edge leaves to the clock gate's timing whether that edge counts; now the first edge that the sequencer counts is a whole period later and READY comes at its latest. The shorter runs come instead from the model's boost level, which no longer carries the passive run's 128 banks through its transient.
