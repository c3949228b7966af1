# CMFB wake-up excursion and common-mode spread

## 1. Design
The CMFB error pair is 32/1 in sixteen fingers on a 200 uA tail, and its pfet mirror is 64/1 in eight. The area holds their own offset and current error near 1 mV each at the output, and the tail current raises the loop gain, which the low-impedance replica on CMG otherwise holds near 25. The error tail is passed from NBIAS by a 0.42/8 device, so it ramps in about 30 ns after CMFB_EN.

The output tails (stage 4 and feed-forward 3, 2 mA a side) take their bias from NBIASO, which the CMFB holds low until CMFB_EN. Then 3 uA from an 8/2 pfet mirror charges their gates into a 1.92/2 diode at the bias diode's current density, so the output current ramps over about 200 ns and settles before READY. A 43/0.5 sink on NBIASO, an eighth of the output tails, feeds a 51.5/1 pfet whose gate is the load gate (CMG), an eighth of one 384/1 load. A 2.7 kOhm res_high_po drops that replica's drain to about VCM, so it sees the loads' drain-source voltage. The replica sets CMG as the tails ramp, and the error pair trims the rest.

## 2. Common mode under mismatch

### Seen
At tt and code 16 the settled output common mode of the first CMFB had a sigma of 8.2 mV over 15 seeds (`cm_spread` bench in a scratch copy, 0.7 mV systematic).

### Cause
Each group of devices was given its own mismatch while every other device kept its nominal value, 15 seeds a group. The results are listed below.

| Group | Sigma (mV) |
|---|---|
| CMFB error pair (4/0.3) | 4.8 |
| CMFB mirror (16/0.5) | 3.4 |
| CMFB replica pair and its tail (2/0.3) | 2.4 |
| VCM divider in `baures_bias` | 1.9 |
| CMFB replica diode (3.5/0.5) | 1.4 |
| Amplifier unit pairs | 0.4 |
| Output loads | 0.3 |
| CMFB sense resistors, error tail | under 0.2 |

### Fix
The error pair and mirror were first resized to 16/1 and 32/1, which brought the sigma to 3.8 mV on the first amplifier. That sweep was made on the first amplifier, whose replica was a 3.5/0.5 diode.

On the second output stage the bench `cm_spread` gave 2 of 30 samples over 10 mV (11.04 mV worst). Doubling the error pair again with its tail and mirror, and widening the VCM divider's units from 1/21 to 2/42, left the sigma near 4.8 mV (worst 10.3 mV). A second sweep then switched the kit's mismatch on one block at a time (20 seeds, scratch copies of the `cm_spread` deck). The CMFB alone gave 3.98 mV, the bias block 1.21 mV, the unit pairs 0.30 mV and the core's own devices 0.22 mV. Within the CMFB, four times the area in the small mirror and diode that make NBIASO (0.96/0.5 and 4/1 at the time) brought the CMFB's share to 2.11 mV, because NBIASO sets every output tail. With those devices at 3.84/2 and 8/2 the sigma over all blocks is 2.7 mV. They are now 1.92/2 and 8/2 (Section 3), and the bench gives a sigma of 3.0 mV and a worst sample of 7.4 mV (`signoff sim`, tt). The result over 30 samples on this revision is given in Section 4.

## 3. Output common mode during wake-up

### Seen
From bias_en to READY both outputs fell to about 0.11 V at every corner (excursion 0.92 V at tt, 0.93 V at ss_cold and 0.99 V at ff_hot), against 100 mV.

### Cause
NBIAS rises 12 to 14 ns after bias_en and turned on all the output tails (2.5 mA) in about 6 ns, while the load gates had to fall about 0.9 V from VDD before the loads conducted. The outputs see a few pF of capacitance and the network's resistance, so a mismatch of 10% between the load current and the tail current moves them by about 30 mV/ns and settles them 0.3 V away.

### Attempts
1. Preset from a replica that followed NBIAS, scaled by 2, 4 and 8 (up to 0.8 mA): the dip fell only to 0.73, 0.67 and 0.64 V. A 1 pF kick from the inverted BIAS_EN that dropped the gates to the load threshold halved it (0.48 V at tt), but lifted the outputs by up to 0.31 V at ff_hot before the tails turned on.
2. Output tails on NBIASO, passed from NBIAS at CMFB_EN by a 0.42/2 and then a 1/1 device, with the loads pulled to VDD until CMFB_EN and the replica sink on NBIASO: 537 mV and 645 mV at tt. NBIASO also took 300 ns to settle with the 0.42/2 pass device, and the 1/1 device pulled NBIAS down by 0.2 V as it charged 3.5 pF of gates.
3. The same with the pull-up removed, so that the replica holds the load gates one threshold below VDD: 560 mV at tt. The tails still rose from 10% to 60% of their current in 20 ns, faster than the 6 pF of load gates can follow.
4. NBIASO charged from its own 8 uA source into a scaled diode: 47 mV at tt and 42 mV at ss_cold (whole-circuit `wakeup` bench, tt from a scratch copy of its deck, ss_cold from `signoff sim`), but 147 to 162 mV at ff_hot, where the bias current is 1.35 times that of tt. A 5 uA source gave 46 mV at tt but left NBIASO 5% low at READY.
5. The cascode gates on NBIASO as well: worse at ff_hot (162 mV), because the cascodes then opened late and released the feed-forward current in a step.
6. The charge current cut to 6 uA, a 3 pF capacitor on the cascode gates, which now rise over about 100 ns after bias_en, and a 1 uA trickle on CMG: 75 mV at ff_hot in a scratch run. The rows were then met at every corner and code in a sign-off run.
7. The NBIASO mirror and diode lengthened to 2 um for the common-mode spread (Section 2). The long diode turns on later, so the tails' ramp ran twice as fast through their active region, and the excursion rose to 202 to 308 mV at every corner. The charge current was halved to 3 uA, with the diode at 1.92/2 for the same current density.

## 4. Results
The figures of this revision are those of `signoff run signoff/baures.toml` given in the datasheet (README, Section 4), on the schematic.

The output tails' ramp was later given a precharge to their threshold, the ramp mirror and diode were lengthened to 2.5 um, and a quarter of the error tail was made to stand from bias_en; those attempts and their figures are in Section 4 of the note on the CMFB's DC loop gain.
