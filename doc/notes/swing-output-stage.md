# Output stage at full scale

## Seen
The bench `swing` gives a third harmonic of -46.2 dBc at 0.46 V differential peak at ss_cold, BAND low, code 0 (schematic of the core), with 0.02 dB of compression, against -60 dBc. Loads of four times the width (1536/1, half the overdrive) gave -45.9 dBc, so the loads' headroom is not the first cause.

## Cause
A run that saved the inner nodes showed node 3 swinging 144 mV differential and node 2 89 mV at full scale, against 11.6 mV at node B. The three stage-4 pairs, driven from node 3, carry about half the output current at 10 MHz, and a pair's third harmonic grows with the square of its input. Stage 3 (one unit on node 2) comes next. At BAND low, code 0 the bank's MOS keepers add their own (note on the keepers at full scale).

## Attempts
Figures are the third harmonic at ss_cold, BAND low, code 0 unless named, on scratch copies of the core's schematic.
1. Node 3's differential gain cut to a half and to a third by a resistor across N3P and N3N, with stage 4 raised to 6 and 9 units so that the product stays, and xc3 scaled to keep p3: -53.2 and -54.6 dBc. Node 2 then swung 89 mV into one stage-3 unit.
2. As 1 with a third, and node 2's differential gain cut to a third in the same way, stage 3 at three units and R3 shortened to hold node 3's level: -59.2 dBc. Removing the bank switches or the clamp, or ideal cascodes, changed this by 1 dB or less.
3. As 2 with node 3's gain cut to a fifth and stage 4 at 15 units: -60.7 dBc. With loads of 1536/1 it was -59.7 dBc, and with ideal loads -63.3 dBc. Over the five corners (loads of 768/1) the worst was -49.2 dBc at ff_hot_lv, BAND low, code 0, against -64.8 dBc at BAND high, code 31, which led to the keepers.
4. As 3 with resistor keepers and loads of 1536/1: -59.3 to -66.8 dBc over the five corners and both settings (worst ss_cold at BAND high, code 31 and ff_hot_lv at BAND low, code 0). The wake-up at tt then read 21 mV at READY and 157 mV of excursion, because the loads' gate area on CMG had grown four times.
5. As 4 with loads of 768/0.5 (a quarter of the first loads' current density at their gate area), the CMFB's replica scaled to 55/0.5 and 103/0.5 with R3 at 2.0 kOhm, and the NBIASO ramp mirror and diode at 2.46 um for the larger gate load. The core and the CMFB were drawn again (DRC and LVS pass), and one `signoff run signoff/baures.toml` on the extractions gave -61.8, -60.1, -56.4, -56.5 and -64.1 dBc at tt, ss_cold, ff_hot_lv, ss_cold_rc_low and ff_hot_rc_high, with 0.22 dB of compression at most. The same run broke five rows that the design meets: the zero error reached 28.3% (ff_hot_lv) against 20%, the loop's phase margin fell to 45.2 deg, the spare of 10 MHz inside the bands fell to 0.18% at ff_hot_rc_high, the model's own loaded gain row failed, and the wake-up excursion reached 134.9 mV at BAND low, code 16 and 150.0 mV at BAND high, code 31 at ff_hot_rc_high, where the outputs rang at 25 MHz as the loop took hold at CMFB_EN. The loaded gain fell by about 2 dB with the loads' higher output conductance. The excursion at BAND low, code 0 improved to 57 to 81 mV at every corner but ff_hot_rc_high (127.9 mV).

## Status
The design keeps its first output stage, and the row stays unmet (`signoff/pending`). Attempt 5 shows that the harmonic is met with the stage-3 and stage-4 re-size, resistor keepers and loads of L = 1 except at the passives-low corners, and that the loads' size trades the harmonic at ff_hot_lv against the wake-up. What is left is to re-centre the node capacitors and the bank on the new output conductance, to damp the CMFB's start at ff_hot_rc_high, and to find the last 4 dB at BAND low, code 0 with the passives low, together with the tails' headroom (note on the unit tail headroom), in one re-size.
