# Keepers at full scale

## Seen
With the stage-3 and stage-4 re-size of the note on the output stage at full scale (attempt 3), the bench `swing` at ff_hot_lv gave a third harmonic of -51.0 dBc at BAND low, code 0 and -64.8 dBc at BAND high, code 31, although the amplifier's inner nodes carried the same distortion at both settings.

## Cause
A scratch copy with an ideal linear amplifier in place of the core (two transconductors of 40 mS on 5 kOhm) still gave -53.9 dBc at ff_hot_lv, BAND low, code 0, so the distortion was in the network around the amplifier. With the six bank keepers removed it fell to -72.2 dBc. At code 0 every bit is off, and each off plate follows node A, which swings about 0.13 V a side at full scale. The keepers are 0.42/10 nfets with their gates at VDD, in weak inversion at KVCM, so their channel charge and current move exponentially with the plate's voltage, and the smallest bits (42 fF) carry nearly as much keeper gate as capacitor. Two 0.42/20 keepers in series gave -47.7 dBc with the ideal amplifier: a weaker MOS keeper is worse, because its gate grows.

## Attempt
Each keeper a res_xhigh_po resistor of 0.35/350 (2 MOhm), linear and without a gate, and the keeper gates, their kit inverters and the bank's K pins removed: -99.4 dBc with the ideal amplifier at ff_hot_lv, BAND low, code 0, and -68.1 dBc at ss_cold, BAND high, code 31, where the on switches set the floor. It was signed off only as part of attempt 5 of the note on the output stage, in which the spare of 10 MHz inside the bands fell to 0.18% at ff_hot_rc_high. Each resistor adds about 12 fF of its own to its plate, which raises the bank's capacitance at code 0; that run did not separate this from the amplifier's share.

## Status
The bank keeps its MOS keepers until the re-size of the output stage takes the resistors with it and re-centres the bank.
