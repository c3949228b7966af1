# CMFB DC loop gain

## 1. Design

The error pair (M1, M2, 32/1 on the 200 uA tail) drives two pfet diodes, M19 on MIRROR and M27 on MIRROR_B, both 64/1. M20 (32/1) mirrors the M1 side onto the load gates (CMG). M28 (32.5/1) mirrors the M2 side into an nfet mirror, whose output sinks from CMG. Each side therefore reaches CMG at half its current, and CMG carries no pair drain. The nfet mirror is 32/1 under 128/0.5, both with their gates on MIRROR_N, so that the lower device sits near 85 mV at either drain voltage.

The replica (M7, R3, M5) presets CMG from CMFB_EN to RELEASE as before. At RELEASE two nfet switches of 20/0.15 (M31 in series with R3, M32 at the drain of M5) take it off CMG. Their gates come from an inverter on RELEASE, and they have about 1.3 V of gate drive because CMG sits between 0.26 and 0.57 V. The trickle sink M25 is switched off with M5, since 1 uA left on CMG would be an offset of about 1.5 mV. After RELEASE the replica draws no current.

## 2. Loop gain with the replica on CMG

### Seen

Bench `cmfb_loop` gave a DC loop gain of 8.9 to 23.2 dB on the extracted CMFB (8.9 dB at ff_hot_lv, 14.2 dB at ss_cold_rc_low), against the 30 dB that the common-mode budget needs.

### Cause

The replica is a diode on CMG of about 1/gm = 770 Ohm at tt, which sets CMG's impedance.

### Attempts

1. The replica removed from CMG, with M20 at 64/1 (scratch copy of the deck, schematic): 34.3 dB at tt, 23.5 dB at ss_cold_rc_low and 17.5 dB at ff_hot_lv. CMG sits at 0.26 to 0.41 V, while the pair's tail is at 0.14 to 0.22 V, so M2 is in triode (gds of 725 uS against a gm of 1.05 mS at ff_hot_lv). A pair drain on CMG stays in triode whenever CMG is below VCM minus a threshold, whatever the pair's size.
2. Both pair drains on pfet diodes and both sides mirrored onto CMG (scratch copies, schematic): 37 to 56 dB with 1:1 mirrors and a phase margin of 53 to 56 deg. With the output mirrors at half the current the margin rose to 60 to 73 deg.
3. The first drawn version halved the current in the pfet mirror and again in the nfet mirror, so the M2 side reached CMG at a quarter of its current. The outputs settled 97 mV low (`cmfb_loop` and `cm_spread`, extracted).
4. With the nfet mirror at 1:1 the static error was -11.3 to -0.3 mV (schematic, `cmfb_loop` operating point). The pfet outputs had fingers of 4 um against the diodes' 8 um, which made them 9 to 11% strong, and the nfet output at CMG sat 0.5 V below its diode. Equal finger widths, the stacked nfet mirror and 1.6% more width in M28 brought the static error to the values in Section 3.

### Fix

The design of Section 1. Its figures on the extracted CMFB are given below (`signoff sim signoff/baures.toml cmfb_loop`). The static error is the output common mode against 0.6 VDD at the bench's operating point.

| Corner | DC gain (dB) | Crossover (MHz) | Phase margin (deg) | Static error (mV) |
|---|---|---|---|---|
| tt | 61.8 | 34.6 | 59.6 | 0.1 |
| ss_cold | 63.5 | 31.5 | 63.1 | -0.9 |
| ff_hot_lv | 48.5 | 26.4 | 55.3 | -2.4 |
| ss_cold_rc_low | 55.1 | 30.8 | 52.5 | -3.7 |
| ff_hot_rc_high | 64.5 | 35.2 | 66.5 | 3.1 |

The first CMFB crossed at 19 to 45 MHz with 100 to 116 deg of margin. The replica's 1/gm at CMG had put a pole near the crossover, and CMG is now a dominant pole far below it, so the margin is lower although the crossover is much the same.

