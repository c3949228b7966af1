# Resistor widths for layout

## Failure
The schematics named `sky130_fd_pr__res_high_po` at widths of 1 um and 2 um, which the kit cannot draw: its generators exist only for 0.35, 0.69, 1.41, 2.85 and 5.73 um. The extracted netlist carries the drawn width, so a resistor drawn at another width than the schematic's would simulate at a different value. LVS compares only the length.

## Fix
Every drawn resistor moved to a generator width, with its length set so that the resistance at tt and 27 C is unchanged (ngspice, the kit's models as signoff includes them, one thread).

| Block | Resistor | Was (W/L, um) | Now (W/L, um) | Resistance at tt (Ohm) |
|---|---|---|---|---|
| Core | R1 (node 1) | 1/4.934 | 1.41/7.41 | 1943.4 |
| Core | R2, R3 (nodes 2, 3) | 1/7.401 | 1.41/10.89 | 2726.0 |
| Core | RS (cascode bias) | 1/14.803 | 1.41/21.32 | 5188.0 |
| CMFB | R1, R2 (sense) | 1/314 | 0.69/216.24 | 102,370 |
| CMFB | R3 (replica drop) | 1/6.7 | 1.41/9.89 | 2555.6 |
| Bias | RB1 to RB3 (divider) | 2/42.5 | 2.85/61.08 | 7100.3 |
| Bias | RT1, RT2 (divider) | 2/41.9 | 2.85/60.22 | 7002.3 |
| Bias | R1 | 2/3.5 | 2.85/5.49 | 768.5 |

The divider moved up to 2.85 um rather than down to 1.41 um, to keep its area for matching. The CMFB's sense resistors are drawn as six segments in series each, and the five extra resistor heads make each chain about 2.6% high in the extracted netlist (105.0 kOhm). Both sides move together, so the sensed common mode does not move.

The cmfb_loop bench at tt moved from 99.1 deg and 47.8 MHz to 99.1 deg and 52.0 MHz with the narrower sense resistors, whose smaller area loads the sense node less. The settling time of bias_start at tt stayed at 166.7 ns.
