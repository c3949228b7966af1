# Model centre frequency at the high codes of ff_hot

## Seen
The real-number model's loaded gain at 10 MHz and code 16 agrees with the transistors within 0.19 dB at every corner, but its centre frequency sits below theirs at every code. The gap grows with the frequency, from 0.28% at ss_cold and code 31 (6.2 MHz) to 1.28% at ff_hot and code 0 (15.6 MHz). Six codes of ff_hot miss the 1% that the model sweep table holds them to (`make model_sweep`, core, bias and CMFB extracted).

## Cause
The model takes the amplifier's input admittance at node B as one capacitance and one conductance, measured at 10 MHz. Part of that capacitance is the Miller share of the gate-drain capacitance of the 50 input units, and the share that stage 1 multiplies falls above the 4.9 MHz pole of node 1. The amplifier alone at ff_hot gives the following input capacitance of each side (the model bench's own deck, swept over frequency).

| Frequency (MHz) | 6 | 8.5 | 11 | 13.5 | 16 |
|---|---|---|---|---|---|
| Input capacitance (pF) | 2.85 | 2.51 | 2.32 | 2.21 | 2.13 |

The model holds 2.39 pF, so above 10 MHz it puts up to 0.25 pF too much on node B, against about 5.3 pF of C2 and wiring, and below 10 MHz too little.

## Fix
None yet. The gain row is taken at 10 MHz, where the model's admittance is exact, and the trim search on the model picks the same code as on the transistors at tt and ss_cold and the neighbouring code at ff_hot. A Miller capacitance from node B to the model's own node 1, fitted on the same sweep, would follow the frequency. The misses stay listed in the table.
