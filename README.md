# Baures

Baures is a SKY130 hard macro that forms the first resonator of a continuous-time bandpass sigma-delta modulator. It is centred at 10 MHz for a 40 MHz sampling clock and runs from 1.8 V (1.71 to 1.89 V, -40 to 85 C). The resonator is a fully differential Deliyannis-Friend single-amplifier biquad around a four-stage amplifier with nested feed-forward compensation. A 5-bit binary MIM bank tunes its centre frequency, a continuous-time CMFB holds the output common mode, a constant-gm block biases every stage, and a SystemVerilog sequencer brings the macro out of power-down.

## 1. Design

The block diagram below shows one half of the resonator and the blocks around it. The other half is its mirror image, and Rq of each half returns to the opposite output.

```
            SUMP/SUMN (node A, DAC resistors)              OUTP/OUTN -> Rin2 of resonator 2
 INP --R1--+--------C1 (bank)---------------+-----------+
           |                                |           |
           +--C2 (bank)--+-- B --[ AMP ]----+ out       |
           |             |   +----R2--------+           |
           +--Rq-- opposite output (Q enhancement)      |
  bias <- PD, bias_en     CMFB <- cmfb_en     clamp <- release     boost <- gated CLK
  sequencer (CLK gated by PD) --> bias_en, cmfb_en, release, READY
```

The blocks are listed in the following table. Leaf cells are xschem schematics, and the levels above them are SPICE subcircuits. The core, the bias and the CMFB are also drawn, each by a Magic Tcl script (section 5).

| Block | Source | Function |
|---|---|---|
| `baures_pair` | `xschem/baures_pair.sch` | Unit nfet_01v8 pair (W = 8 um, L = 0.5 um a side) with its own 100 uA tail and its end dummies |
| `baures_core` | `spice/baures_core.spice`, `layout/baures_core.tcl` | Four-stage feed-forward amplifier, 57 unit pairs, output cascodes and loads |
| `baures_cmfb` | `xschem/baures_cmfb.sch`, `layout/baures_cmfb.tcl` | Output common-mode loop, and the output tails' bias (NBIASO), released at cmfb_en with a replica of the output stage |
| `baures_bias` | `xschem/baures_bias.sch`, `layout/baures_bias.tcl` | Constant-gm reference with start-up, and the 0.6 VDD common-mode divider |
| `baures_clamp` | `xschem/baures_clamp.sch` | Thick-oxide switch across the outputs until release |
| `baures_network` | `xschem/baures_network.sch` | R1, R2 (10 kOhm) and Rq (5.2 kOhm) of both halves, res_high_po |
| `baures_bank` | `xschem/baures_bank.sch` | 2.44 pF fixed plus 31 units of 49.6 fF, thick-oxide switches, thin-oxide keepers |
| `baures_keep` | `xschem/baures_keep.sch` | Gated 0.6 VDD divider (KVCM) that holds the off plates of the banks |
| `baures_boost` | `xschem/baures_boost.sch` | Charge pump on the gated clock, about 2 VDD |
| `baures_shift` | `xschem/baures_shift.sch` | Thick-oxide level shifter to the boost rail |
| `baures_seq` | `rtl/baures_seq.sv` | Wake-up sequencer, synthesised to sky130_fd_sc_hd cells |
| `baures_resonator` | `spice/baures_resonator.spice` | Network, the four banks, their level shifters and keepers |
| `baures_analog` | `spice/baures_analog.spice` | Resonator with amplifier, bias, clamp and the keepers' reference |
| `baures` | `spice/baures.spice` | Top level |

The amplifier's main path has 6, 3, 1 and 3 units in its four stages, and its feed-forward paths have 1, 3 and 40 units. Node 1 is the slow node (4.0 MHz at tt), and each feed-forward zero sits on the pole of the node that its path drives: every inner node is a res_high_po load and a MIM capacitor, and every gain is a unit gm, tied to 1/R by the constant-gm bias, times a load. Feed-forward 3 drives the outputs through nfet cascodes, so the network sets the output's conductance, and the loop crosses unity near 1 GHz. Stage 4 and feed-forward 3 take their tail bias from NBIASO, which the CMFB releases at cmfb_en and ramps over about 200 ns, so the output common mode holds through the wake-up.

