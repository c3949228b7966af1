# Unit pair

## Choice
Every path of the amplifier is a row of `baures_pair`, so the unit was chosen first, for its gm/Id and its tail headroom. The first unit (2/0.3 in two fingers) ran at a gm/Id of 7 and needed 0.92 V of gate-source voltage at VCM, so its tail copy of the bias diode sat in the linear region at every corner (note on unit tail headroom). Its transconductance then followed the input common mode and not the constant-gm bias, and no gain ratio of the amplifier was fixed.

The unit is now 8/0.5 in four fingers a side, with the 16/0.5 tail as before. At half the tail current each input device runs at the current density of the bias diode (16/0.5 at the full unit current), so its gm follows the bias diode's, which the constant-gm loop ties to 1/R. Its gate-source voltage is 0.1 V lower than the old unit's, which leaves the tail about 0.1 V above its saturation voltage at VCM at every corner.

## Figures
The table gives one input device at its corner's own current from the constant-gm bias (the tail current of a stage-1 unit in the bench `stages`, halved), with the drain at VCM and the gate at VCM. The capacitances are AC figures at 10 MHz with the other terminals at AC ground. R1 is the stage-1 load (res_high_po, W = 1 um, L = 4.934 um at the time; now W = 1.41 um, L = 7.41 um of the same resistance, a width that the kit draws).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drain current (uA) | 45.9 | 30.1 | 67.4 |
| Gate-source voltage (V) | 0.825 | 0.832 | 0.831 |
| gm (mS) | 0.544 | 0.476 | 0.624 |
| gm/Id (1/V) | 11.9 | 15.8 | 9.3 |
| Output conductance (uS) | 4.7 | 3.5 | 6.5 |
| Gate capacitance (fF) | 25.0 | 25.1 | 25.1 |
| Drain capacitance (fF) | 4.6 | 4.9 | 4.2 |
| R1 (kOhm) | 1.98 | 2.17 | 1.76 |
| gm R1 | 1.08 | 1.04 | 1.10 |

The product gm R varies by 6% over the three corners while the current varies by a factor of 2.2. The stage gains of the amplifier (a1 = 6.0, a2 = 4.4, a3 = 1.46 at tt) move by about 3% over the corners in the stage fit, and the drains on each inner node add about 6% to the conductance of its resistor.

The counts were then solved from the cancellation conditions of the four-stage transfer function (Design of a 4th-Order Feed-Forward-Compensated Operational Amplifier for Multi-GHz Sampling Frequency Continuous-Time Bandpass Sigma-Delta Modulators, Section II), as the note on feed-forward zero cancellation records.
