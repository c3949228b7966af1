# CMFB wake-up excursion and common-mode spread

## 1. Design

The CMFB error pair is 16/1 in eight fingers and its pfet mirror is 32/1 in four, so its own offset and the mirror's current error stay near 1 mV each. The preset before CMFB_EN comes from one replica sink (8/0.5, half a tail unit, gated from NBIAS with BIAS_EN) into a 4.6/0.5 diode that is the only replica of the output loads. The replica no longer waits for VCM, which rises late and sags while the bank recharges. The error tail is passed from NBIAS by a 0.42/8 device, so it ramps in about 30 ns after CMFB_EN. The measured figures are given in the table below (schematic, code 16).

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| CMFB loop phase margin (deg) | 122.9 | 126.2 | 105.7 | `cmfb_loop` |
| CMFB loop crossover (MHz) | 159 | 122 | 339 | `cmfb_loop` |
| Settled common-mode error, worst of 30 samples (mV) | 8.5 | | | `cm_spread` |
| Power-down supply current (uA) | | | 0.64 | `powerdown` |

## 2. Common mode under mismatch

### Seen
At tt and code 16 the settled output common mode had a sigma of 8.2 mV over 15 seeds (`cm_spread` bench in a scratch copy, 0.7 mV systematic).

### Cause
Each group of devices was given its own mismatch while every other device kept its nominal value, 15 seeds a group. The results are listed below.

| Group | Sigma (mV) |
|---|---|
| CMFB error pair (4/0.3) | 4.8 |
| CMFB mirror (16/0.5) | 3.4 |
| CMFB replica pair and its tail (2/0.3) | 2.4 |
| VCM divider in `baures_bias` | 1.9 |
| CMFB replica diode (3.5/0.5) | 1.4 |
| Amplifier unit pairs | 0.4 |
| Output loads | 0.3 |
| CMFB sense resistors, error tail | under 0.2 |

### Fix
The error pair, mirror and replica were resized as in Section 1. After the resize the error pair, mirror, diode and sink each contribute about 1.1 to 1.5 mV, and over 30 samples the error has a sigma of 3.8 mV and a worst case of 8.5 mV, under the 10 mV row. The VCM divider is now the largest single term outside the CMFB. Its five 1/21 res_high_po units could be drawn at 2/42, which halves that term.

## 3. Output common mode during wake-up

### Seen
From bias_en to READY both outputs fall to about 0.11 V at every corner (excursion 0.92 V at tt, 0.93 V at ss_cold and 0.99 V at ff_hot, from a scratch transient of the resonator with the enables driven through 1 kOhm), against 100 mV.

### Cause
NBIAS rises 12 to 14 ns after bias_en and turns on the 30 output-stage tails (2.5 mA) in about 6 ns. The load gates must first fall about 0.9 V from VDD before the loads conduct, and the CM capacitance of the outputs is only a few pF, so the outputs fall at about 0.5 V/ns as soon as the tails turn on. A replica preset can only follow the tails with a lag of C/gm at the gate node, about 2 pF of load gates and Miller capacitors. Scaling the replica by 2, 4 and 8 (up to 0.8 mA) left the dip at 0.73, 0.67 and 0.64 V. A 1 pF capacitor from BIAS_EN_B that drops the gates to the load threshold at bias_en halved the dip (0.48 V at tt) but lifted the outputs by up to 0.31 V at ff_hot before the tails turned on. It also disturbed the bank plates, so VCM settled later and the error at READY at ss_cold rose to 10.3 mV. The kick was therefore left out. While VCM is still low, any loop that follows VCM also moves the outputs by up to 0.3 V.

### Fix
The row cannot be met from the CMFB alone. The output-stage tails must wait for the CMFB, which needs a change outside this block: the stage-4 and feed-forward-3 tails (or the gates of the planned output cascodes) on their own bias line, released by the CMFB after CMFB_EN through a ramp of a few tens of ns while the loop is closed. The CMFB would then gain one output port for that line. The rows `wake_excursion`, `wake_excursion_code0` and `wake_excursion_code31` stand unmet until then. The slow error-tail ramp removes the 0.22 V step that the larger mirror otherwise caused at CMFB_EN.

## 4. Wake-up at READY

The whole-circuit wake-up figures measured on this revision are listed below (schematic).

| Corner | Code | cm_error_mv | cm_excursion_mv | ready_ns | gain_10m_db | vboost_min_v |
|---|---|---|---|---|---|---|
| tt | 16 | 7.0 | 911 | 450.5 | 46.2 | 3.52 |
| ss_cold | 16 | 9.1 | 891 | 450.7 | 47.8 | 3.36 |
| tt | 0 | 19.1 | 923 | 450.5 | 46.4 | 3.52 |

The error at READY is set mostly by VCM, which is still a few mV low at READY while the bank keepers recharge the off plates. The CMFB follows VCM within 1 mV once settled. At code 16 the error rose from 4.7 to 7.0 mV at tt and from 5.7 to 9.1 mV at ss_cold against the previous CMFB, whose systematic offset happened to offset part of the VCM lag. At code 0 it misses the 10 mV row (19.1 mV, against 13.5 mV before). Holding the keepers at VCM from a reference of their own is expected to remove most of it.

The wake-up benches were not run at ff_hot, nor at ss_cold for code 0, nor at code 31 at all, and the runs outside CI at the crossings were not made for the CMFB.
