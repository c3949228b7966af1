# Loop phase at the notch

## Seen
With the loop bench sweeping 4 to 25 MHz in 10 kHz steps, the loaded resonator loop at ss_cold_rc_low, BAND high, code 31 had 44.6 deg of phase margin, against the specification's 45 deg, on the circuits of da3bde6 (extracted core, bias and CMFB). The loop gain fell to 0.55 at 10.24 MHz and crossed unity at 9.88 and 10.64 MHz, and the phase at the lower crossing was -135.4 deg. The bench's first sweep, 40 points a decade, put its samples beside that crossing at 9.45 and 10.01 MHz, where the phase bends from -151 to -122 deg, and the linear interpolation of `scripts/loop_margins.tcl` read 49.4 deg. The worst of the three settings, read on the fine sweep, was 54.4, 52.3, 48.7, 44.6 and 69.2 deg at tt, ss_cold, ff_hot_lv, ss_cold_rc_low and ff_hot_rc_high.

## Cause
The network keeps a little passive damping, so the loop gain at the centre frequency is the amplifier's gain there times a small feedback factor. At every corner and setting it dips below unity (0.55 to 0.94 on the fine sweep), and the loop crosses unity twice near the centre frequency. The margin at the lower crossing is the phase that the amplifier and the network's load leave there, plus the little that the notch's zeros have added so close to its edge. The amplifier's phase at 10 MHz was -68 deg at ss_cold_rc_low, BAND high, code 31: -63 deg from node 1's pole at 5.0 MHz, and about 5 deg from the output zero 18% above its pole and the node-3 zero 11% above its pole.

Scaling the loop gain of that setting by 1.2 raised the margin to 52.2 deg, and adding 3 deg to its phase raised it to 47.6 deg. The gain at 10 MHz could only come from more feed-forward 3 units, which would move the output current, the loads, the CMFB's replica and the wake-up, and more passive damping from a longer Rq would lower the resonator's Q. The phase came instead from node 1: above p1 stage 1 acts as gm/C, which sets the inner zeros, so a shorter load on node 1 raises p1 and lowers the DC gain without moving the zeros much.

## Fix
Node 1's load went from 1.98 to 1.09 kOhm (a1 from 5.8 to 3.5), which raised p1 to 5.4 MHz at tt and 7.3 MHz at ss_cold_rc_low. The node capacitors were then solved again on a model of the stage fit's numerator (a scratch calculation, not kept in the project), with the fit's gains and poles at the five corners and three settings, for the least worst zero error: xc1 13.3 pF (81.46 um square), xc2 0.42 pF (14.32 um) and xc3 0.61 pF (17.24 um). With node 1 higher, stage 2's tails leave their knee and draw about 5% more, which took node 2 30 mV lower at ff_hot_lv and left stage 3's tail 25.0 mV of headroom at ss, 85 C, 1.71 V with the passives low (51.8 mV before, in an operating point of the loop bench). Node 2's load was therefore cut 5% (L from 10.89 to 10.25 um), which gives 51.2 mV there.

At the three crossings outside CI (`signoff sim benches/crossings/crossings.toml loop` and `stages`) the loop keeps 57.0, 52.9 and 63.4 deg at ff, 85 C, 1.89 V and ss, 85 C, 1.71 V with the passives low and ss, -40 C, 1.89 V with them high, and the worst zero error is 18.1%, at ss, 85 C.

The table gives the worst of the three settings and the worst zero error at each corner, from `signoff sim signoff/baures.toml loop` and `stages` (extracted, fine sweep).

| Figure | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| Loop phase margin, da3bde6 (deg) | 54.4 | 52.3 | 48.7 | 44.6 | 69.2 |
| Loop phase margin, fixed (deg) | 59.0 | 57.2 | 54.5 | 50.7 | 69.7 |
| p1, fixed (MHz) | 5.45 | 4.43 | 6.90 | 7.29 | 4.20 |
| Worst zero error, fixed (%) | 8.1 | 17.5 | 13.3 | 17.2 | 13.0 |

## Attempts
Each was drawn, extracted and run with `loop` and `stages` at the corners named.

1. Node 1's load at 1.66 kOhm (L = 5.93 um) alone: 47.4 deg at ss_cold_rc_low, but the output zero rose to 22.0 MHz and the zero error to 27.7%.
2. At 1.19 kOhm (L = 3.79 um) alone: 52.9 deg, and a zero error of 52.5%.
3. The same with xc1 at 84.0 um to pull the output zero back: 50.1 deg, but the node-3 zero moved to 75 MHz against a pole of 58 MHz (29.9%).
4. 1.09 kOhm with the three capacitors solved on the model (81.87, 14.28 and 15.99 um): 51.1 deg and 17.7% at the five corners, and in the spec group every row held where it was met, but stage 3's tails lost the headroom given above.
5. Node 2's load at 10.36 um, with xc2 and xc3 solved for it twice: 50.7 and 50.5 deg, with zero errors of 18.9% and 17.3%, but stage 3's tail was still 5 mV short of its old headroom. At 10.25 um the capacitors were solved twice more, and the second solution is the fix.