The worst of 30 samples of `cm_spread` (extracted) is 4.6 mV at tt, 8.1 mV at ss_cold_rc_low and 6.8 mV at ff_hot_lv, with a sigma of 1.8 to 1.9 mV, against 3.0 mV for the first CMFB at tt.

## 3. Wake-up at release

### Seen

Bench `wakeup` (extracted, code 16) gave an error of 7.9 mV at READY at tt and 6.3 mV at ff_hot_lv, and excursions of 112 mV and 183 mV, against 100 mV. At tt the output common mode stays within 15 mV of VCM from CMFB_EN until release. At the release edge it steps to -57 mV, falls to -123 mV about 20 ns later and rings near 33 MHz (+92, -61 mV) before a tail of about 60 ns, which is still 7.5 mV low at READY. At ff_hot_lv the largest excursion (-170 mV) comes 20 ns before release, at the end of the output-tail ramp, and release adds +108 and -95 mV.

### Cause

Before release the error amplifier's output current flows into the replica's low impedance. At release this current lands on the 6 pF of CMG until the loop has reversed it. The error amplifier also reaches CMG with half the pair's current, which halves the loop gain before release, so the output-tail ramp at ff_hot_lv is tracked less closely than in the first CMFB.

### Attempts

1. M5 kept on after release and steered to VDD by a 5/0.15 nfet follower, so that its gate charge stays on NBIASO: 7.6 and 6.0 mV at READY, 124 and 184 mV excursion at tt and ff_hot_lv. The slow tail does not come from NBIASO, and the device was removed.

2. One switch (M31) between CMG and a node that joins the replica's gate, R3 and its sink, so that at release the replica stays a diode on its own sink and no node of it moves. The replica's gate charge stays off CMG. 147 and 194 mV (tt and ff_hot_lv, extracted, `signoff sim`).
3. As 2, with the pfet mirror outputs at the diodes' full width (64/1 and 65/1) and the switch gate discharged by a 0.42/20 device into 0.2 pF, about 50 ns: 70.5 and 178 mV. The operating point of `cmfb_loop` then failed at ss_cold and ss_cold_rc_low, with the 0.42/20 device (a run with 1/0.15 in its place converged).
4. As 2 and 3 with half mirrors, and the error tail enabled at RELEASE instead of CMFB_EN, so that the replica alone presets CMG during the output-tail ramp: 560 and 515 mV. The replica alone does not hold the outputs.
5. With a slow release (as 3), half mirrors, and on the schematic: the replica at twice its size (103/1 on a 86/0.5 sink, R3 halved) gave 148 and 169 mV; the CMG-to-output capacitors doubled to 0.4 pF gave 203 and 213 mV; both together 163 and 186 mV.
6. A run with CMG, the replica's node, the mirrors and the sense node saved (ff_hot_lv, schematic) showed that CMG sits near 1.3 V while the output tails ramp, where the nfet switch M31 (gate at 1.71 V) does not conduct. The replica is then off CMG until CMG has fallen below about 1 V, 20 ns before release, and the outputs dip by 190 mV and overshoot by 130 mV as it takes hold. A 20/0.15 pfet (M32, gate on RELEASE) now stands beside M31. It gave 139 and 197 mV (extracted, with the slow release of attempt 3), so the switch is not the whole cause.

### Status
The design kept attempt 2 with the pfet switch of attempt 6 and the fast release inverter, whose `cmfb_loop` converges at every corner. The sign-off run of that design (bce714e, extracted) missed `wake_cm` at ss_cold (61.1 mV at READY) and ss_cold_rc_low (11.2 mV), and every excursion row (88 to 223 mV). Section 4 follows the cause to the output tails' ramp.

## 4. Output tails at their knee

### Seen
Scratch copies of the `wakeup` deck saved CMG, NBIASO, the replica's node, the three mirror nodes, the sense node and the error tail (BAND low, code 16, extracted core and bias, the CMFB as extracted and then as its schematic). At ss_cold NBIASO rose from 0 V at about 3 V/us and was still below 0.75 V at 600 ns. The output tails passed their threshold 70 ns after release: CMG fell from 1.13 to 0.5 V in about 60 ns, and the outputs dipped by 164 mV and rang, still 61 mV off when READY rose (extracted CMFB). At ff_hot_lv the same knee came 20 ns before release (NBIASO near 0.5 V), with a dip of 194 mV. The error pair's mirrors and the nfet mirror only began to conduct 40 to 70 ns after CMFB_EN, because the error tail's gate charged through the 0.42/8 pass device.

