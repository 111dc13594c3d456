# InitBalanceDAC

InitBalanceDAC is a bipolar 8-bit stimulation current source for a neurostimulator chip in SKY130. A sink array
pulls up to 2.55 mA out of the electrode and a source array, its mirror image referenced to VH, pushes the same
current into it. At every start-up a successive-approximation loop trims the source reference until the two
full-scale currents balance into an on-chip resistor, so the two phases of a biphasic pulse carry the same charge
within 1%.

Each array has eight binary-weighted branches held at a fixed 200 mV sense voltage. In each branch an OTA drives a
g5v0d10v5 pass device until the drop across its res_high_po sense resistor equals the reference, so the drop is the
same at every code. Bits 0 to 4 use a symmetrical OTA with a cascoded output mirror, and bits 5 to 7 a folded
cascode whose large input pair and long current sinks sit outside the signal path, for low offset. Every branch has one pass device to the output pin
and one to the calibration node, both on the same sense resistor, so the calibration measures the very resistors,
OTAs and references that stimulate. A buffer drives the sink OTAs' inputs and a VH-domain follower the source
OTAs' inputs, so the input pairs cannot kick the reference strings at a pulse edge. The sink's reference string
returns to the sink array's sense ground, the star point of its sense resistors, so the current leaving the array
through its vss lead does not move vref_sink.

```
                 dvdd                          avdd                              vh
             +-----------+                 +------------+
 code[7:0] ->|           |-> shifter x10 ->| sink_array |---> isink
 sink_on   ->|  control  |   (to avdd)     |  8 OTAs    |
 src_on    ->|  (SAR,    |                 +-----+------+       +--------------+
 clk       ->|   gating) |-> shifter x15 --------+------------->| source_array |---> isrc
 rst_n     ->|           |   (to vh)             | cal          |  8 OTAs      |
 done     <--|           |<-- cmp -- cal_sensor <+<-------------+--------------+
             +-----------+                       +-- Rcal 2.5 kOhm --> vcal (2.5 V)
 iref -> reference -> vref_sink (buffered), pbias -> sink_array -> vss_sense -> reference string
                   -> vref_source (trimmed, followed), nbias -> source_array
 supply_monitor -> hold_avdd, hold_vh -> shifters and gate clamps (every branch off)
                -> hold_vh -> sink gate clamps in the vh domain
                -> supply_ok -> control reset
```

The sink array is drawn (`layout/sink_array.py`, 1978 x 286 um, 552 transistors in its extracted netlist) and
every bench that holds it simulates its extracted netlist. The other blocks are schematics.

![Drawn sink array](doc/layout_sink_array.png)

## Results

