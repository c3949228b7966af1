# Feed-forward zero cancellation

## Extracted core
On the first extraction of the drawn core the node capacitances grew by 4% on node 1, 14% on node 2 and 10% on node 3, from the wiring and from the capacitance that Magic adds over each MIM. At tt p2 fell to 69.2 MHz and p3 to 39.5 MHz, and the zero errors rose to 17.8% at tt and 30.9% at ff_hot. xc2 and xc3 were then made 14% and 10% smaller (12.28 and 16.96 um square), which put p2 and p3 back on their zeros (0.3% and 2.2% at tt). The output zero still sat 7% higher than on the schematic, because the stage-1 gain fitted 4% higher on the extraction. xc1 was tried at 10.2 pF (zero errors 11.3% at tt, 5.3% at ss_cold and 22.6% at ff_hot) and 11.1 pF (8.8%, 19.2% and 7.9%). At 10.7 pF (73.0 um square) the worst errors are 2.4% at tt, 13.6% at ss_cold and 12.0% at ff_hot, from `signoff run signoff/baures.toml` on the extracted core.

## Second amplifier
Node 1 is the slow node and every node is ratio-defined, so each zero follows the pole that it cancels. The unit pair was chosen first (note on the unit pair), and the counts were then set for gain ratios that keep the three zeros well apart: 6 units in stage 1, 3 + 1 on node 2, 1 + 3 on node 3, and 3 + 40 on the output. The node capacitors were solved from the cancellation conditions with the stage fit's gains at tt, code 16, where the output pole comes from the resonator at the code.

The bench `stages` runs the amplifier open loop on the real network and banks at codes 0, 16 and 31, with node B held at the reference, and fits the output's load at its admittance from 7 to 14 MHz. The table gives code 16 and the worst zero error of the three codes (schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1, a2, a3 | 6.03, 4.38, 1.46 | 5.86, 4.36, 1.45 | 6.04, 4.34, 1.44 |
| p1 (MHz) | 3.99 | 3.22 | 5.13 |
| p2, its zero (MHz) | 78.9, 78.9 | 63.4, 63.4 | 101.3, 100.9 |
| p3, its zero (MHz) | 43.3, 43.4 | 35.0, 35.3 | 55.5, 56.4 |
| p4, its zero (MHz) | 19.0, 19.0 | 17.6, 15.1 | 21.5, 23.5 |
| Worst zero error, codes 0, 16, 31 (%) | 3.0 | 15.3 | 12.7 |

These are the figures of `signoff run signoff/baures.toml` on the revision of this fix, before the band bit and at the three corners of that time; the present figures are in the datasheet (README, Section 7). At the crossings run outside CI the worst error is 19.5%, at ss, 85 C, 1.71 V with the passives low (`make crossings` on be3a2e9).

The inner zeros hold within 2% at every corner. The output pole does not follow 1/RC, because the network's admittance at 10 MHz is set by the resonator, which the bank tunes, while the zero follows node 1. The zero was therefore centred between ss_cold and ff_hot. The pfet loads' conductance grows with the unit current from ss_cold to ff_hot and moves the output pole the same way as the zero, which helps.

## Complementary bank, not adopted
A complementary MIM bank on the inverted code would hold the output's capacitance against the code. The network's admittance at 10 MHz was measured first (network and banks alone, node B at the reference, tt). From code 0 to 31 its conductance rises from 0.448 to 0.539 mS and its capacitance from 4.24 to 5.19 pF, so their ratio, which sets the output pole, holds within 1.6%. A complementary capacitance of 30.6 fF a code step, which holds the capacitance, was added to the outputs of `stages` at tt. That run used the 768/2 output loads of the time. The output pole then spread from 14.5 MHz (code 0) to 17.0 MHz (code 31), against 17.0 to 17.4 MHz without it, and the zero error at code 0 rose from under 2% to 17.4%. The bank was not built.

## Failures on the way
Two zeros close together move far for a small error in either. With p2 placed at 21.5 MHz next to an output pole of 17.6 MHz, a 2% error in p1 put the two zeros at 15.8 and 22.9 MHz (10% error) at tt. The counts were changed so that p2 lies four times above the output pole.

## First amplifier
The sections below record the first amplifier, whose slow node was node 2, and the attempts made on it.