Every node of the network sits at 0.6 VDD, where no thin-oxide switch turns on, so the bank switches and the clamp are nfet_g5v0d10v5 devices on the boost rail. The bank keepers are thin-oxide devices with their gates at VDD. They sit in weak inversion at KVCM, a divider of their own, which holds an off bit at the common mode at DC and lets it float at 10 MHz.

## 2. Ports

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| INP, INN | input | resonator input, into R1 |
| SUMP, SUMN | inout | node A, for the modulator's DAC resistors |
| OUTP, OUTN | output | resonator output |
| CODE4 to CODE0 | input | centre-frequency code, static |
| PD | input | power-down, active high, asynchronous; must be high while VDD ramps |
| CLK | input | 40 MHz |
| READY | output | high when the outputs are released and settled |

## 3. Operation

While PD is high the sequencer is held in reset, the clock gate is closed, the bias is off, the output loads and the output tails are off, and the clamp gate is low. After PD falls the sequencer counts edges of CLK, including its two-stage synchroniser, as given below.

| Event | Clock edge after PD falls | Time |
|---|---|---|
| bias_en | 2 | 50 ns |
| cmfb_en | 6 | 150 ns |
| release | 12 | 300 ns |
| READY | 18 | 450 ns |

At cmfb_en the output tails ramp up over about 200 ns while the CMFB moves the load gates with them, so the output common mode stays within 100 mV of VCM from bias_en to READY. PD returns every output to zero at once from any state. The code pins are static and select the bank through the level shifters, so a new code is taken at once. The best code for 10 MHz differs by corner (code 12 at tt, 0 at ss_cold and 30 at ff_hot in the trim search below).

## 4. Results

The table gives each row of the specification with the figure of each corner. Every figure comes from one run of `signoff run signoff/baures.toml` on this revision, in which the core, the bias and the CMFB are simulated as their extracted layouts (Magic, capacitance only, parallel fingers merged) and every other block as its schematic, with junction areas and estimated wire loads. The core's own row comes from `signoff run signoff/core.toml`, on the same extractions. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.71 V, resistors and capacitors high) and ff_hot (85 C, 1.89 V, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Loaded amplifier gain at 10 MHz | >= 30 dB | 34.7 | 33.2 | 35.7 | `loaded_ac` |
| Core gain at 10 MHz with its bias and CMFB (`signoff/core.toml`) | >= 30 dB | 34.8 | 32.9 | 36.0 | `core_gain` |
| Loop phase margin, codes 0, 16, 31 | >= 45 deg | 58.9 | 65.8 | 56.1 | `loop` |
| Loop gain margin, codes 0, 16, 31 | >= 6 dB | 18.9 | 18.5 | 19.2 | `loop` |
| CMFB loop phase margin | >= 45 deg | 100.3 | 103.7 | 97.5 | `cmfb_loop` |
| Centre-frequency error at the best code | <= 1 % | 0.22 | 0.27 | 0.51 | `tune` |
| Tuning range | >= 50 % | 60.4 | 62.3 | 58.6 | `tune` |
| Centre-frequency sigma/mean, code 16, 30 samples | <= 0.01 | 0.0027 | | | `f0_spread` |
| Output common-mode error at READY, codes 0, 16, 31 | <= 10 mV | 4.5 | 3.6 | 0.7 | `wakeup`, `wakeup_c0`, `wakeup_c31` |
| READY after PD falls | <= 500 ns | 450.4 | 450.7 | 450.3 | `wakeup` |
| Whole circuit, gain at 10 MHz in transient, codes 0, 16, 31 | >= 30 dB | 34.5 | 32.8 | 35.5 | `wakeup`, `wakeup_c0`, `wakeup_c31` |
| Active supply current | <= 8 mA | 6.26 | | | `wakeup` |
| Power-down supply current | <= 5 uA | | | 0.64 | `powerdown` |
| Bias settling, judged on a tail copy | <= 500 ns | 251 | 251 | 159 | `bias_start` |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | `seq_bench` |
| Loop encirclements of -1 (project row) | 0 | 0 | 0 | 0 | `loop` |
| Lowest boost rail after READY, codes 0, 16, 31 (project row) | >= 3.2 V | 3.52 | 3.35 | 3.68 | `wakeup`, `wakeup_c0`, `wakeup_c31` |
| Worst feed-forward zero error, codes 0, 16, 31 (project row) | <= 20 % | 2.4 | 13.6 | 12.0 | `stages` |
| Output common-mode excursion, bias_en to READY, codes 0, 16, 31 (project row) | <= 100 mV | 76.7 | 59.7 | 96.2 | `wakeup`, `wakeup_c0`, `wakeup_c31` |
| Settled output common-mode error, code 16, worst of 30 samples (project row) | <= 10 mV | 7.7 | | | `cm_spread` |
| Noise at 10 MHz (stretch, .noise estimate) | <= 6 nV/rtHz | 5.77 | 5.56 | 5.75 | `noise` |
| Input offset sigma, 30 samples (stretch) | <= 3 mV | 0.94 | | | `offset` |

