# Clock cells in the stock flow

## Seen
In the first runs of baures_seq through the stock OpenROAD flow for sky130hd, the kit's clock cells did not survive as drawn in the RTL. Each row below is one configuration, judged on the routed database at the slow corner with extracted parasitics.

| Configuration | Result |
|---|---|
| Port buffers on, no protection | a clkdlybuf4s15_1 port buffer drives CLKG, with a 3.93 ns slew against 1.5 ns and 0.20 pF against its 0.08 pF limit |
| clkbuf_4 marked dont_touch | clock tree synthesis stops with ODB-0370 |
| Clock gate marked dont_touch, port buffers off | timing is clean, but the gate's VPWR, VGND, VPB and VNB pins are on no net (ODB-0383) |
| Port buffers off, no protection | clkbuf_4 is removed, and the gate's GCLK drives CLKG alone with a 4.14 ns slew and 0.21 pF against 0.08 pF |

## Cause
The flow's buffer removal treats clkbuf_4 as a plain buffer. The tree builder has to reconnect the input of clkbuf_4, which it reaches as a sink of the gated clock, and dont_touch forbids that. dont_touch on an instance also blocks global_connect at its supply pins. The port buffer that the flow picks on this platform is a delay cell that cannot drive the boost pump's load.

## Fix
The flow script marks the net CLKG dont_touch before floorplanning, which keeps clkbuf_4 and leaves its input free for the tree builder. DONT_USE_CELLS bars sky130_fd_sc_hd__dlclkp_2 and dlclkp_4, the only cells that share the gate's footprint, so the resizer cannot swap the gate. Port buffers are off (DONT_BUFFER_PORTS = 1). The layout check in scripts/seq_flow_check.tcl reads the gate's cell and counts open supply pins, so the script fails on a swapped gate and counts every open supply pin as a violation.