### Cause
NBIASO ramps at a fixed rate from 0 V, so it spends 100 to 250 ns below the output tails' threshold (about 0.45 V at ff_hot_lv, 0.65 V at ss_cold) and then crosses their overdrive of 0.15 to 0.3 V in about 50 ns. The loads' current goes with the square of their gate drive, so CMG moves most of its 0.6 to 0.9 V while the tails' current is still small, and it must move it within the knee. CMG carries 6 pF of load gates; the error amplifier reaches it with at most 100 uA a side, and the replica with its sink's share of the tails' current, which is small at the knee. Where the knee lands depends on the corner: after release at ss_cold, where the loop alone follows it, and before release at the fast corners.

### Attempts
Figures are the largest excursion from BIAS_EN to READY and the error at READY, from scratch copies of the `wakeup` deck with the CMFB as a schematic and the rest extracted, BAND low, code 16 unless named.

7. A trickle of 1/76 of the ramp current on NBIASO from BIAS_EN, the ramp switched at CMFB_EN, and 3.5 or 7 pF of MIM on NBIASO to halve the ramp rate: 29 mV at ss_cold and 52 mV at ff_hot_lv, but only because NBIASO was still 0.1 V short of its final value at 800 ns at ss_cold, so the knee came after READY. The trickle alone (without the capacitor) gave 204 and 208 mV.
8. A precharge of NBIASO from BIAS_EN to CMFB_EN by four times the ramp current into an 69/0.5 limiter diode, the ramp mirror and diode at L = 4: 29 and 130 mV. The precharge device shared the ramp mirror's gate, whose node then took 50 ns to settle at ss_cold, so NBIASO was still at 0.2 V at CMFB_EN. With its own 22 uA mirror, NBIASO stopped above the tails' threshold: 350 and 584 mV.
9. The error tail's pass device at 1/0.5, so the tail is on within a few ns of CMFB_EN, with 11 uA of precharge into a 160/0.5 limiter: 31 mV at ss_cold, 195 mV at ff_hot_lv, where NBIASO stopped at 0.46 V and the tails already conducted before CMFB_EN. A low-threshold 40/0.5 limiter stopped it at 0.49 V: 101 and 307 mV.
10. 5.5 uA of precharge into a 320/0.5 limiter, with the ramp mirror and diode at L = 2, 2.5, 3 and 4. L = 2.5 gave 53 to 61 mV at tt, ss_cold, ff_hot_lv and ss_cold_rc_low with 4.5 to 7.4 mV at READY, but 160 mV at ff_hot_rc_high, where the error amplifier started from zero current and the outputs rang at 25 MHz. L = 4 left NBIASO short of its final value at READY at ss_cold (10.1 mV at READY with L = 3).
11. As 10 with L = 2.5, and a standing part of the error tail on NBIAS from BIAS_EN, so the mirrors are biased when CMFB_EN brings the rest. A sixteenth of the tail gave 84.7 mV at ff_hot_rc_high and at most 80 mV elsewhere except ss_cold at BAND low, code 0 (127.9 mV) and ff_hot_rc_high at BAND high, code 31 (116.5 mV). A quarter gave 79.3, 134.7 and 103.1 mV at those three, and a half 79.3, 135.6 and 93.4 mV.
12. Variants of 11 (a quarter standing): 11 or 22 uA of precharge (152 to 374 mV at the three); a ramp twice or 1.5 times as fast, which moved the knee before release at ss_cold but too fast for the replica and the loop (236 to 293 mV at ss_cold, BAND low, code 0); an nfet follower precharging NBIASO to a two-diode reference in place of the limiter (146 to 595 mV); the mirrors onto CMG at the diodes' full width, for twice the slew current (209 and 260 mV, 125 mV at tt); the error tail at 300 uA (112, 147 and 70 mV at ss_cold at code 0, ff_hot_rc_high at code 31 and ff_hot_lv).

