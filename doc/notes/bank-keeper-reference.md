# Keeper reference and the wake-up common mode

## Seen
The whole-circuit wake-up at code 0 gave an output common-mode error of 13.5 mV at READY at tt, against the specification's 10 mV. The same bench read 4.7 mV at code 16, the only code that it ran.

## Cause
Two faults added up. While PD is high the VCM divider is off and the keepers pull every off plate to 0 V. After bias_en the plates were recharged from VCM, which is also the reference of the CMFB, so VCM sagged and the CMFB followed it. At code 0 that is 31 units in each of four banks.

The keepers also could not finish the recharge. They were nfet_g5v0d10v5 devices of 0.42/10 with their gates at VDD. With the source at VCM their threshold, raised by body effect, lies above the 0.72 V of gate drive, and the device measured 7.5 GOhm at VCM at tt and more than 9 GOhm at ss_cold, where the simulator's gmin sets the figure. A plate charged from 0 V stalled near VDD less a threshold and was never held at VCM. The figure of tens of MOhm given for these keepers earlier was wrong.

## Fix
The four banks now take their keeper voltage from KVCM, a divider of their own in `baures_keep`. It uses the same res_high_po units and the same 32/0.25 switch as the VCM divider, so both sit at 0.6 VDD, and it is switched on by PD alone, 50 ns ahead of bias_en. It draws about 50 uA at tt while the macro is on.

The keepers are now thin-oxide nfet_01v8 devices of 0.42/10 with their gates at VDD, from the same kit inverters on the code pins. Without the thick oxide the threshold at KVCM lies near the gate drive, so the keeper conducts at zero drain voltage but stays in weak inversion. No terminal of the keeper goes above VDD, because an off plate sits at KVCM and an on plate at its network node.

Each off plate sits within 0.2 mV of its keeper pin at DC. The operating point below is the keeper of bit 4 in the bank bench (`bank_cap`), with bit 4 off, the keeper pin at 0.6 VDD and the keeper gate at VDD. The last column is the series resistance that the off bit puts on node A at 10 MHz, taken from the real part of the keeper pin's admittance.

| Corner | Pin (V) | Plate - pin (uV) | Vgs (V) | Vth (V) | Id (pA) | 1/gds (MOhm) | Loss at 10 MHz (MOhm) |
|---|---|---|---|---|---|---|---|
| tt | 1.080 | -21 | 0.720 | 0.745 | 3.2 | 6.6 | 6.5 |
| ss_cold | 1.026 | -187 | 0.684 | 0.812 | 2.2 | 87 | 85 |
| ff_hot | 1.134 | -11 | 0.756 | 0.684 | 5.4 | 1.95 | 1.93 |

The drain current is the junction leakage of the plate and the simulator's gmin, which the keeper supplies. The loss stays far above the 50 kOhm that the off bits need to float at 10 MHz and the 200 kOhm that raised f0 when the keepers were on the boost rail. KVCM itself, in an op of one bank with `baures_keep`, is 1.0806 V at tt, 1.0264 V at ss_cold and 1.1345 V at ff_hot.

The trim search was rerun at the three corners. The best code is unchanged (13, 1 and 30), its error is 0.40%, 0.49% and 0.23%, the range is 62.7%, 64.6% and 61.0%, and every corner is monotonic. Power-down current at ff_hot is 0.64 uA, as before, because the divider switch is a 32/0.25 pfet, the length that keeps the bias block's own switch under a nanoampere.

The plates now recharge slowly after power-down and do not disturb the output. At code 0 and tt the bit-4 plate reaches 0.79 V at READY and 0.99 V at 2.2 us, and the last millivolts settle with the keeper's time constant (about 6 us at tt and 80 us at ss_cold). The displacement current that this puts on node A is about 1 uA at READY and falls from there.

## Results
The wake-up bench was run at codes 0, 16 and 31 at the three corners, from scratch copies of the bench that differ only in the code. The table gives the common-mode error at READY against 0.6 VDD.

| Code | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0 | 0.71 | 3.14 | 11.90 |
| 16 | 0.68 | 3.15 | 11.87 |
| 31 | 0.68 | 3.09 | 11.86 |

READY came 450.3 to 450.7 ns after PD fell, the transient gain was 42.2 to 48.0 dB and the lowest boost rail 3.35 to 3.68 V in every run. VCM was within 0.4 mV of 0.6 VDD at READY at every corner, and the error no longer depends on the code.

The row is still missed at ff_hot. What remains is the CMFB's own static error, the output common mode less VCM, which was 0.25 to 0.28 mV at tt, -3.37 to -3.43 mV at ss_cold and 11.55 to 11.60 mV at ff_hot. Before this fix the sag of VCM hid part of it. The unchanged design at code 16 and ff_hot had VCM 6.1 mV low at READY and the output 11.3 mV above VCM, so the bench read 5.2 mV.

With the second amplifier and its CMFB the error at READY is 1.3 to 3.8 mV at every corner and at codes 0, 16 and 31 (`signoff run`, schematic), so the row holds at ff_hot as well.
