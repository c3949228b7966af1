# Keeper loss on node A

## Seen
The first trim search at tt gave a centre frequency that was not monotonic in the code: 9.97 MHz at code 15 and 10.01 MHz at code 16, with short steps at every transition of bits 3 and 4. Code 0 sat at 13.3 MHz against about 12.7 MHz expected from the bank's capacitance.

## Cause
The keepers were driven from the boost rail and measured about 200 kOhm. An off bit hangs from node A through its own capacitor, and for bit 4 (768 fF, 21 kOhm at 10 MHz) the keeper in series is mostly resistive. Each off bit 4 put about 6 uS of loss on node A in each bank, which raised the centre frequency by about 1.7% at every code that left bit 4 off. The bank alone, measured plate to plate, was linear, so its own bench did not show this.

## Fix
The keeper gates are driven at VDD from a kit inverter on each code pin, not from the level shifters. With about 0.7 V of gate drive the 0.42/10 keepers sit in weak inversion, which was taken then to hold an off bit at VCM at DC. The note on the keeper reference shows that those thick-oxide keepers measured gigaohms and did not. The trim search at tt is now monotonic, code 0 lies at 12.72 MHz and the largest step is 1.9%.
