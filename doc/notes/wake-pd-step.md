# Output common mode at the fall of PD

## Seen
Reading the output common mode of the fifteen whole-circuit runs of the sign-off on a43aea0 (extracted core, bias and CMFB), the outputs rise 50 to 70 mV above VCM within 15 ns of PD falling, about 50 ns before bias_en, and the pump's first edges add another 20 mV. On the runs' 2 ns grid the largest excursion between the fall of PD and bias_en is 95.9 mV (ff_hot_rc_high, BAND high, code 31) and 94.1 mV (ff_hot_rc_high, BAND low, code 16). The excursion rows began at bias_en, so no row measured it.

## Cause
PD alone enables KVCM, the keepers' reference, which rises from 0 to 0.7 V in 20 ns (a scratch run of `wakeup` at tt saving KVCM, node A and the outputs). Its step couples through the keepers onto the off plates and through the banks onto nodes A and B and the outputs, which only the load resistors hold while the output tails are off. The boost rail's rise from the first gated clock edge couples in the same way through the switch gates.

## Fix
The excursion rows now run from the fall of PD to READY, because the DAC and the next resonator see the outputs from then on. The circuit is unchanged. In the sign-off on a639553 the rows read 94.4 mV at BAND low, code 16 (80.2 mV from bias_en on a43aea0) and 98.3 mV at BAND high, code 31, both at ff_hot_rc_high, so the step stays inside the rows' 100 mV at every corner and setting, but it leaves less than the 15 mV that the wake-up is meant to keep, which stands open in `signoff/pending`.
