# CMFB sense coupling

## Failure
With the drawn CMFB the output common-mode excursion through the wake-up rose from 76 mV to 120 mV at tt (row wake_excursion, at most 100 mV), and to 116 mV at ff_hot. The common mode rang at about 16 MHz while the output tails ramped, between 350 and 450 ns.

Runs of the whole-circuit wake-up at tt, each with one block swapped back to its schematic, placed the cause in the CMFB's layout:

| Core | Bias | CMFB | Excursion (mV) |
|---|---|---|---|
| extracted | extracted | extracted | 119.6 |
| extracted | schematic | schematic (before its resistor widths moved) | 74.7 |
| extracted | extracted | schematic (before its resistor widths moved) | 75.6 |
| extracted | schematic | extracted | 120.4 |
| extracted | extracted | schematic (resistor widths moved) | 76.0 |
| extracted | extracted | extracted, 4.7 fF from CMG to SENSE removed by hand | 69.0 |

## Cause
The CMG and SENSE trunks ran side by side at the minimum spacing for about 90 um, which extracted as 11.1 fF. SENSE is a high-impedance node of about 0.35 pF, so some 3% of the load gates' swing reached the error pair's input, in the sense that drives CMG further the same way. During the ramp CMG swings by almost 1 V, and this positive loop took most of the damping out of the common-mode loop.

## Fix
In `layout/baures_cmfb.tcl` the sense trunk now keeps 3 um from CMG's with a grounded metal3 shield between them, and the sense track below the passives runs beside the VSS track rather than beside CMG's. The extracted coupling is 1.4 fF, and the excursion at tt is 75.1 mV.
