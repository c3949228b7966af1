# Core array layout

## Design
The core is 57 copies of one unit cell, `baures_core_unit`: the pair row (nf 10, 2 um fingers, dummy AA BBBB AA dummy with shared tails) above its tail (nf 4, 4 um fingers). Each row of units is one node. Row buses on metal2 run to metal3 trunks, P nets on the left and N nets on the right, so the two halves of every node are routed as mirror images. The unit cell is not named `baures_pair`, so netgen flattens it and compares it with the schematic's `baures_pair` instances, whose subcircuit `signoff/core.toml` lists as a schematic-only cell.

## Failures met
Each of these was seen in Magic's own DRC or in the sign-off, and is fixed in `layout/baures_core.tcl`.

1. Overlapping rings. The pair and the tail were first drawn with full guard rings, which shared an edge. Magic refuses diffusion that partly overlaps between sibling cells ("This layer can't abut or partially overlap between subcells", four errors in every unit). The pair is now drawn without the bottom side of its ring (`gbc 0`), and the tail's top side serves both.
2. Via enclosure across the hierarchy. A via1 on a source or drain stripe found its metal1 only in the generated device cell, which Magic does not count for via.5a and met2.5 (5,944 and 456 errors in the first array). Every via now carries its own metal, 0.03 um past the cut's box in one direction.
3. Contact enclosure at the strip ends. The mcon column on each tail ring side ended 0.015 um inside its metal1 strip (met1.4, 114 errors). The strips now run 0.065 um past the last contact.
4. A rail shorted to the nodes. In the channel above the array, each pin of a resistor part dropped on metal3 at its own centre, and the VDD and node pins at a part's edge share the same x. The first full core extracted VDD shorted to all six node nets. A rail now drops once, outside the part's left edge.

## Figures
`signoff run signoff/core.toml`, extracted layout: core 32,454 um2 with 2,601 fF of wiring capacitance, DRC clean in the KLayout deck and in Magic, LVS matched.

## Simulation time
Magic extracts every gate finger as a device of its own, 989 in the core against 238 in its schematic. With the core extracted in this way, one run of the whole-circuit wake-up bench at tt took 12.7 minutes, and the nine wake-up runs alone would have taken CI past its 30 minutes. `scripts/merge_fingers.tcl` now merges parallel fingers of one model, gate, body, length and width between the same two nets into one device with nf fingers, as the schematics write them, and adds up their junction areas. The configurations simulate these netlists (`make extracted`, key `extracted`), which keep every capacitor of the extraction. The core drops to 238 devices, the CMFB from 100 to 20 and the bias from 66 to 21. On `loaded_ac` at tt the merged netlist gives 34.601 dB and 108.64 deg against 34.602 dB and 108.66 deg for the unmerged one. The bench took 78 s with the core alone extracted and unmerged, and 34 s with all three blocks merged.
