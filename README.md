# InitBalanceDAC

InitBalanceDAC is a bipolar 8-bit stimulation current source for a neurostimulator chip in SKY130. A sink array
pulls up to 2.55 mA out of the electrode and a source array, its mirror image referenced to VH, pushes the same
current into it. At every start-up a successive-approximation loop trims the source reference until the two
full-scale currents balance into an on-chip resistor, so the two phases of a biphasic pulse carry the same charge
within 1%.

Each array has eight binary-weighted branches held at a fixed 200 mV sense voltage. In each branch an OTA drives a
g5v0d10v5 pass device until the drop across its res_high_po sense resistor equals the reference, so the drop is the
same at every code. Bits 0 to 4 use a symmetrical OTA, and bits 5 to 7 a folded cascode whose large input pair and
long current sinks sit outside the signal path, for low offset. Every branch has one pass device to the output pin
and one to the calibration node, both on the same sense resistor, so the calibration measures the very resistors,
OTAs and references that stimulate. A buffer drives the sink OTAs' inputs and a VH-domain follower the source
OTAs' inputs, so the input pairs cannot kick the reference strings at a pulse edge.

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
 iref -> reference -> vref_sink (buffered), pbias -> sink_array
                   -> vref_source (trimmed, followed), nbias -> source_array
 supply_monitor -> hold_avdd, hold_vh -> shifters and gate clamps (every branch off)
                -> hold_vh -> sink gate clamps in the vh domain
                -> supply_ok -> control reset
```

The sink array is drawn (`layout/sink_array.py`, 2219 x 279 um) and every bench that holds it simulates its
extracted netlist. The other blocks are schematics.

![Drawn sink array](doc/layout_sink_array.png)

## Results

The figures below come from `signoff run signoff/initbalancedac.toml` and `signoff run signoff/sink_array.toml` as
`.ci/run` ran them on a clean clone of commit 0dc49af on 2026-12-23, with an empty HOME (24 minutes of wall time,
165 CPU minutes on 8 cores). The sink array is its extracted layout in every bench that holds it; every other block
is its schematic. The corners are tt (3.3 V, 37 C), ss_cold (3.0 V, -20 C, resistors and capacitors high) and
ff_hot (3.6 V, 85 C, low), with dvdd and vh at the ends of their ranges. The mismatch column is the worst of five
fixed-seed samples at tt. Every binding and own row was met, and the main configuration ended `SIGNOFF OPEN` with
only the pending rows of the model, the logic bench and the flow failing.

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
| Source DNL, least (`source_dc.dnl_min_lsb`) | above -0.9 LSB | -0.29 | -0.17 | -0.46 | |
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
| Drawn sink array full scale (`sink_array_check.fs_ma`, analog configuration) | 2.4225 to 2.6775 mA | met | met | met | |

The drawn sink array passes KLayout's and Magic's DRC with no marker and matches its schematic in LVS; density and
antenna rules were not run. Its planted fault, an MSB bottom strap drawn 0.68 um wide, is caught by the strap test,
and the planted supply-monitor fault (the avdd pull-up of `hold_vh` left out) is caught by
`monitor_avdd_threshold`. The supply benches recalibrate twice in `dropout` and count no harness error, and no
calibration finishes while a supply is missing. The twenty-sample records at tt are in `doc/mismatch-record.md`;
there one source sample of twenty has a DNL magnitude of 1.04 LSB.

### Run time

The run above took 24 minutes of wall time and 165 CPU minutes (user and system time of `.ci/run` and its
children) on 8 cores, against an aim of 30 minutes and 150 CPU minutes, so the CPU aim is still missed by about
10%. On a 2-core machine it should take about 85 minutes, inside CI's 120. The minutes per bench below are the sums
of each ngspice run's wall time, from its run folder's file times, with 8 runs sharing 8 cores.

| Bench | Runs | Minutes |
|---|---|---|
| sink_dc | 3 corners and 5 samples | 32 |
| system | 3 corners and 5 samples | 31 |
| dropout, powerup, powerup_late | 3 corners each | 53 |
| sink_loop, source_loop | 3 corners each | 19 |
| source_dc | 3 corners and 5 samples | 11 |
| sink_step, source_step | 9 each | 8 |
| cal_sensor_check, supply_monitor_check, reference_check, shifter_check | 17 | 8 |

The earlier CI run (commit 1083025) took 347 CPU minutes. Four bench changes cut it, each compared at tt with the earlier
form of its bench (DNL within 0.006 LSB, balance within 0.001%): `sink_dc` reads its 256 codes from one
Gray-coded transient instead of 256 operating points, each of which needed gmin stepping on the extracted array;
the system bench's clock stops once calibration is done; the supply benches take their clock from a sine
generator squared by the pin buffer, because a pulse source's corners cut the time step at every edge; and the
sensor check steps at 2 ns instead of 0.5 ns. About 30% of every whole-circuit run is spent reading and
expanding the kit's device models, which no bench change can remove.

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
benches (`doc/mismatch-record.md`); neither runs in CI.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `initbalancedac.spice` is the top level |
| `layout/` | the klayout.db script that draws the sink array and prints its straps |
| `rtl/` | the control logic in SystemVerilog |
| `benches/` | ngspice testbenches and their includes: the control path, the d_cosim harness, the loop set-up, the supply bench set-up and the Gray-coded code sweep |
| `scripts/` | bench figure scripts and the trimmed-string netlist writer |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings |
| `doc/` | the design review, the crossings and mismatch records, the layout picture, and a note on each circuit that failed on its way |
