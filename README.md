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

The sink array is drawn (`layout/sink_array.py`, 1986 x 281 um, 558 transistors in its extracted netlist) and
every bench that holds it simulates its extracted netlist. The other blocks are schematics.

![Drawn sink array](doc/layout_sink_array.png)

## Results

The figures below come from `signoff run signoff/initbalancedac.toml` and `signoff run signoff/sink_array.toml` as
`.ci/run` ran them on a clean clone of commit 306ff14 on 2026-12-23, with an empty HOME (22 minutes of wall time,
143 CPU minutes on 8 cores). The sink array is its extracted layout in every bench that holds it; every other block
is its schematic. The corners are tt (3.3 V, 37 C), ss_cold (3.0 V, -20 C, resistors and capacitors high) and
ff_hot (3.6 V, 85 C, low), with dvdd and vh at the ends of their ranges. The mismatch column is the worst of five
fixed-seed samples at tt. Every binding and own row was met, the pending list was empty, and both configurations
ended `SIGNOFF PASS`.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch |
|---|---|---|---|---|---|
| Balance of a full-scale biphasic pulse (`system.balance_pct`) | at most 1% | 0.050% | 0.071% | 0.028% | |
| Mismatch after calibration (`system.mismatch_pct`) | at most 1% | 0.001% | 0.055% | 0.031% | 0.12% |
| Mismatch before trim (`system.mismatch_untrimmed_pct`) | printed | 0.25% | 0.44% | 0.28% | 0.51% |
| Trim code after calibration, distance from 0 and 63 (`system.trim_margin_codes`) | at least 8 | 31 | 30 | 31 | 30 |
| Calibration done after reset release (`system.done_us`) | at most 80 us | 49.5 us | 49.5 us | 49.5 us | |
| Sink and source on-edge difference (`system.edge_delay_difference_ns`) | at most 100 ns | 36 ns | 14 ns | 30 ns | |
| Quiescent current, code 0 (`system.iq_ma`) | at most 1.2 mA at tt | 0.53 mA | | | |
| Full-scale sink current (`sink_dc.fs_ma`) | 2.4225 to 2.6775 mA | 2.543 mA | 2.539 mA | 2.549 mA | |
| Sink DNL, least (`sink_dc.dnl_min_lsb`) | above -0.9 LSB | -0.15 | -0.08 | -0.23 | |
| Source DNL, least (`source_dc.dnl_min_lsb`) | above -0.9 LSB | -0.29 | -0.17 | -0.45 | |
| Sink compliance, five levels 0.8 to 4.5 V (`sink_dc.compliance_pct`) | at most 1% | 0.013% | 0.008% | 0.16% | |
| Source compliance, five levels (`source_dc.compliance_pct`) | at most 1% | 0.16% | 0.18% | 0.21% | |
| Sink settling on, codes 1/128/255 (`sink_step.on_us`) | at most 1.5 us | 0.46/0.42/0.44 us | 0.54/0.61/0.65 us | 0.39/0.34/0.37 us | |
| Sink settling off, worst code (`sink_step.off_us`) | at most 0.5 us | 0.003 us | 0.004 us | 0.003 us | |
| Sink overshoot, codes 1/128/255 (`sink_step.overshoot_pct`) | at most 5% | 2.2/3.6/1.2% | 1.7/0.7/0.1% | 2.8/3.7/0.7% | |
| Source settling on, codes 1/128/255 (`source_step.on_us`) | at most 1.5 us | 0.34/0.46/0.49 us | 0.47/0.58/0.62 us | 0.25/0.38/0.40 us | |
| Source settling off, worst code (`source_step.off_us`) | at most 0.5 us | 0.006 us | 0.006 us | 0.006 us | |
| Source overshoot, codes 1/128/255 (`source_step.overshoot_pct`) | at most 5% | 0.9/1.0/0.3% | 0.7/1.0/0.2% | 1.0/0.2/0.4% | |
| Sink loop phase margin, least of 16 (`sink_loop.phase_margin_deg`) | at least 45 deg | 55.4 deg | 56.1 deg | 55.8 deg | |
| Source loop phase margin, least of 16 (`source_loop.phase_margin_deg`) | at least 45 deg | 58.6 deg | 57.7 deg | 58.9 deg | |
| Output current with a supply missing (`powerup`, `powerup_late`, `dropout` `.leak_ua`) | at most 1 uA | 0.43 uA | 0.42 uA | 0.42 uA | |
| Mid-code balance, no-gap pair (`system.mismatch_mid_pct`, stretch) | at most 1% | | | | 0.58% |
| Sink DNL magnitude under mismatch (`sink_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB | | | | 0.68 LSB |
| Source DNL magnitude under mismatch (`source_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB | | | | 0.65 LSB |
| Model against transistors, full scale (`model.fs_error_pct`) | at most 2% | 0.031% | 0.050% | 0.076% | |
| Failed checks of the logic bench (`logic.failures`) | 0 | 0 | | | |
| Control outputs unknown after reset (`logic.unknown_outputs`) | 0 | 0 | | | |
| Routing violations of the control (`flow.route_violations`) | 0 | 0 | | | |
| Worst setup and hold slack of the control, slow and fast corners, 5% derate (`flow`) | at least 0 | 18.0 ns and 0.16 ns | | | |
| Drawn sink array full scale (`sink_array_check.fs_ma`, analog configuration) | 2.4225 to 2.6775 mA | met | met | met | |

The drawn sink array passes KLayout's and Magic's DRC with no marker and matches its schematic in LVS; density and
antenna rules were not run. The four planted faults were caught: an MSB bottom strap drawn 0.68 um wide (strap
test), the avdd pull-up of `hold_vh` left out of the supply monitor (`monitor_avdd_threshold`), one unit left out
of the source copy's degeneration string, which moves the model's source reference error by about 7%
(`reference_ratio`), and the comparator's sense inverted for trim bit 2 in the SAR (`logic_bench`). The supply benches recalibrate twice in `dropout` and count no harness error, and no
calibration finishes while a supply is missing. The twenty-sample records at tt are in `doc/mismatch-record.md`;
there one source sample of twenty has a DNL magnitude of 1.04 LSB.

### Run time

The run above took 22 minutes of wall time and 143 CPU minutes (user and system time of `.ci/run` and its
children) on 8 cores, against an aim of 30 minutes and 150 CPU minutes. On a 2-core machine it should take about 75
minutes, inside CI's 120. A second clean-clone run, of commit b1bd943 (later documents and a testbench refactor),
printed the same figures but took 33 minutes and 213 CPU minutes, because the host was about 35% slower at the time:
the `model` bench alone at tt took 113 s right after it, against 83 s earlier in the day. At that speed a 2-core
machine would need about 107 minutes, so the margin to CI's 120 minutes depends on the host. The minutes per bench below are the sums of each run's wall time, from its run folder's
file times, with 8 runs sharing 8 cores.

| Bench | Runs | Minutes |
|---|---|---|
| system | 3 corners and 5 samples | 27 |
| sink_dc | 3 corners and 5 samples | 25 |
| dropout, powerup, powerup_late | 3 corners each | 44 |
| sink_loop, source_loop | 3 corners each | 16 |
| source_dc | 3 corners and 5 samples | 9 |
| sink_step, source_step | 9 each | 7 |
| cal_sensor_check, supply_monitor_check, reference_check, shifter_check | 17 | 8 |
| model | 3 corners | 3.4 |
| flow, logic | 1 each | 1.2 |
| fault reruns (supply monitor, reference, logic) | 7 | 4.6 |

Earlier runs took 347 and then 165 CPU minutes. `sink_dc` reads its 256 codes from one Gray-coded transient instead
of 256 operating points, each of which needed gmin stepping on the extracted array, and both dc benches now hold
each code for 5 us instead of 8 us (DNL within 0.001 LSB and compliance within 0.001% of the longer holds at tt and
ff_hot, settling drift at most 0.002 LSB). The system bench's clock stops once calibration is done, the supply
benches take their clock from a sine generator squared by the pin buffer, because a pulse source's corners cut the
time step at every edge, and the sensor check steps at 2 ns instead of 0.5 ns. About 30% of every whole-circuit run
is spent reading and expanding the kit's device models, which no bench change can remove.

`make system` alone, the whole circuit at tt with the extracted array, took about 5 minutes of one core.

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
| `make test` | runs the tests of the bench figure scripts, the generated netlist and the layout's straps |

`make signoff` runs `signoff run signoff/initbalancedac.toml`, every bench at every corner and every mismatch
sample, and `signoff run signoff/sink_array.toml`, the drawn array's DRC, LVS, extraction and check bench, as CI
does. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`, with its reason. `make crossings` runs each block's shortest bench at the corner
crossings (`doc/crossings.md`), and `make mismatch-record` runs twenty mismatch samples of the dc and reference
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
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings |
| `doc/` | the datasheet and its plots, the design review, the crossings and mismatch records, the layout picture, and a note on each circuit that failed on its way |