Where a row lists several codes, each corner's figure is the worst of them. The project adds rows of its own to the specification's. A loop with a right-half-plane pair can keep every unity crossing far from it, so the loop bench also counts the encirclements of -1. The bank switches were sized for a boost rail of 1.9 VDD at the slow corner, so the whole circuit's boost rail is held above 3.2 V. The zero-error row holds each feed-forward zero to the pole that it should cancel, with the output on the real network at the code. The DAC and the next resonator see the output common mode from bias_en on, so it is held within 100 mV of VCM through the wake-up, and its settled value is held within 10 mV of 0.6 VDD in every mismatch sample. signoff prints the offset row as met on the schematic, although its deck runs the same extracted netlists as the others.

The model row and the three rows of the sequencer's flow are not measured yet. These stand in `signoff/pending`, with every part of the specification that is not built yet: the real-number model and the planted model fault. The list also records the two crossings, run outside CI, where the centre-frequency error is missed.

The stage fit of `stages` at tt and code 16 gives p1 = 3.8 MHz, p2 = 79.2 MHz, p3 = 43.4 MHz and an output pole of 18.4 MHz, with zeros at 78.9, 44.3 and 18.5 MHz. The node capacitors are sized on the extracted core (note on the core array layout and review finding 29). The inner zeros stay within 4% of their poles at every corner. The output zero moves with 1/RC while the output pole is set by the tuned network, so it misses by up to 13.6% at ss_cold (note on feed-forward zero cancellation). The zero errors at codes 0, 16 and 31 are 2.4, 2.1 and 2.2% at tt, 13.6, 13.0 and 12.2% at ss_cold, and 3.4, 8.9 and 12.0% at ff_hot.

The output common-mode excursion keeps 3.8 mV of margin at ff_hot and code 31. The drawn CMFB first rang through the wake-up because of coupling from CMG into its sense node, which the layout now shields (note on CMFB sense coupling). Bias settling on the tail copy is 251 ns at tt and at ss_cold on the extracted bias, against 169 and 252 ns on its schematic.

## 5. Layout

The amplifier core, its bias and the CMFB are drawn by Magic Tcl scripts in `layout/` from the kit's own device generators, with straight routing on metal 1 to 3 and metal 4 at the MIM plates. `make layout` writes their `.mag` and GDS files into `build/layout/`, and `signoff run signoff/core.toml` checks them (DRC in the KLayout deck and in Magic, LVS with netgen, capacitance extraction). The figure below is the core, drawn by `make doc/baures_core_layout.png` with KLayout from `build/layout/baures_core.gds`.

![Layout of the amplifier core](doc/baures_core_layout.png)

