# Bias settling on the tail current

## Seen
The bias settling row was judged on the NBIAS voltage. At ss_cold NBIAS entered its 1% band 55 ns after bias_en while the tail current was still 11.7% off. A tail in strong inversion moves its current by about 2/Vov times the relative change of its gate voltage, so a 1% band on NBIAS is about a 10% band on the current.

With the bench changed to judge the current of a tail copy, the whole circuit settles as follows.

| Corner | Tail copy (uA) | Settling after bias_en (ns) | Bias alone (ns) |
|---|---|---|---|
| tt | 93.1 | 251 | 77 |
| ss_cold | 62.4 | 251 | 76 |
| ff_hot | 134.6 | 125 | 73 |

The row's limit of 500 ns holds, but the 100 ns that the wake-up budget gives the bias is missed. The last column is the block bench, where NBIAS drives a lumped 4.9 pF and one real tail, and the bias meets 100 ns at every corner.

## Cause
The bias itself settles in time, and the rest of the wake-up then pushes NBIAS back out of the band. The largest step comes at cmfb_en, 100 ns after bias_en, when the CMFB's error pair turns on. It moves the tail current by 9.3% at tt, 7.0% at ss_cold and 12.4% at ff_hot, and the current is back inside 1% by 150 ns, 182 ns and 125 ns. Before that, the current leaves the band by up to 5% while the outputs climb back from their collapse after bias_en (0.13 V at ss_cold). At release the clamp gate edge dips the outputs by about 18 mV for 1.5 ns, and the tail current follows with a dip of 1.01% at tt and 1.65% at ss_cold, which sets the figure at 251 ns at both corners. At ff_hot that dip is 0.86% and the figure is set by cmfb_en. These steps reach NBIAS through the gate-drain capacitance of the tails and of the CMFB's tail copies.

## Fix
None in the bias block. More capacitance on NBIAS would shrink the steps but slows the bias itself, as the block bench shows.

| Added on NBIAS | Bias alone, tt (ns) | Bias alone, ss_cold (ns) |
|---|---|---|
| none | 77 | 76 |
| 2.5 pF | 115 | 121 |
| 5 pF | 154 | 164 |

The steps come from the CMFB turning on, from the output common-mode collapse between bias_en and cmfb_en and from the clamp release, so the figure should be rerun once the CMFB preset and the amplifier core are revised. The NBIAS port, its level and its current density are unchanged.

## Second amplifier
With the output tails held until cmfb_en and ramped from NBIASO, the whole circuit settles in 169 ns at tt, 252 ns at ss_cold and 160 ns at ff_hot (`signoff run`, schematic). The release edge still sets the figure at ss_cold. The block alone settles in 75 to 87 ns at the four crossings run outside CI (`make crossings`).

## Drawn blocks
With the core, the bias and the CMFB simulated as their extracted layouts (`signoff run signoff/baures.toml`), the tail copy settles 251 ns after bias_en at tt, 251 ns at ss_cold and 159 ns at ff_hot. The figure at tt rose from 169 ns, and is again set by the dip at release.
