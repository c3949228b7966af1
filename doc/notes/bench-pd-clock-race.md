# Power-down released on a clock edge

## Seen
With the wake-up deck's step held under 1 ns in place of 0.1 ns (to shorten the run), READY at ff_hot_rc_high, BAND high, code 31 came 425.1 ns after PD fell in place of 450.3 ns, and the common-mode error at READY moved from 0.86 mV to 1.99 mV (scratch runs of `wakeup_high` on the extracted core, bias and CMFB). The other figures moved by under 0.2 mV.

## Cause
The bench, not the sequencer. PD fell from 100 ns to 101 ns, through 1 kOhm, while CLK rose from 100 ns to 101 ns, so PD crossed half VDD at the same instant as the clock. Whether the clock gate let that edge through was decided by the simulator's step, a whole clock period either way. `bias_start` had the same coincidence at 800 ns and 2.3 us.

## Fix
PD now falls 2 ns after a clock edge (102 ns in the wake-up decks; 802 ns and 2.302 us in `bias_start`), so the first edge that the sequencer counts is a whole period later and READY comes at its latest, whatever the step. `wakeup_high` at ff_hot_rc_high then gives READY at 447.9 ns, 0.77 mV at READY and an excursion of 98.4 mV (`signoff sim signoff/baures.toml wakeup_high --corner ff_hot_rc_high`).