The core is 57 copies of one unit cell. Its pair row is dummy, A, A, B, B, B, B, A, A, dummy (2 um fingers, shared tails), common-centroid, with its 16/0.5 tail in a row beneath. Each row of units is one node, from stage 1 at the top (next to the node loads and capacitors) to the five rows of feed-forward 3 at the bottom (next to the cascodes). Row buses on metal 2 run to metal 3 trunks, P nets on the left and N nets on the right, so the two halves of every node are routed as mirror images. The load resistors of each node are one row of four, dummy, P, N, dummy, and each node's MIM capacitor sits beside them. The cascodes, their bias and the 384/1 output loads are drawn below the array as mirror images.

The cells' sizes and wiring capacitance from the last run of `signoff run signoff/core.toml` are given below.

| Cell | Width x height (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| `baures_core` | 114.4 x 283.0 | 32,372 | 2,597 |
| `baures_cmfb` | 67.2 x 109.1 | 7,327 | 467 |
| `baures_bias` | 68.4 x 97.0 | 6,637 | 351 |

The benches simulate these extractions with parallel fingers merged into nf devices (`make extracted`, `scripts/merge_fingers.tcl`), which keeps every capacitor of the extraction and gives the same loaded gain as the unmerged netlist within 0.002 dB at tt.

## 6. Verification

The project's sign-off is `signoff`, a command installed on the machine, which the project needs and does not contain. `signoff run signoff/baures.toml` runs every bench at the three corners, with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's row. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which CI prints.

The benches are plain ngspice decks in `benches/`. Each small-signal bench first runs the real charge pump and level shifters on a clock for 600 ns and sets its boost rail to the lowest level they hold. The loop gain comes from a differential Tian probe on both outputs. Its margins and its encirclements of -1 are measured by `scripts/loop_margins.tcl`, the trim search by `scripts/tune.tcl` and the stage fit by `scripts/stage_fit.tcl`. The stage fit (bench `stages`) runs the amplifier open loop on the real network and banks at codes 0, 16 and 31, with node B held at the reference, and fits the output at its admittance from 7 to 14 MHz. The whole-circuit wake-up runs at codes 0, 16 and 31 (`wakeup_c0`, `wakeup`, `wakeup_c31`), and `cm_spread` settles the output common mode in 30 fixed-seed mismatch samples. These measurements have their own tests in `tests/`, on inputs with known answers in `tests/cases/`. The finger merge has its own tests as well. `signoff run signoff/core.toml` signs off the drawn core, bias and CMFB (kind analog): DRC, LVS and extraction, and the core's gain at 10 MHz with its bias and CMFB on the resonator's load at 10 MHz (bench `core_gain`). Three planted faults are checked by the sign-off: a wrapping sequencer count (`tests/faults/seq_count_wraps.patch`), which the sequencer bench must catch, a short Q-enhancement resistor (`tests/faults/network_rq_short.patch`), which the loop bench must catch, and a stage-1 unit drawn with its gates crossed (`tests/faults/core_gate_crossed.patch`), which LVS must catch.

## 7. Build and run

The tools are those of the machine: ngspice, xschem, Magic, Yosys (with read_slang), Icarus Verilog, Tcl and the sky130A PDK under `$PDK_ROOT`, with `signoff`. The Makefile builds the leaf netlists from the schematics, the sequencer's netlist from its RTL, the layouts of the drawn cells and their merged extractions. The layout picture needs KLayout's Python module (`make doc/baures_core_layout.png PYTHON_EXE=...`), and CI does not make it.

The whole circuit, with the sequencer waking the macro and a 10 MHz tone after READY, runs at the typical corner with:

    make sim

The project's tests and the whole sign-off run with:

    make check

CI (`.ci/run`) installs what it needs and runs `make check` on a clean clone.

Two runs are kept outside CI, because they are made once a revision and take longer than a CI run allows:

    make crossings
    make tune_parasitic

The first runs each block's shortest bench at the crossings of process, supply, temperature and passives that the specification's ranges allow (`benches/crossings/crossings.toml`), and writes `doc/crossings_table.rst`. The second runs the trim search with 50 fF added on nodes A and B and writes `doc/tune_parasitic_table.rst`. `doc/crossings.rst` describes both and records their misses.

## 8. Design notes

Each design failure met so far is written up in `doc/notes/`, with its cause and fix. The review of the plan is kept in `doc/design_review.rst`.
