# Bias and CMFB drawn with the core

## Failure
The core's own row (`core_gain` in `signoff/core.toml`) simulates the core with its bias and its CMFB. With only the core drawn, the sign-off of kind analog refused the row ("baures_bias, baures_cmfb has no layout yet; met on the schematic"), because a row there must hold on extracted netlists only. The bench could not drop the two blocks either: the core's tail bias and its load gates need them, and no ideal source may stand in for them.

## Fix
`baures_bias` and `baures_cmfb` are drawn as well (`layout/baures_bias.tcl`, `layout/baures_cmfb.tcl`) and signed off in `signoff/core.toml` beside the core, and `signoff/baures.toml` simulates their extractions too.

- CMFB: the error pair is two rows of 18 fingers in the order A B B A A B B A, the second row the other way round, with a dummy at each row end. The mirror is a 2 x 2 common-centroid square. The pair's end dummies touch its tail, so the schematic has them (M26). 64.6 x 109.1 um, 464 fF of wiring.
- Bias: M3/M4 share one row in the order A B B A A B B A with end dummies, M1/M2 share one centre in a row of two-finger units, and the VCM divider is interleaved with a dummy at each end. Off fingers where M1 and M2 meet touch NR, so the schematic has them (MD1). 68.4 x 97.0 um, 351 fF of wiring.