### Fix
Attempt 11 with a quarter of the error tail standing: M46 (16/0.5 on NBIAS) beside M3 (48/0.5 on GATE_A), M9 at 1/0.5, the ramp mirror M23 and diode M24 at 8/2.5 and 1.92/2.5, and the precharge M41 to M45 with the limiter M39 (320/0.5) and its switch M40. M13 is gone: the limiter, on NBIASO until CMFB_EN, holds it low in power-down. The CMFB was redrawn, and DRC and LVS pass (`signoff run signoff/core.toml --only drc,lvs`).

Its figures from one `signoff run signoff/baures.toml` on 3c9f11f (core, bias and CMFB extracted) are below: the largest excursion from BIAS_EN to READY and the error at READY, at BAND low, code 0 / BAND low, code 16 / BAND high, code 31.

| Corner | Excursion (mV) | Error at READY (mV) | CMFB DC gain (dB) | CMFB phase margin (deg) |
|---|---|---|---|---|
| tt | 115.3 / 73.6 / 53.8 | 5.2 / 5.2 / 5.0 | 62.8 | 60.1 |
| ss_cold | 155.6 / 70.8 / 55.5 | 7.7 / 8.0 / 7.7 | 64.9 | 63.9 |
| ff_hot_lv | 47.1 / 50.2 / 62.5 | 4.9 / 4.8 / 4.7 | 50.2 | 56.5 |
| ss_cold_rc_low | 103.2 / 74.5 / 44.5 | 7.4 / 7.3 / 7.1 | 57.5 | 53.4 |
| ff_hot_rc_high | 60.0 / 79.3 / 98.3 | 1.0 / 1.0 / 0.9 | 65.0 | 66.8 |

The worst of 30 samples of `cm_spread` is 4.4 mV at tt, 7.0 mV at ss_cold_rc_low and 6.0 mV at ff_hot_lv. The power-down current is 0.64 uA at ff_hot_rc_high: with CMFB_EN low the limiter diode holds NBIASO near ground.

The waveforms of these runs were read. At ss_cold and ss_cold_rc_low at BAND low, code 0 the output tails still pass their knee 10 to 80 ns after release: the outputs dip by up to 142 mV and overshoot by 156 mV at ss_cold, and are within 10 mV from about 520 ns. At ff_hot_rc_high the largest swing is the loop taking hold at CMFB_EN (-90 and +117 mV at BAND high, code 31), after the precharge has let the outputs sink by about 40 mV. At ss_cold_rc_low the knee comes just before release at BAND low, code 0 (-103 and +88 mV) and does not show at BAND high, code 31 (within 50 mV). At ff_hot_lv the outputs stay within 50 mV at both end settings, and the common mode is flat from READY on. At ss_cold_rc_low, BAND high, code 31 the 10 MHz tone builds up over about 1 us after it starts at 700 ns, since the resonator sits near 10 MHz there with its full Q; it still grows by about a fifth over the gain row's window (1.2 to 2.2 us), whose figure is the ratio of the output to node B, which grow together. In a scratch copy with the CMFB as its schematic NBIASO was still rising at READY at ss_cold (0.65 of 0.76 V), so the output tails reach their full current after READY there; the error at READY holds.

### Status
Every error at READY is met at the five corners and three settings, and so is the excursion at BAND low, code 16 (79.3 mV at most, 20.7 mV to spare) and at BAND high, code 31 (98.3 mV at ff_hot_rc_high, 1.7 mV to spare, short of the 15 mV that the wake-up should keep). The excursion at BAND low, code 0 is missed at tt, ss_cold and ss_cold_rc_low and stays in `signoff/pending` with its best figure after the twelve attempts above. What is left is the knee after release at the slow corners, which the loop alone must slew: attempts 11 and 12 show that moving the knee earlier with a faster ramp makes it too fast for the replica, and that more slew current on CMG costs the loop's margin.
