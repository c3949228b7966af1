# Baures

Baures is a SKY130 hard macro that forms the first resonator of a continuous-time bandpass sigma-delta modulator. It is centred at 10 MHz for a 40 MHz sampling clock and runs from 1.8 V (1.71 to 1.89 V, -40 to 85 C), and it is signed off at five corners, two of which hold the passives' extremes against the transistors. The resonator is a fully differential Deliyannis-Friend single-amplifier biquad around a four-stage amplifier with nested feed-forward compensation. A 5-bit binary MIM bank tunes its centre frequency, a band bit beside it moves the bank's span so that the kit's whole passive spread can be tuned, a continuous-time CMFB holds the output common mode, a constant-gm block biases every stage, and a SystemVerilog sequencer brings the macro out of power-down. A real-number SystemVerilog model, whose parameters come from block simulations at each corner, stands in for the analog part in long runs and around the sequencer.

## 1. Block diagram

The block diagram below shows one half of the resonator and the blocks around it. The other half is its mirror image, and Rq of each half returns to the opposite output.

```
            SUMP/SUMN (node A, DAC resistors)              OUTP/OUTN -> Rin2 of resonator 2
 INP --R1--+--------C1 (bank)---------------+-----------+
           |                                |           |
           +--C2 (bank)--+-- B --[ AMP ]----+ out       |
           |             |   +----R2--------+           |
           +--Rq-- opposite output (Q enhancement)      |
  banks <- CODE4..0, BAND (level shifters on the boost rail)
  bias <- PD, bias_en     CMFB <- cmfb_en, release     clamp <- release     boost <- gated CLK
  sequencer (CLK gated by PD) --> bias_en, cmfb_en, release, READY
```

The blocks are listed in the following table. Leaf cells are xschem schematics, and the levels above them are SPICE subcircuits. The core, the bias and the CMFB are also drawn, each by a Magic Tcl script (section 11).

| Block | Source | Function |
|---|---|---|
| `baures_pair` | `xschem/baures_pair.sch` | Unit nfet_01v8 pair (W = 8 um, L = 0.5 um a side) with its own 100 uA tail and its end dummies |
| `baures_core` | `spice/baures_core.spice`, `layout/baures_core.tcl` | Four-stage feed-forward amplifier, 57 unit pairs, output cascodes and loads |
| `baures_cmfb` | `xschem/baures_cmfb.sch`, `layout/baures_cmfb.tcl` | Output common-mode loop, and the output tails' bias (NBIASO), precharged to their threshold from bias_en and ramped from cmfb_en with a replica of the output stage that leaves the load gates at release |
| `baures_bias` | `xschem/baures_bias.sch`, `layout/baures_bias.tcl` | Constant-gm reference with start-up, and the 0.6 VDD common-mode divider |
| `baures_clamp` | `xschem/baures_clamp.sch` | Thick-oxide switch across the outputs until release |
| `baures_network` | `xschem/baures_network.sch` | R1, R2 (10 kOhm) and Rq (5.2 kOhm) of both halves, res_high_po |
| `baures_bank` | `xschem/baures_bank.sch` | 2.25 pF fixed plus 31 units of 41.8 fF and a 0.75 pF band capacitor, thick-oxide switches, thin-oxide keepers |
| `baures_keep` | `xschem/baures_keep.sch` | Gated 0.6 VDD divider (KVCM) that holds the off plates of the banks |
| `baures_boost` | `xschem/baures_boost.sch` | Charge pump on the gated clock, about 2 VDD |
| `baures_shift` | `xschem/baures_shift.sch` | Thick-oxide level shifter to the boost rail |
| `baures_seq` | `rtl/baures_seq.sv` | Wake-up sequencer, synthesised to sky130_fd_sc_hd cells |
| `baures_resonator` | `spice/baures_resonator.spice` | Network, the four banks, the level shifters and keeper gates of the code and the band |
| `baures_analog` | `spice/baures_analog.spice` | Resonator with amplifier, bias, clamp and the keepers' reference |
| `baures` | `spice/baures.spice` | Top level |
| `baures_model` | `model/baures_model.sv` | Real-number model of the analog part (section 10) |
| `baures_macro` | `model/baures_macro.sv` | The model with the sequencer, for the sequencer's testbench |

The amplifier's main path has 6, 3, 1 and 3 units in its four stages, and its feed-forward paths have 1, 3 and 40 units. Node 1 is the slow node (5.4 MHz at tt), and each feed-forward zero sits on the pole of the node that its path drives: every inner node is a res_high_po load and a MIM capacitor, and every gain is a unit gm, tied to 1/R by the constant-gm bias, times a load. Feed-forward 3 drives the outputs through nfet cascodes, so the network sets the output's conductance, and the loop crosses unity near 1 GHz. Stage 4 and feed-forward 3 take their tail bias from NBIASO, which the CMFB precharges to their threshold from bias_en and ramps from cmfb_en while a replica of the output stage presets the load gates (CMG). At release the replica leaves CMG, whose impedance then gives the common-mode loop a DC gain of 50 dB or more. Both sides of the CMFB's error pair reach CMG through mirrors, because a pair drain on CMG would be in triode at its low level.