### Seen
The core described in the compensation note (16, 5, 6 and 8 units in the main stages, 2, 2 and 22 in the feed-forward paths) puts its zeros at 676, 1572 and 4565 MHz. The poles of node 2, node 3 and the output are at 23.9, 1904 and 24.2 MHz (stage fit of the bench `noise`, tt, with the resonator's 10 MHz admittance on the output). No choice of counts moves a zero onto an output pole near 24 MHz, because node 1 sits at 4 GHz and every term of the numerator of equation 3 is then positive for real s between 0 and -200 MHz (Design of a 4th-Order Feed-Forward-Compensated Operational Amplifier for Multi-GHz Sampling Frequency Continuous-Time Bandpass Sigma-Delta Modulators, Section II).

### Cause
The numerator can vanish at the pole of node k only if a node ahead of it is slower. Node 2 therefore needs node 1 below it, node 3 needs node 1 or node 2 below it, and the output needs one of the three below it. All three zeros on their poles force node 1 to be the slowest node, and the amplifier then has the single pole of node 1. Node k follows that pole when

    p_k / p_1 = 1 + n_k G_(k-1) / m_(k-1),   G_k = a_k G_(k-1) + f_(k-1),   G_1 = a_1

where n_k is the main count into node k, m_(k-1) the count of the feed-forward path into it, and G_k the gain from the input to node k at DC. The load resistors drop out, so each zero is set by count ratios and stage gains, and the node capacitors put the poles on the zeros.

The gain-bandwidth of such an amplifier is the transconductance of feed-forward 3 over the output capacitance (5.5 pF a side with the resonator's load). It does not depend on the main path. With 22 units it allows 26 dB at 10 MHz. The 30 dB row needs at least 36 units, and the 40 dB target about 110 units, which is 9 mA in that path alone.

### Attempts
Three designs were simulated on copies of the core. Their counts are given as stage 1, stage 2 + feed-forward 1, stage 3 + feed-forward 2 and stage 4 + feed-forward 3. The loaded gain is `loaded_ac.gain_10m_db`, the margin is the worst `loop.pm_deg` over codes 0, 16 and 31, and the current is that of the core with its bias and CMFB. The present core was measured at tt only.

| Design | Counts             | Zero errors p2, p3, p4 at tt (%) | Gain tt / ss_cold / ff_hot (dB) | Worst margin (deg) | Current at tt (mA) |
|--------|--------------------|----------------------------------|---------------------------------|--------------------|--------------------|
| Present | 16, 5+2, 6+2, 8+22 | 2735, 140, 6405                  | 46.3 / - / -                    | 64.9               | 5.66               |
| 1      | 8, 4+1, 3+2, 3+44  | 6.6, 2.4, 2.9                    | 31.4 / 31.9 / 29.1              | 60.9               | 6.00               |
| 2      | 8, 4+1, 4+1, 4+50  | 0.5, 0.0, 9.3                    | 33.5 / 34.0 / 30.8              | 61.8               | 6.60               |
| 3      | 8, 4+1, 4+1, 4+50  | 0.1, 0.1, 2.9                    | 33.0 / 33.4 / 31.8              | 63.7               | 6.62               |

Design 1 missed the gain row at ff_hot. There the output pole moves from 28 to 40 MHz, because the output resistance falls with the unit currents (about 1.4 times the tt value) and the temperature. The output zero falls to 24 MHz instead, because nodes 1 and 3 sit 0.2 V below VCM at ff_hot and the pairs they drive lose tail current. With the zero below its pole, the 10 MHz gain follows the output resistance rather than the output capacitance. In a first run of design 1 the output loads kept their 128 um, and the output common mode settled 50 mV low, because the CMFB replica sets the load current for 30 output units. The loads are now widened with the output count (4.27 um a unit).

Design 2 added output units and placed the output zero 9% above its pole at tt, which left only 0.8 dB at ff_hot. Removing the 0.15 pF output capacitor gave 30.79 dB there, no gain, because at ff_hot the output resistance sets the gain, and it raised the loop crossover to 2.6 GHz. The capacitor stays.

Design 3 lowers the loads of nodes 1 and 3 by 6%, so those nodes sit 25 to 50 mV above VCM at tt. At ff_hot they fall less, the output zero holds near 30 MHz, and the gain rises by 1 dB. The zeros were then placed on the tt poles again.

### Design 3 at the corners
The next table gives design 3 at the three corners. Poles and zeros come from the stage fit of `noise`, and the margins from `loop` and `cmfb_loop`.

| Figure                            | tt                 | ss_cold            | ff_hot             |
|-----------------------------------|--------------------|--------------------|--------------------|
| p1 (MHz)                          | 4.30               | 3.43               | 5.63               |
| p2, zero (MHz)                    | 89.1, 89.2         | 71.3, 67.6         | 112.9, 119.3       |
| p3, zero (MHz)                    | 354.5, 354.3       | 284.2, 282.7       | 464.1, 463.3       |
| p4, zero (MHz)                    | 30.6, 31.5         | 22.3, 31.3         | 43.4, 30.4         |
| Zero error p2 / p3 / p4 (%)       | 0.07 / 0.06 / 2.9  | 5.2 / 0.5 / 40.3   | 5.7 / 0.2 / 29.8   |
| Loaded gain at 10 MHz (dB)        | 33.0               | 33.4               | 31.8               |
| Phase margin, codes 0/16/31 (deg) | 72.5 / 73.9 / 92.8 | 94.2 / 93.0 / 92.5 | 63.7 / 64.2 / 68.7 |
| Gain margin, worst code (dB)      | 19.5               | 20.7               | 18.3               |
| CMFB phase margin (deg)           | 113                | 117                | 111                |
| Core, bias and CMFB current (mA)  | 6.62               | 4.37               | 9.38               |

The output zero cannot follow its pole over the corners. The pole spreads from 22 to 43 MHz with the output resistance and the RC corner, while the zero, set by gain ratios and node 1, stays near 31 MHz. A fixed zero is at best about 32% from both ends. The errors of p2 and p3 stay within 6% at every corner.

At every corner and code but code 16 at ss_cold, the loop now crosses unity three times. Two crossings lie in the notch of the network (15 to 18 MHz at code 0), where the loop gain dips below one. The third lies at 1.4 to 1.9 GHz. At ff_hot and code 0 the worst margin, 63.7 degrees, is that of the first notch crossing.

### Costs
A single pole at node 1 costs phase and noise at 10 MHz. The amplifier has -69 degrees there at tt, against -46 degrees before, which lowers the centre frequency by 2.9% at code 16 (9.22 against 9.50 MHz) and its Q from 13.7 to 11.1. The bank still spans 7.54 to 12.10 MHz at tt. The input-referred noise at 10 MHz rises from 8.5 to 12.9 nV/rtHz. The stage 1 and stage 2 pairs make 88% of the noise power, most of it flicker noise, and node 1 passes only about 2 of its DC gain of 5 at 10 MHz, so stage 2 counts more than before. Node 1 carries a 9.9 pF capacitor (70 um square), and the current rises by 0.96 mA. Halving stage 1 should raise the input offset by up to 40%, which was not simulated.

### Decision
Design 3 is not taken into the product, and the present core stays. The output zero cannot follow the output pole over the corners, so design 3 still misses 20% by 40% at ss_cold and 30% at ff_hot. It leaves 1.8 dB over the 30 dB gain row at ff_hot before any extraction, gives up the 40 dB target that keeps the amplifier's share of the centre-frequency error under 1%, and raises the noise by half. The zero error stays open with these three attempts and their best figure, 40% at ss_cold.

## Band bit and the five corners

### Seen
With the band bit and the five sign-off corners, `stages` at (BAND high, code 31) gave a zero error of 20.56% at ss_cold_rc_low, against the 20% row, with xc1 at 73.00/73.00 (`signoff sim`, extracted core, bias and CMFB).

### Cause
The band capacitor lands on the output node, so BAND high, code 31 puts the lowest output pole (17.54 MHz) at the corner with the highest output zero (21.15 MHz, RC low). ss_cold, with RC high, has the lowest zero (14.88 MHz) against its highest pole at BAND low, code 0 (17.19 MHz). The zero over the pole spans 0.866 to 1.206 over the five corners and three settings.

### Attempts
1. xc1 at 74.30/74.30 (3.6% more): the zeros fell by 6%, not 3.5%, because every zero follows p1. ss_cold reached 18.65%, ss_cold_rc_low 14.16%.
2. xc1 at 73.80/73.80 (10.9 pF): ss_cold 16.73% (BAND low, code 0) and ss_cold_rc_low 16.53% (BAND high, code 31). tt gives 6.72%, ff_hot_lv 13.33% and ff_hot_rc_high 7.64%, at the worst of the three settings.

Holding the output capacitance against the band with a capacitor on the outputs switched by the inverted BAND would narrow the spread of the pole, but it loads the outputs at BAND low, where the gain at 10 MHz is set by gm(F3)/C_out, and needs its own switch and keeper. It was not built, because the re-centred xc1 meets the row at every corner and setting.
