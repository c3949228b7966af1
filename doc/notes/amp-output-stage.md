# Amplifier output stage

## Seen
Three faults were met while the output stage of the second amplifier was sized, each in the bench `stages` and its operating point at the three corners.

1. With stage 4 and feed-forward 3 on one pair of cascodes, whose sources sat at 100 uA through 6 kOhm, the stage-4 pairs ran in triode at ss_cold (drain-source voltage 0.09 V under saturation) and the gain of stage 4 fell to a quarter of its tt value. The output zero then missed its pole by 46%.
2. With 384/2 pfet loads the output common mode settled 164 mV below VCM at tt, with the load gates (CMG) at 0.23 V.
3. With 384/1 loads and a diode replica of an eighth of them, the settled output common mode was 20 mV above VCM at tt and moved by 30 mV over the corners.

## Cause
1. Node 3 sits near 1.28 V, so the stage-4 pairs need their drains near 0.6 V, while the cascode sources followed the unit current, which falls to 60 uA at ss_cold.
2. The loads could not carry 1.9 mA a side, so the CMFB ran out of range with its output near ground.
3. The replica diode sees 1.4 V from source to drain and the loads 0.7 V, so channel-length modulation gives them different currents at the same gate voltage. The CMFB loop gain is low with a low-impedance replica on its output, about 25, so the replica must be right to a few percent.

## Fix
1. Stage 4 drives the output directly, because its input sits high enough to keep its pairs in saturation there. Only feed-forward 3 runs through the cascodes. Their gates come from a unit device at VCM on a unit tail, lifted by half a unit current through 5.2 kOhm, plus one cascode finger, so the units' drain headroom follows their own saturation voltage (0.07 to 0.10 V of margin over the corners).
2. The loads are 384/1, whose gates sit at 0.31 to 0.48 V over the corners. The 768/2 alternative carries the same current with half the conductance but four times the gate area, which the wake-up ramp cannot slew (note on the wake-up excursion).
3. A 2.7 kOhm res_high_po drops the replica's drain to about VCM, and the replica is 52/1. The settled output common mode then lies within 5 mV of VCM at every corner in `stages`.

## Output current
At 10 MHz the output current comes from feed-forward 3, whose 40 units carry 1.2 to 2.7 mA a side over the corners, and the three stage-4 units only set the gain ratio of the output zero. In the whole-circuit transient at tt the 10 MHz output is 123 mV differential (bench `wakeup`), about 36 uA peak a side into the network's 0.58 mS, so the output stage runs far from its current limit.
