# Band bit and the passives' extremes

## Seen
`make crossings` found code 0 at 9.375 MHz at ff, 85 C, 1.89 V with the passives high, and code 31 at 10.608 MHz at ss, -40 C, 1.71 V with them low, 6.25% and 6.08% from 10 MHz. The same figures came from `tune` at the new corners ff_hot_rc_high and ss_cold_rc_low (`signoff sim`, extracted core, bias and CMFB, bank of 2.44 pF and 31 units of 49.6 fF).

## Cause
res_high_po's positive temperature coefficient puts R 3.2% high at 85 C and 3.0% low at -40 C. The first three corners paired R high with -40 C and R low with 85 C, so the bank was placed on an RC spread of 1.56 where the kit gives 1.77. A 5-bit binary bank cannot span the whole spread and still keep every step under 2%, which the 1% row needs.

## Fix
Each bank gains a band capacitor on the BAND pin, with its own 54/0.5 switch (the Ron C of bit 4), level shifter and keeper. The sizes were taken from the f0 of codes 0 and 31 of the first bank at the five corners, which give the resonator's own fixed capacitance beside the bank's (0.10 pF at tt, about 0.22 pF at ss_cold_rc_low, where the MIM is low and the amplifier pulls most).

| Part | First bank | Band bank |
|---|---|---|
| Fixed part | 34.78/34.78, 2.44 pF | 33.53/33.53, 2.27 pF |
| Unit | 4.83/4.83, 49.6 fF | 4.42/4.42, 41.8 fF |
| 5-bit span | 1.63 | 1.57 |
| Band capacitor | none | 19.2/19.2, 0.75 pF (0.33 of the fixed part) |

The fixed part was set for BAND low, code 0 to lie 0.5% above 10 MHz at ff_hot_rc_high. The 5-bit span keeps the tuning row with BAND low at ss_cold_rc_low, where the resonator keeps the smallest share of it.

The trim search over both bands (`signoff sim signoff/baures.toml tune`, the five corners, extracted core before the CMFB change) gives the figures below.

| Corner | Best band, code | Error (%) | Range, BAND low (%) | Spare (%) | Band overlap (%) |
|---|---|---|---|---|---|
| tt | low, 18 | 0.23 | 54.5 | 29.1 | 17.6 |
| ss_cold | low, 4 | 0.13 | 56.4 | 7.4 | 18.8 |
| ff_hot_lv | high, 21 | 0.48 | 52.3 | 9.7 | 16.1 |
| ss_cold_rc_low | high, 29 | 0.21 | 51.9 | 2.0 | 16.0 |
| ff_hot_rc_high | low, 0 | 0.60 | 57.6 | 0.60 | 19.5 |

The largest step is 1.89% (ff_hot_rc_high, code 0), so the best-code error can reach 0.95% where a corner falls midway between two codes. The spare at ff_hot_rc_high is 0.6% and holds the project row `tune_spare` (0.5%). A smaller fixed part would widen it, but it would also move every corner's best code and its error, so the split was left as built.

## Second trim of the fixed part

### Seen
After the output tails' precharge (3c9f11f) the sign-off run gave a spare of 0.469% at ff_hot_rc_high, under the 0.5% of `tune_spare`: BAND low, code 0 fell from 10.057 to 10.047 MHz there, with no change of the CMFB's capacitance on the outputs in its extraction (37.1 and 33.4 fF before and after). The other corners moved by 0.0 to 0.4% of spare.

### Cause
The fixed part had been set to leave 0.5% at that end and no more, so a shift of 0.1% in the resonator's own f0, here from the amplifier's operating point, was enough to miss.

### Fix
The fixed part is 1% smaller, 33.36/33.36 (2.25 pF), which centres 10 MHz between the two extremes: the spare is 1.44% at ff_hot_rc_high and 1.78% at ss_cold_rc_low (`signoff sim signoff/baures.toml tune`, the five corners, extracted core, bias and CMFB, on the design of be3a2e9). The 5-bit span is 1.58 and the band capacitor 0.33 of the fixed part.

| Corner | Best band, code | Error (%) | Range, BAND low (%) | Spare (%) | Band overlap (%) |
|---|---|---|---|---|---|
| tt | high, 1 | 0.45 | 55.0 | 28.8 | 17.7 |
| ss_cold | low, 4 | 0.64 | 56.8 | 8.0 | 18.9 |
| ff_hot_lv | high, 21 | 0.05 | 52.7 | 9.3 | 16.2 |
| ss_cold_rc_low | high, 29 | 0.05 | 52.3 | 1.8 | 16.0 |
| ff_hot_rc_high | low, 1 | 0.49 | 58.1 | 1.4 | 19.6 |

The largest step is 1.90% (ff_hot_rc_high), as before.