Every node of the network sits at 0.6 VDD, where no thin-oxide switch turns on, so the bank switches and the clamp are nfet_g5v0d10v5 devices on the boost rail. The bank keepers are thin-oxide devices with their gates at VDD. They sit in weak inversion at KVCM, a divider of their own, which holds an off bit at the common mode at DC and lets it float at 10 MHz.

## 2. Results

The table gives each row of the specification, and the project's own rows, with the figure of each corner. Every transistor figure comes from the spec group of one run of `signoff run signoff/baures.toml` on the circuits of revision dce72bc (the wake-up at BAND low, code 0 and BAND high, code 31 runs with the full-scale input and the DAC pattern of section 8), in which the core, the bias and the CMFB are simulated as their extracted layouts (Magic, capacitance only, parallel fingers merged) and every other block as its schematic, with junction areas and estimated wire loads. These are marked "extracted" below. The core's own row comes from `signoff run signoff/core.toml` on the same extractions. Model figures come from the model bench of the same run, the sequencer's from Icarus, and the flow's from the sequencer routed by OpenROAD. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.71 V, resistors and capacitors high), ff_hot_lv (ff, 85 C, 1.71 V, low), ss_cold_rc_low (ss, -40 C, 1.71 V, low) and ff_hot_rc_high (ff, 85 C, 1.89 V, high). The last two hold the passives' extremes against the transistors. The core's own row (`signoff run signoff/core.toml`, the drawn core with its bias and CMFB on the resonator's load) is given in section 11.

| Row | Limit | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Loaded amplifier gain at 10 MHz | >= 30 dB | 33.9 | 32.3 | 33.7 | 33.8 | 33.8 | extracted | `loaded_ac` |
| Loop phase margin, three settings | >= 45 deg | 59.0 | 57.2 | 54.5 | 50.7 | 69.7 | extracted | `loop` |
| Loop gain margin, three settings | >= 6 dB | 19.4 | 18.9 | 19.7 | 19.1 | 19.5 | extracted | `loop` |
| CMFB loop phase margin | >= 45 deg | 60.1 | 64.0 | 56.6 | 53.5 | 66.9 | extracted | `cmfb_loop` |
| Centre-frequency error at the best band and code | <= 1 % | 0.56 | 0.59 | 0.14 | 0.09 | 0.61 | extracted | `tune` |
| Tuning range, BAND low | >= 50 % | 55.1 | 56.9 | 52.8 | 52.4 | 58.2 | extracted | `tune` |
| Centre-frequency sigma/mean, BAND low, code 16, 30 samples | <= 0.01 | 0.0028 |  |  |  |  | extracted | `f0_spread` |
| Output common-mode error at READY, three settings (open at BAND high, code 31) | <= 10 mV | 6.1 | 9.5 | 9.5 | 10.9 | 5.7 | extracted | `wakeup`, `wakeup_low`, `wakeup_high` |
| READY after PD falls, three settings | <= 500 ns | 448.4 | 448.7 | 448.4 | 448.7 | 448.3 | extracted | `wakeup`, `wakeup_low`, `wakeup_high` |
| Whole circuit, gain at 10 MHz in transient, three settings | >= 30 dB | 31.4 | 31.7 | 32.1 | 31.1 | 33.7 | extracted | `wakeup`, `wakeup_low`, `wakeup_high` |
| Active supply current | <= 8 mA | 6.08 |  |  |  |  | extracted | `wakeup` |
| Power-down supply current | <= 5 uA |  |  |  |  | 0.64 | extracted | `powerdown` |
| Bias settling, judged on a tail copy | <= 500 ns | 121 | 126 | 120 | 252 | 122 | extracted | `bias_start` |
| Model against transistors, loaded gain at 10 MHz | <= 1 dB | 0.10 | 0.02 | 0.17 | 0.10 | 0.09 | model and extracted | `model` |
| Sequencer bench failures, unknown outputs (RTL and mapped netlist, alone and around the model) | 0, 0 | 0, 0 | | | | | Icarus | `seq_bench` |
| Sequencer routed, violations | 0 | 0 | | | | | OpenROAD, routed | `seq_flow` |
| Sequencer worst setup slack, slow and fast, 5% derate | >= 0 ns | 17.24 | | | | | OpenROAD, routed | `seq_flow` |
| Sequencer worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.22 | | | | | OpenROAD, routed | `seq_flow` |
| Loop encirclements of -1 (project row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | `loop` |
| CMFB DC loop gain (project row) | >= 30 dB | 62.8 | 64.9 | 50.2 | 57.5 | 65.0 | extracted | `cmfb_loop` |
| Spare of 10 MHz inside both bands (project row) | >= 0.5 % | 28.95 | 7.99 | 9.41 | 1.93 | 1.33 | extracted | `tune` |
| Lowest boost rail after READY, three settings (project row) | >= 3.2 V | 3.52 | 3.35 | 3.33 | 3.34 | 3.70 | extracted | `wakeup`, `wakeup_low`, `wakeup_high` |
| Worst feed-forward zero error, three settings (project row) | <= 20 % | 8.1 | 17.5 | 13.3 | 17.2 | 13.0 | extracted | `stages` |
| Output common-mode excursion, PD falling to READY, three settings (project row, open at BAND low, code 0 and BAND high, code 31) | <= 100 mV | 117.7 | 159.2 | 67.7 | 104.3 | 104.4 | extracted | `wakeup`, `wakeup_low`, `wakeup_high` |
| Third harmonic at 0.46 V differential peak, BAND low, code 0 and BAND high, code 31 (project row, open) | <= -60 dBc | -49.0 | -48.9 | -43.1 | -44.2 | -53.1 | extracted | `swing` |
| Gain change at 0.46 V differential peak, both settings (project row, open at ss_cold_rc_low) | <= 0.5 dB | 0.07 | 0.10 | 0.28 | 0.81 | 0.36 | extracted | `swing` |
| Settled output common-mode error, BAND low, code 16, worst of 30 samples (project row) | <= 10 mV | 4.4 |  | 6.0 | 7.0 |  | extracted | `cm_spread` |
| Model's own loaded gain at 10 MHz, BAND low, code 16 (project row) | >= 30 dB | 33.8 | 32.2 | 33.5 | 33.7 | 33.7 | model | `model` |
| Noise at 10 MHz (stretch, .noise estimate) | <= 6 nV/rtHz | 5.29 | 5.13 | 5.12 | 4.44 | 6.22 | extracted | `noise` |
| Input offset sigma, 30 samples (stretch) | <= 3 mV | 0.96 | | | | | extracted | `offset` |

The run's spec group met 35 of its 40 rows: the five rows marked open above miss their limits and stand in `signoff/pending` (section 12). The noise stretch row is missed at ff_hot_rc_high (6.22 nV/rtHz), which gates nothing. The sequencer's rows are judged once, because logic simulation has no transistor corner and the flow times its own slow and fast corners, so their figures stand in the tt column.

Where a row lists several settings, each corner's figure is the worst of them. The three settings are (BAND low, code 0), (BAND low, code 16) and (BAND high, code 31). The project adds rows of its own to the specification's. A loop with a right-half-plane pair can keep every unity crossing far from it, so the loop bench also counts the encirclements of -1. The bank switches were sized for a boost rail of 1.9 VDD at the slow corner, so the whole circuit's boost rail is held above 3.2 V. The zero-error row holds each feed-forward zero to the pole that it should cancel, with the output on the real network at the code. The DAC and the next resonator see the output common mode from the fall of PD on, so it is to stay within 100 mV of VCM through the wake-up, and its settled value is held within 10 mV of 0.6 VDD in every mismatch sample at tt, ss_cold_rc_low and ff_hot_lv. The static error and the mismatch share that budget, so the CMFB's DC loop gain is held to 30 dB. The spare row holds 10 MHz at least 0.5% inside the span of both bands. The model's own loaded gain is held to the specification's 30 dB, because the agreement row alone cannot see a slip in a block that the model is built from. The modulator drives the outputs to 0.46 V differential peak, so the third harmonic and the gain's change are held there at both capacitance ends (section 8). signoff prints the offset row as met on the schematic, although its deck runs the same extracted netlists as the others.

Every row of the specification is built. The full-scale rows and three of the wake-up rows are not met. At 0.46 V differential peak the third harmonic is -43.1 to -53.1 dBc against -60 dBc, and the gain moves by 0.81 dB at ss_cold_rc_low, BAND high, code 31 (section 8). With the full-scale input and the DAC pattern present from the fall of PD, the common-mode error at READY is 10.9 mV at ss_cold_rc_low, BAND high, code 31, and the excursion is 104.4 mV at ff_hot_rc_high, BAND high, code 31. The excursion at BAND low, code 0 stays over 100 mV at tt, ss_cold and ss_cold_rc_low after twelve recorded attempts (note on the CMFB's DC loop gain). A re-size of the output stage met the harmonic at three corners and broke five other rows, so the design keeps its first output stage (note on the output stage at full scale). Each of these rows stands in `signoff/pending` with its figures and attempts, as do the 15 mV that the excursion is meant to keep, the tail headroom at the crossings outside CI and the model's centre-frequency row, which is not built yet.

## 3. Ports

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| INP, INN | input | resonator input, into R1 |
| SUMP, SUMN | inout | node A, for the modulator's DAC resistors |
| OUTP, OUTN | output | resonator output |
| CODE4 to CODE0 | input | centre-frequency code, static |
| BAND | input | band bit, adds the band capacitor to every bank, static |
| PD | input | power-down, active high, asynchronous; must be high while VDD ramps |
| CLK | input | 40 MHz |
| READY | output | high when the outputs are released and settled |

## 4. Operation

While PD is high the sequencer is held in reset, the clock gate is closed, the bias is off, the output loads and the output tails are off, and the clamp gate is low. After PD falls the sequencer counts edges of CLK, including its two-stage synchroniser, and enables the bias, then the CMFB, then releases the outputs and raises READY (section 5). From bias_en the CMFB lifts the output tails' bias to their threshold, and at cmfb_en it ramps them up while it moves the load gates with them. The output common mode leaves VCM by up to about 160 mV as the tails pass their threshold, which at ss_cold comes after release, and is within 10 mV of its target when READY rises (section 2). PD returns every output to zero at once from any state.

The code and band pins select the bank through the level shifters, so a new setting takes effect at once. The best setting for 10 MHz differs by corner. The trim search of bench `tune` gives BAND high, code 1 at tt, BAND low, code 4 at ss_cold, BAND high, code 21 at ff_hot_lv, BAND high, code 29 at ss_cold_rc_low and BAND low, code 1 at ff_hot_rc_high. The centre frequency at each setting and corner is plotted in section 9.

## 5. Wake-up timing

The sequencer's events are counted in rising edges of CLK after PD falls, as given below.

| Event | Clock edge after PD falls | Time at 40 MHz |
|---|---|---|
| bias_en | 2 | 50 ns |
| cmfb_en | 6 | 150 ns |
| release | 12 | 300 ns |
| READY | 18 | 450 ns |

The figure below shows the whole circuit waking from power-down at tt, BAND low and code 16 (`make doc/baures_wakeup.png` on the circuits of revision dce72bc, from `signoff sim signoff/baures.toml wakeup --corner tt`, extracted), with the sequencer's enables, the output common mode against 0.6 VDD and the differential output. READY rises 448.4 ns after PD falls, when the output common mode is 5.2 mV from its target. Its largest excursion from the fall of PD to READY is 76.7 mV; the outputs step up as PD enables the keepers' reference, ring after bias_en as the core starts, and again as the output tails pass their threshold just before release. The 10 MHz tone that starts at 700 ns gives a gain of 33.8 dB from node B to the output.

![Wake-up of the whole circuit at tt](doc/baures_wakeup.png)

The common mode steps up by about 50 mV within 15 ns of PD falling, as the keepers' reference rises and couples through the banks (note on the output common mode at the fall of PD), and relaxes through the load resistors by cmfb_en. It dips by about 75 mV and rings for about 40 ns as the output tails pass their threshold at release, and is settled before READY at tt. At ss_cold, BAND low, code 0 the tails pass their threshold after release, and the common mode swings by up to 159.2 mV before READY and is within 9.5 mV of its target when READY rises (run of section 2; note on the CMFB's DC loop gain).

## 6. Application conditions

The macro meets the rows of section 2 under the following conditions:

- PD is high while VDD ramps. The sequencer's flops come up in any state, and only PD clears them.
- CODE4 to CODE0 and BAND are static while the modulator runs.
- CLK runs at 40 MHz whenever PD is low. It clocks the sequencer and, through the clock gate, the charge pump of the bank switches and the clamp, so the boost rail is only held while it runs.
- SUMP and SUMN carry the modulator's DAC resistors, driven from 0.6 VDD plus or minus the DAC reference of 0.25 V, and OUTP and OUTN drive the second resonator's input resistors, returning to 0.6 VDD. The circuit rows of section 2 are measured with these four resistors drawn as res_high_po, W = 1 um, L = 29.6 um (10 kOhm nominal), at the macro's own corner, except the noise row, which runs the amplifier alone on the resonator's admittance at 10 MHz.
- INP and INN are driven at a common mode of 0.6 VDD. The benches drive them from 50 Ohm.

## 7. Figures outside the rows

The following figures are characterised but hold no row, or only a stretch row. They come from the same run as section 2, extracted.

| Figure | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high | Bench |
|---|---|---|---|---|---|---|
| Input-referred noise at 10 MHz, .noise estimate (nV/rtHz) | 5.29 | 5.13 | 5.12 | 4.44 | 6.22 | `noise` |
| Input offset sigma before trim, 30 samples (mV) | 0.96 | | | | | `offset` |
| Feed-forward zero error, BAND low, code 0 (%) | 8.1 | 17.5 | 13.3 | 11.3 | 13.0 | `stages` |
| Feed-forward zero error, BAND low, code 16 (%) | 5.3 | 16.6 | 11.1 | 11.4 | 11.4 | `stages` |
| Feed-forward zero error, BAND high, code 31 (%) | 5.4 | 14.9 | 11.4 | 17.2 | 8.5 | `stages` |
| Active supply current, BAND low, code 16 (mA) | 6.08 | 3.85 | 8.20 | 5.57 | 6.26 | `wakeup` |
| Power-down supply current, CLK running (uA) | | | | | 0.64 | `powerdown` |

The input noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. It misses the stretch row at ff_hot_rc_high. The active current has its row at tt alone. It rises to 8.20 mA at ff_hot_lv, where every tail follows the constant-gm bias. The output zero moves with 1/RC while the output pole is set by the tuned network and the band, so it misses by up to 17.5% at ss_cold (note on feed-forward zero cancellation). xc1 is centred between ss_cold at BAND low, code 0 and ss_cold_rc_low at BAND high, code 31.

## 8. Full scale

The modulator's 1-bit DAC drives node A through the 10 kOhm DAC resistors from 0.6 VDD plus or minus 0.25 V, so a full-scale input is 0.25 V peak a side at INP and INN. One clock period of full DAC current against a full-scale input ramps the outputs by about 0.46 V differential, which sets the full scale at the output. The levels are written once, in `benches/lib/full_scale.sp`.

| Quantity | Value |
|---|---|
| DAC reference, a side | 0.25 V |
| Full-scale input, a side | 0.25 V peak |
| Full-scale output swing, differential | 0.46 V peak |

The bench `swing` sets the 10 MHz input from the small-signal gain for 0.46 V differential peak at the output, at BAND low, code 0 and BAND high, code 31, and takes the third harmonic and the fundamental from `fourier` over the last eight cycles of 3.6 us. Its figures at the five corners, from the run of section 2 (extracted), are given below. Neither row is met.

| Figure | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| HD3, BAND low, code 0 (dBc) | -49.0 | -48.9 | -43.1 | -44.2 | -53.1 |
| HD3, BAND high, code 31 (dBc) | -55.9 | -51.5 | -52.7 | -52.2 | -58.3 |
| Gain change, BAND low, code 0 (dB) | 0.07 | 0.07 | 0.06 | 0.02 | 0.36 |
| Gain change, BAND high, code 31 (dB) | 0.07 | 0.10 | 0.28 | 0.81 | 0.03 |

The figure below gives the third harmonic against the output swing from 0.1 to 0.8 V at ss_cold and ss_cold_rc_low (`make swing_sweep` on the circuits of revision 048f788, extracted). Its table, with the harmonic's slope in dB per dB and the gain change, is `doc/swing_sweep_table.rst`. Near full scale the slope is 1.5 to 1.8, so the harmonic is a cubic term that flattens above 0.5 V, not a hard limit. At BAND low, code 0 with the passives low the slope is about 1.2 below 0.3 V, and at ss_cold, BAND high, code 31 the harmonic stays near -59 dBc from 0.1 to 0.2 V, which a cubic term would not give. That floor was not run down; the resonator's own ringing near its centre, which still decays in the window there, is one candidate.

![Third harmonic against output swing](doc/baures_swing.png)

The harmonic comes from stage 4, whose pairs are driven by node 3's swing of 144 mV and carry about half the output current at 10 MHz, then from stage 3, and at BAND low, code 0 from the bank's MOS keepers, whose channels follow the off plates. A re-size that cut the differential gain of nodes 2 and 3 and raised the unit counts of stages 3 and 4, with resistor keepers and loads at a quarter of the current density, gave -56.4 to -64.1 dBc and 0.22 dB at most, but broke the zero error, the loop margin, the spare of 10 MHz inside the bands, the model's own gain and the excursion at ff_hot_rc_high, and was withdrawn (notes on the output stage and on the keepers at full scale).

The wake-up at BAND low, code 0 and BAND high, code 31 runs with the full-scale 10 MHz input and the 1-bit DAC pattern of a second-order bandpass modulator (NTF 1 + z^-2, `scripts/dac_pattern.tcl`, committed as `benches/lib/dac_pattern.sp`) on the DAC resistors through 100 Ohm, both from the fall of PD, in the polarity that cancels the input at node A. The pattern samples the input at the middle of each DAC hold, as the modulator's loop filter would make up the hold's delay (note on the DAC pattern). Its rows are in section 2. The pattern is open loop, so it does not see the resonator: at ss_cold_rc_low, BAND low, code 0, where the resonator's centre lies near 14 MHz, the pattern's shaped noise there builds the outputs up to 0.92 V differential by 2.2 us, beyond the full scale, and at BAND high, code 31 to 0.65 V. At tt, BAND low, code 0 it reaches 1.02 V differential between 700 ns and 1.2 us, and the output common mode then moves by up to 47 mV after READY, which no row measures, and at ff_hot_lv, BAND low, code 0 the outputs reach 0.82 V and the common mode moves by up to 58 mV; at ss_cold, BAND low, code 0 the output reaches 0.67 V and the common mode stays within 12 mV after READY. At ss_cold, BAND low, code 0 the common mode swings by -147 and +158 mV as the output tails pass their threshold after release, as it does without the signal. The outputs also swing by up to 129 mV differential in the 50 ns after PD falls, before the clamp holds them, and from about 200 ns until release they stay within 8 mV of each other at tt and the slow corners and within 24 mV at the fast ones; the clamp's gate was not saved in the run, so the cause of the delay was not read. With the signal present the common mode at READY reads 10.9 mV at ss_cold_rc_low, BAND high, code 31, where the resonator sits near 10 MHz and the outputs swing 0.32 to 0.39 V: about 4 mV of it is the common-mode ripple that the swing puts on the outputs' mean, and its mean over the 100 ns about READY is 7.6 mV.

The quiet wake-up (BAND low, code 16) gives the spurs below at the outputs after READY, with the real pump and clock, through a Hann window from 1.2 to 2.2 us (run of section 2, extracted). The lines at 40 and 80 MHz are given against the full-scale swing, and the tone's products near the pump's frequency against the 20 mV tone, which is the same ratio at full scale. The tone's own third harmonic falls on the 30 MHz line, so that line bounds the product from above.

| Line (dBc) | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| 40 MHz, against full scale | -111.5 | -125.1 | -120.3 | -116.8 | -128.1 |
| 80 MHz, against full scale | -126.9 | -130.9 | -127.8 | -130.5 | -125.3 |
| 30 MHz, against the tone | -72.9 | -88.9 | -75.3 | -94.8 | -82.7 |
| 50 MHz, against the tone | -93.8 | -119.7 | -89.3 | -109.9 | -95.7 |
| 70 MHz, against the tone | -104.0 | -136.0 | -97.9 | -120.1 | -101.9 |
| 90 MHz, against the tone | -108.6 | -121.6 | -102.7 | -119.4 | -109.8 |

## 9. Typical curves

The figure below gives the amplifier's gain from node B to the output, in place in the loaded resonator at code 16, from 1 to 100 MHz at the five corners (`make plots` on the circuits of revision dce72bc, from `signoff sim signoff/baures.toml loaded_ac`, extracted).

![Loaded amplifier gain and phase](doc/baures_loaded_gain.png)

The next figure gives the differential loop gain of the loaded resonator at BAND low, code 16 and the five corners, from the Tian probe of bench `loop` (`make plots` on the circuits of revision dce72bc, extracted), with the margins that `scripts/loop_margins.tcl` measures. The loop gain dips below unity at the centre frequency, so the loop crosses unity twice near it as well as between 0.56 and 0.77 GHz, and its phase margin is least at the notch's lower crossing, where the plot marks it. The bench sweeps 4 to 25 MHz in 10 kHz steps so that this crossing is sampled finely. At BAND low, code 16 the worst phase margin is 53.2 deg at ss_cold_rc_low, at 14.3 MHz, and the worst gain margin 19.3 dB at ss_cold. At the crossing above 0.5 GHz every setting and corner keeps 80 deg or more (read on the sweeps of section 2).

The table below gives the phase margin at each setting and corner, with the frequency of its crossing, from the run of section 2 (extracted).

| Phase margin, deg (crossing, MHz) | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| BAND low, code 0 | 63.4 (13.5) | 57.2 (11.0) | 59.4 (16.9) | 53.2 (18.3) | 74.3 (10.4) |
| BAND low, code 16 | 63.6 (10.5) | 58.6 (8.4) | 59.0 (13.3) | 53.2 (14.3) | 76.6 (8.0) |
| BAND high, code 31 | 59.0 (7.1) | 57.9 (5.7) | 54.5 (9.1) | 50.7 (9.8) | 69.7 (5.4) |

![Loop gain of the loaded resonator](doc/baures_loop_gain.png)

The last figure gives the centre frequency against the code in both bands at the five sign-off corners, from the model and from the transistor trim search (`make model_sweep` on revision 347d044, extracted, before xc1 was re-centred and the CMFB redrawn). The model sits below the transistors, by up to 1.3% (section 10). Its table is `doc/model_sweep_table.rst`.

![Centre frequency against code](doc/baures_f0_code.png)

## 10. Real-number model

`model/baures_model.sv` models the analog part in real numbers at a fixed step of 20 ps in Icarus Verilog. Each amplifier node is one pole on its own load, with the stage gains a1 to a4, the feed-forward gains f1 to f3 and the node time constants of the stage fit, so the feed-forward zeros follow from them. The amplifier's output resistance and capacitance and its input admittance at node B complete it. The network has R1, R2 and Rq, the bank's series capacitance and its plate parasitics at each of the 64 settings of BAND and the code, the estimated wire loads and the modulator's load resistors. Each node is stepped by the trapezoidal rule, and the loop through feed-forward 3 is solved implicitly. The output common mode follows PD, bias_en, cmfb_en and release through the settling of the bias and of the output tails, and the clamp shorts the outputs until release. Three of its constants are not taken from block simulations but typed in from the transistor wake-up at tt and code 16 (bench `wakeup`): the 35 mV plateau before cmfb_en, the 4.4 mV error at READY and a CMFB loop gain of 25. It leaves out the short bumps of up to about 66 mV near release that the transistors show. The model has no charge pump, so its bank switches are taken as on.

The command bench `model` (`scripts/model.tcl`) runs at each corner the block simulations that give these parameters: the amplifier alone with its CMFB and clamp, for the stage fit from 5 to 20 MHz and its terminal admittances, the network's and the load's resistors, and the bank at every code of both bands. It writes the parameters, runs the model with a 10 MHz tone and with a pulse at BAND low and code 16, and runs the transistor loaded gain of `loaded_ac` in the same command. The results at the five sign-off corners are given below, from the model bench and the trim search of one `make model_sweep` run on commit 347d044, at BAND low and code 16.

| Figure | tt | ss_cold | ff_hot_lv | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| Model loaded gain at 10 MHz (dB) | 34.67 | 33.26 | 34.39 | 34.93 | 34.41 |
| Transistor loaded gain at 10 MHz, extracted (dB) | 34.79 | 33.30 | 34.59 | 35.06 | 34.51 |
| Gain error (dB) | 0.11 | 0.04 | 0.21 | 0.12 | 0.10 |
| Model centre frequency (MHz) | 10.23 | 8.28 | 12.94 | 14.01 | 7.70 |
| Transistor centre frequency, trim search (MHz) | 10.30 | 8.32 | 13.06 | 14.13 | 7.77 |

The model's centre frequency is below the transistors' because it holds the input admittance at its 10 MHz value, while the Miller share of stage 1 falls with frequency (note on the model's input admittance). The model's trim search picks the transistors' setting at ss_cold and ff_hot_rc_high and the neighbouring code at ff_hot_lv and ss_cold_rc_low. At tt it picks BAND high at code 0 against BAND low at code 18, with both settings within 0.3% of 10 MHz. Nineteen settings miss the 1% to which the model sweep table holds the model (8 at ff_hot_lv, 6 at ss_cold_rc_low and 5 at ff_hot_rc_high), and they are recorded there.

## 11. Layout

The amplifier core, its bias and the CMFB are drawn by Magic Tcl scripts in `layout/` from the kit's own device generators, with straight routing on metal 1 to 3 and metal 4 at the MIM plates. `make layout` writes their `.mag` and GDS files into `build/layout/`, and `signoff run signoff/core.toml` checks them (DRC in the KLayout deck and in Magic, LVS with netgen, capacitance extraction). The figure below is the core, drawn by `make doc/baures_core_layout.png` with KLayout from `build/layout/baures_core.gds`.

![Layout of the amplifier core](doc/baures_core_layout.png)

The core is 57 copies of one unit cell. Its pair row is dummy, A, A, B, B, B, B, A, A, dummy (2 um fingers, shared tails), common-centroid, with its 16/0.5 tail in a row beneath. Each row of units is one node, from stage 1 at the top (next to the node loads and capacitors) to the five rows of feed-forward 3 at the bottom (next to the cascodes). Row buses on metal 2 run to metal 3 trunks, P nets on the left and N nets on the right, so the two halves of every node are routed as mirror images. The load resistors of each node are one row of four, dummy, P, N, dummy, and each node's MIM capacitor sits beside them. The cascodes, their bias and the 384/1 output loads are drawn below the array as mirror images.

The cells' bounding boxes, read from the GDS that `make layout` writes on this revision, are given below. The wiring capacitance of the bias was read from an earlier run of `signoff run signoff/core.toml`, and that of the redrawn core and CMFB was not read again.

| Cell | Width x height (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| `baures_core` | 114.4 x 291.7 | 33,372 | not read |
| `baures_cmfb` | 79.2 x 249.6 | 19,774 | not read |
| `baures_bias` | 68.4 x 97.0 | 6,637 | 351 |

The benches simulate these extractions with parallel fingers merged into nf devices (`make extracted`, `scripts/merge_fingers.tcl`), which keeps every capacitor of the extraction and gives the same loaded gain as the unmerged netlist within 0.002 dB at tt.

The sequencer is placed and routed by the kit's stock OpenROAD flow (`scripts/seq_flow.tcl`, bench `seq_flow`) on a 60 x 60 um die at about 23% utilisation, with its timing judged at the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) cell views with a 5% derate. The kit has no cell views at 1.71 or 1.89 V, so the nearest views outside the specification's range are used. Its constraints are `rtl/baures_seq.sdc`.

## 12. Verification

The project's sign-off is `signoff`, a command installed on the machine, which the project needs and does not contain. `signoff run signoff/baures.toml` runs every bench at the five corners, with 30 fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification's row. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which CI prints.

The benches are plain ngspice decks in `benches/`. Each small-signal bench first runs the real charge pump and level shifters on a clock for 600 ns and sets its boost rail to the lowest level they hold. The loop gain comes from a differential Tian probe on both outputs. It is swept in 10 kHz steps from 4 to 25 MHz, where the unity crossings beside the notch lie, and at 40 points a decade outside. Its margins and its encirclements of -1 are measured by `scripts/loop_margins.tcl`, the trim search by `scripts/tune.tcl` and the stage fit by `scripts/stage_fit.tcl`. The stage fit (bench `stages`) runs the amplifier open loop on the real network and banks at (BAND low, code 0), (BAND low, code 16) and (BAND high, code 31), with node B held at the reference, and fits the output at its admittance from 7 to 14 MHz. The loop runs at the same three settings. The whole-circuit wake-up runs at them too (`wakeup_low`, `wakeup`, `wakeup_high`), and `cm_spread` settles the output common mode in 30 fixed-seed mismatch samples at tt, ss_cold_rc_low and ff_hot_lv. The trim search (`tune`) measures the 32 codes of both bands and prints the best band and code, the tuning range of the 5-bit bank with BAND low, and the spare by which 10 MHz lies inside the span of both bands. The command bench `model` compares the model with the transistors (section 10). The bench `swing` drives the loaded resonator to full scale at both capacitance ends (section 8), and the quiet wake-up prints the pump's and clock's spurs. The benches' own measurement lines (the harmonic, the gain change, the single-bin gain and the spur lines) are run by `tests/test_deck_measures.tcl` on synthetic circuits with known answers.

The sequencer's testbench (`tests/seq/run.tcl`, bench `seq_bench`) runs in Icarus on the RTL and on the mapped netlist. Its logic bench checks every event at its counted edge, PD from every state and short PD pulses, and counts any unknown output, so the reset test fails on one. Its macro bench runs the sequencer around the model (`model/baures_macro.sv`) at code 0 and code 16 with BAND low and at code 31 with BAND high, with PD pulses inside the sequence, and checks READY and the model's output common mode (within 100 mV of 0.6 VDD from bias_en to READY, within 10 mV when READY rises). The flow script prints the routed design's violations (detailed-route DRC, antennas, open supply pins, and slew, capacitance and fanout at both corners) and the worst setup and hold slack of the two corners.

The measurements that the project writes have their own tests in `tests/`, on inputs with known answers in `tests/cases/`. `signoff run signoff/core.toml` signs off the drawn core, bias and CMFB (kind analog): DRC, LVS and extraction, and the core's gain at 10 MHz with its bias and CMFB on the resonator's load at 10 MHz (bench `core_gain`). Four planted faults, each a patch that the sign-off applies to a copy, are checked. They are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| `seq_count_wraps` | the sequencer's count wraps instead of saturating | `seq_bench` |
| `network_rq_short` | the Q-enhancement resistors drawn short | `loop_pm` |
| `bias_resistor_long` | the constant-gm resistor of the bias drawn twice as long, in the schematic and the layout | `model_gain`, the model's own loaded gain |
| `core_gate_crossed` | one stage-1 unit drawn with its gates crossed | LVS of `signoff/core.toml` |

Two runs are kept outside CI, because they take longer than a CI run allows. `make crossings` runs three crossings that the five locked corners leave out (ff, 85 C, 1.89 V and ss, 85 C, 1.71 V with the passives low, and ss, -40 C, 1.89 V with them high). At each it runs every block's shortest bench, the trim search, the loop and the stage fit at their three settings, the common-mode loop and the whole-circuit wake-up, and writes `doc/crossings_table.rst`. The benches that print each stage's tail headroom also run at ff_hot_lv, because every tail must keep 50 mV there and at ss, 85 C, 1.71 V. `make tune_parasitic` runs the trim search with 50 fF added on nodes A and B at tt, ss_cold_rc_low and ff_hot_rc_high, and writes `doc/tune_parasitic_table.rst`. `doc/crossings.rst` describes both. The crossing table now in `doc/` was written by `make crossings` on be3a2e9, with the stage fit run again to read all three settings (`crossings.tcl crossings --saved`); its wake-up then released PD on a clock edge and measured the excursion from bias_en, and its loop was swept at 40 points a decade. It was not run again after node 1's load and the node capacitors changed (note on the loop phase at the notch). On the present circuits only the loop and the stage fit were run at the three crossings (`signoff sim benches/crossings/crossings.toml`): the loop keeps 52.9 deg or more and the worst zero error is 18.1%, both at ss, 85 C, 1.71 V with the passives low. `make model_sweep` runs the model over the 32 codes of both bands at the five sign-off corners and writes `doc/model_sweep_table.rst`.

## 13. Build and run

The tools are those of the machine: ngspice, xschem, Magic, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl and the sky130A PDK under `$PDK_ROOT`, with `signoff`. The plots also need gnuplot and KLayout's Python module. On Debian, the packages that the project adds are installed with:

    apt-get install tcl make patch gnuplot-nox

The Makefile builds the leaf netlists from the schematics, the sequencer's netlist from its RTL, the layouts of the drawn cells and their merged extractions. The whole circuit, with the sequencer waking the macro and a 10 MHz tone after READY, runs at the typical corner with:

    make sim

The project's tests and the whole sign-off run with:

    make check

CI (`.ci/run`) installs what it needs and runs `make check` on a clean clone. The runs below are kept outside CI:

    make crossings
    make tune_parasitic
    make model_sweep
    make swing_sweep
    make dac_pattern
    make seq_flow
    make plots PYTHON_EXE=/path/to/python-with-klayout

`make plots` writes every PNG in this document from its bench runs (`doc/plots/*.gp`), and also runs `make model_sweep`. `make swing_sweep` writes the full-scale table and the data of `doc/baures_swing.png`, which `make doc/baures_swing.png` then draws. `make dac_pattern` writes the wake-up's DAC pattern, which is committed. The plots are committed with the `.gp` scripts and the make target that generate them.

## 14. Design notes


Each design failure met so far is written up in `doc/notes/`, with its cause and fix. The review of the plan is kept in `doc/design_review.rst`.