The figures below come from `signoff run signoff/initbalancedac.toml`, `signoff/sink_array.toml` and
`signoff/crossings.toml` as `.ci/run` ran them on a clean clone of commit dac0dcd on 2026-12-24, with an empty HOME
(41 minutes of wall time, 298 CPU minutes on 8 cores). The sink array is its extracted layout in every bench that
holds it; every other block is its schematic. The corners are tt (3.3 V, 37 C), ss_cold (3.0 V, -20 C, resistors and
capacitors high) and ff_hot (3.6 V, 85 C, low), with dvdd and vh at the ends of their ranges. The mismatch column is
the worst of five fixed-seed samples at tt. The two range rows run at ss_cold and ff_hot only, and the two crossing
rows at the corner named with the crossing's supplies. Every binding and own row was met, and all three
configurations ended `SIGNOFF PASS`. One stretch row, which gates nothing, was missed: the sink's DNL under mismatch
read 2.47 LSB at the MSB step in the first sample (see `doc/mismatch-record.md`). The crossings' rows read 1.13%
(`source_overshoot_passive_low`) and 0.007% (`sink_overshoot_passive_low_high_supplies`) against 5%.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch |
|---|---|---|---|---|---|
| Balance of a full-scale biphasic pulse (`system.balance_pct`) | at most 1% | 0.184% | 0.186% | 0.036% |  |
| Mismatch after calibration (`system.mismatch_pct`) | at most 1% | 0.099% | 0.026% | 0.058% | 0.098% |
| Mismatch before trim (`system.mismatch_untrimmed_pct`) | printed | 0.40% | 0.47% | 0.44% | 1.36% |
| Trim code after calibration, distance from 0 and 63 (`system.trim_margin_codes`) | at least 8 | 30 | 30 | 30 | 27 |
| Calibration done after reset release (`system.done_us`) | at most 80 us | 49.5 us | 49.5 us | 49.5 us |  |
| Sink and source on-edge difference (`system.edge_delay_difference_ns`) | at most 100 ns | 14 ns | 28 ns | 48 ns |  |
| Quiescent current, code 0 (`system.iq_ma`) | at most 1.2 mA at tt | 0.60 mA |  |  |  |
| Full-scale sink current (`sink_dc.fs_ma`) | 2.4225 to 2.6775 mA | 2.543 mA | 2.542 mA | 2.549 mA |  |
| Sink DNL, least (`sink_dc.dnl_min_lsb`) | above -0.9 LSB | -0.00 | -0.00 | -0.00 |  |
| Source DNL, least (`source_dc.dnl_min_lsb`) | above -0.9 LSB | -0.01 | -0.00 | -0.06 |  |
| Sink branch error against its weight, largest (`sink_dc.branch_error_max_pct`) | at most 0.1% at tt | 0.016% |  |  |  |
| Source branch error against its weight, largest (`source_dc.branch_error_max_pct`) | at most 0.1% at tt | 0.035% |  |  |  |
| Sink compliance, five levels 0.8 to 4.5 V (`sink_dc.compliance_pct`) | at most 1% | 0.006% | 0.003% | 0.163% |  |
| Source compliance, five levels (`source_dc.compliance_pct`) | at most 1% | 0.16% | 0.18% | 0.20% |  |
| Sink settling on, codes 1/128/255 (`sink_step.on_us`) | at most 1.5 us | 0.48/0.66/0.66 us | 0.63/0.73/0.72 us | 0.41/0.63/0.63 us |  |
| Sink settling off, worst code (`sink_step.off_us`) | at most 0.5 us | 0.004 us | 0.004 us | 0.004 us |  |
| Sink overshoot, codes 1/128/255 (`sink_step.overshoot_pct`) | at most 5% | 1.8/0.01/0.01% | 2.2/0.00/0.01% | 2.1/0.01/0.01% |  |
| Source settling on, codes 1/128/255 (`source_step.on_us`) | at most 1.5 us | 0.35/0.58/0.58 us | 0.49/0.74/0.73 us | 0.26/0.47/0.46 us |  |
| Source settling off, worst code (`source_step.off_us`) | at most 0.5 us | 0.006 us | 0.008 us | 0.006 us |  |
| Source overshoot, codes 1/128/255 (`source_step.overshoot_pct`) | at most 5% | 1.0/0.6/0.1% | 0.8/1.0/0.3% | 1.2/0.1/0.0% |  |
| Sink loop phase margin, least of 16 (`sink_loop.phase_margin_deg`) | at least 45 deg | 57.1 deg | 57.9 deg | 56.3 deg |  |
| Source loop phase margin, least of 16 (`source_loop.phase_margin_deg`) | at least 45 deg | 60.3 deg | 59.5 deg | 60.5 deg |  |
| Sink output loops at 0.8 and 4.5 V, least of 16 (`sink_loop_range.phase_margin_deg`) | at least 45 deg |  | 57.1 deg | 55.5 deg |  |
| Source output loops at VH - 0.8 and VH - 4.5 V, least of 16 (`source_loop_range.phase_margin_deg`) | at least 45 deg |  | 57.4 deg | 59.3 deg |  |
| Reference buffer phase margin (`reference_loop.pm_buffer_deg`) | at least 45 deg | 59.8 deg | 65.1 deg | 57.5 deg |  |
| Reference follower phase margin (`reference_loop.pm_follower_deg`) | at least 55 deg | 60.8 deg | 64.5 deg | 58.2 deg |  |
| Output current with a supply missing (`powerup.leak_ua`) | at most 1 uA | 0.40 uA | 0.40 uA | 0.39 uA |  |
| Output current with a supply missing (`powerup_late.leak_ua`) | at most 1 uA | 0.40 uA | 0.40 uA | 0.39 uA |  |
| Output current with a supply missing (`dropout.leak_ua`) | at most 1 uA | 0.02 uA | 0.02 uA | 0.02 uA |  |
| Mid-code balance, no-gap pair (`system.mismatch_mid_pct`, stretch) | at most 1% |  |  |  | 0.31% |
| Sink DNL magnitude under mismatch (`sink_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB |  |  |  | 2.47 LSB (missed) |
| Source DNL magnitude under mismatch (`source_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB |  |  |  | 0.80 LSB |
| Model against transistors, full scale (`model.fs_error_pct`) | at most 2% | 0.026% | 0.055% | 0.056% |  |
| Failed checks of the logic bench (`logic.failures`) | 0 | 0 |  |  |  |
| Control outputs unknown after reset (`logic.unknown_outputs`) | 0 | 0 |  |  |  |
| Routing violations of the control (`flow.route_violations`) | 0 | 0 |  |  |  |
| Worst setup slack of the control, slow and fast corners, 5% derate (`flow.setup_slack_ns`) | at least 0 | 18.03 ns |  |  |  |
| Worst hold slack of the control (`flow.hold_slack_ns`) | at least 0 | 0.16 ns |  |  |  |
| Sink overshoot at code 128, avdd 3.6 V (`sink_step.overshoot_pct`, crossing row) | at most 5% |  | 0.004% |  |  |
| Sink current at code 255 after 5 us, avdd 3.0 V (`sink_step.final_ma`, crossing row) | 2.4225 to 2.6775 mA |  |  | 2.546 mA |  |
| Drawn sink array full scale (`sink_array_check.fs_ma`, analog configuration; 2.549 to 2.553 mA) | 2.4225 to 2.6775 mA | met | met | met | |

The drawn sink array passes KLayout's and Magic's DRC with no marker and matches its schematic in LVS; density and
antenna rules were not run. The four planted faults were caught: the MSB's eight top-row return lanes drawn 0.8 um wide
instead of 2.08 um in the layout and its schematic lines (the sense-path test, which reads the metal resistors of the extracted netlist), the
avdd pull-up of `hold_vh` left out of the supply monitor (`monitor_avdd_threshold`), one unit left out of the source
copy's degeneration string (`reference_ratio`), and the comparator's sense inverted for trim bit 2 in the SAR
(`logic_bench`). The supply benches recalibrate twice in `dropout` and count no harness error, and no calibration
finishes while a supply is missing. The twenty-sample records in `doc/mismatch-record.md` were run on this circuit.

The sink's on edge now trails or leads the source's by 14 to 48 ns, after the pads of bits 5 to 7 grew to keep the
faster folded sink OTA in step (`doc/failures/edge-matching.md`).

### Run time

The run above took 41 minutes of wall time and 298 CPU minutes (user and system time of `.ci/run` and its children)
on 8 cores, against an aim of 30 minutes and 150 CPU minutes, so it misses both aims, and a 2-core machine would need
about 150 minutes against CI's 120. The item stands on the pending list (`ci:cpu_minutes`). The host ran slowly that
hour: benches whose circuits did not change since the run of b8c4c05 (232 CPU minutes) took 1.6 to 1.9 times as long
(`source_dc` 22.4 against 14.2 minutes, `cal_sensor_check` 10.9 against 5.7). The supply benches and `system` now run
at ngspice's looser step control for XSPICE devices with Gear integration, which took a third off the supply benches
and a fifth off `system` with the same figures in side-by-side runs; the attempts that did not pay are in
`doc/failures/ci-run-time.md`. The minutes per bench below are the sums of each run's wall time, from its run
folder's file times, with 8 runs sharing 8 cores; the model, logic and flow benches and the fault reruns make up the
rest.

| Bench | Runs | Minutes |
|---|---|---|
| sink_dc | 3 corners and 5 samples | 59.7 |
| system | 3 corners and 5 samples | 51.0 |
| dropout, powerup, powerup_late | 3 corners each | 59.5 |
| source_dc | 3 corners and 5 samples | 22.4 |
| sink_loop, source_loop | 3 corners each | 36.5 |
| sink_loop_range, source_loop_range | 2 corners and 2 levels each | 10.0 |
| reference_loop | 3 corners | 2.0 |
| sink_step, source_step | 11 and 9 | 18.1 |
| cal_sensor_check, supply_monitor_check, reference_check, shifter_check | 17 | 22.6 |

`sink_dc` spends more than half of its time points in the 20 ns after each code edge, where the kit's buffers and
the level shifters switch, and the loop benches spend almost all their time in operating points, because ngspice
solves one again for every ac analysis and each needs gmin stepping. The loop benches save only the nodes that their
gains need, because eight runs at once that kept every node of the extracted array ran the machine out of memory.

`make system` alone, the whole circuit at tt with the extracted array, takes about 5 to 6 minutes of one core.

## Operation

After `rst_n` rises, and once `supply_monitor` reports every supply valid, the control drives both arrays at code
255 into the calibration node. The net current flows through Rcal to the 2.5 V level `vcal`, and the comparator
reads its sign once in each 6 us step of the search. A half-step current (3.2 uA) is drawn from the node during the
search, so the result rounds to the nearest trim code. `done` rises 50 clock cycles after reset release.

| Phase | Cycles at 1 MHz | Action |
|---|---|---|
| Reset synchroniser | 2 | `rst_n` and `supply_ok` are taken into the clock domain |
| Start | 8 | both arrays at code 255 into the calibration node, trim 32 |
| Search | 36 | six trim bits, each set, settled for five cycles, then strobed |
| Verify | 4 | half-step current off, final trim held |
| Done | | `done` high, outputs released to the pins |

After `done`, `sink_on` and `src_on` gate `code` onto the enables without a register, so the pulse edges follow
the pins, and a cathodic phase may end on the same edge as the anodic phase starts. Keep `code` stable during a
pulse. A dropout of any supply resets the control through `supply_ok`, and the calibration runs again when the
supplies return. While avdd is missing, `hold_vh` clamps every sink pass gate from the VH domain, because the sink
pass devices conduct without avdd. Keep VH up whenever an electrode is connected, because the source pass devices'
drains meet their VH well.

## Pins

| Pin | Range | Notes |
|---|---|---|
| avdd | 3.0 to 3.6 V | sink array, reference, comparator |
| vh | 4.5 to 5.5 V | source array, trim tree and source follower |
| dvdd | 1.62 to 1.98 V | control logic and its buffers |
| iref | 10 uA into the pin | bench reference current; the pin is clamped near 2.4 V while avdd is missing |
| vcal | 2.5 V | far end of Rcal |
| isink | 0.8 to 4.5 V | sink output |
| isrc | VH - 4.5 to VH - 0.8 V | source output |
| temperature | -20 to 85 C | typical corner at 37 C |

## Model

`model/initbalancedac_model.sv` is a real-number SystemVerilog model of the analog part for chip-level simulation
in Icarus. It has the pins of the analog top level, with currents and supplies as `real` values, and reads like
its equations: binary-weighted branches with their own errors and output conductance, the source reference against
the trim, first-order settling after a delay, and the comparator with its offset. The `model` bench fits its
parameters at each corner from short block runs and compares it with transistor runs that were not used in the fit;
the datasheet (`doc/datasheet.md`) gives its use, its parameters and what it leaves out.

The model and the control ran a calibration and a 1 ms train of five full-scale biphasic pulses into the electrode
model in 0.04 s of Icarus time (`make model-train`, with the parameters that the model bench fitted at tt in the run
above), against 193 s of ngspice time for the 314 us of the system bench at tt in that run. The model calibrated to
trim 31, as the transistors did, and gave a worst pulse balance of 0.041% against the transistors' 0.050%.

## Control logic

The control (`rtl/initbalancedac_control.sv`) has a self-checking testbench around itself and the model
(`benches/logic_tb.sv`), a reset test that drives every input to X (`benches/reset_tb.sv`), both run by
`scripts/logic_bench.sh`, and a flow script (`flow/run_flow.sh`) that runs the stock OpenROAD flow on
sky130_fd_sc_hd at the slow and fast corners with a 5% derate. In the run above the logic bench counted no failed check over 951 calibrations and the other cases, the reset test
found no unknown output, and the flow routed the control (227 instances on a 60 x 60 um die) with no violation, a
worst setup slack of 18.0 ns and a worst hold slack of 0.16 ns.

## Quick start

You need the tools of the machine image: ngspice, Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`), the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The two commands below install the Python
test runner, build the control logic and draw the sink array themselves.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at the typical corner alone (calibration from reset release, then biphasic pulses), about 5 minutes after the build |
| `make test` | runs the tests of the bench figure scripts, the generated netlist and the sense path of the extracted array |

`make signoff` runs `signoff run signoff/initbalancedac.toml`, every bench at every corner and every mismatch
sample, `signoff run signoff/sink_array.toml`, the drawn array's DRC, LVS, extraction and check bench, and
`signoff run signoff/crossings.toml`, the crossing rows at a corner that the main configuration cannot reach, as CI
does. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, with its reason. `make crossings` runs each block's shortest bench at the corner
crossings (`doc/crossings.md`, `JOBS=N` runs N at a time), and `make mismatch-record` runs twenty mismatch samples of the dc and reference
benches (`doc/mismatch-record.md`); neither runs in CI. `make logic` and `make flow` run the logic bench and the
flow alone, `make model-train` runs the model and the control over a 1 ms pulse train with the parameters of the
last sign-off run at tt, and `make plots` draws the datasheet's plots from that run (it installs matplotlib from
PyPI on first use).

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `initbalancedac.spice` is the top level |
| `layout/` | the klayout.db script that draws the sink array and prints its straps |
| `rtl/` | the control logic in SystemVerilog |
| `model/` | the real-number model of the analog part |
| `flow/` | the OpenROAD flow script of the control, its settings and constraints |
| `benches/` | ngspice testbenches and their includes (the control path, the d_cosim harness, the loop set-up, the supply bench set-up and the Gray-coded code sweep), the model's fit decks, and the Icarus testbenches of the model and the control |
| `scripts/` | bench figure scripts, the model and logic bench runners, the datasheet plots and the trimmed-string netlist writer |
| `signoff/` | the sign-off configurations (main, drawn sink array, crossings), the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings |
| `doc/` | the datasheet and its plots, the design review, the crossings and mismatch records, the layout picture, and a note on each circuit that failed on its way |
