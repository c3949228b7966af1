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
The excursion rows stay unmet and are listed in `signoff/pending` with these attempts. The design keeps attempt 2 with the pfet switch of attempt 6 and the fast release inverter, whose `cmfb_loop` converges at every corner. The DC gain, the common-mode error at READY and the spread under mismatch hold. The dip before release follows the output tails' turn-on, which the half-current mirrors track less closely than the first CMFB's direct pair drain; the next attempt is a replica preset whose CMG stays within reach of the switches through the whole ramp.
