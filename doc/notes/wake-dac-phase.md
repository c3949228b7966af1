# DAC pattern against the input

## Seen
The first wake-up with signal, on a scratch copy with the re-sized output stage of the note on the output stage at full scale (attempt 5, schematic), swung the outputs to 940 mV differential peak at ss_cold, BAND low, code 0, twice the full scale, and the function row read 29.99 dB against 30 dB. At tt the swing was 306 mV.

## Cause
The pattern's generator sampled the input at each clock edge, and the DAC holds each bit for a period from that edge. The held pattern's 10 MHz part therefore lags the input by half a period, 45 degrees at fs/4, and is 0.90 of its size (the hold's sinc). Node A was left with 0.73 of the input at 10 MHz, which the resonator, near its centre at ss_cold, built up. The modulator's own loop filter makes up that delay.

## Fix
The generator samples the input at the middle of each hold, so the pattern's 10 MHz part lies in phase with the input and cancels it at node A but for the hold's 10%. Its test `tone-in-phase` reads the pattern's 10 MHz part against the input at those instants.

## Spur window
The first spur figures of the quiet wake-up read a line at 30 MHz 48.8 dB under the tone at tt. The tone still grows over the window (it starts at 700 ns, near the resonator's centre), and a growing tone leaks into a plain single-bin DFT by about 1/(2 pi k) of itself k bins away. The spur lines are now taken through a Hann window, whose leakage falls with the cube of k.
