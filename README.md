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
`.ci/run` ran them on a clean clone of commit c024b15 on 2026-12-23 (46 minutes of wall time, 321 CPU minutes on
8 cores). The sink array is its extracted layout in every bench that holds it; every other block is its schematic.
The corners are tt (3.3 V, 37 C), ss_cold (3.0 V, -20 C, resistors and capacitors high) and ff_hot (3.6 V, 85 C,
low), with dvdd and vh at the ends of their ranges. The mismatch column is the worst of five fixed-seed samples at
tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch |
|---|---|---|---|---|---|
| Balance of a full-scale biphasic pulse (`system.balance_pct`) | at most 1% | 0.25% | 0.60% | 0.66% | 0.40% |
| Mismatch after calibration (`system.mismatch_pct`) | at most 1% | 0.022% | 0.073% | 0.11% | 0.13% |
| Mismatch before trim (`system.mismatch_untrimmed_pct`) | printed | 0.23% | 0.33% | 0.59% | 0.89% |
| Trim code after calibration, distance from 0 and 63 (`system.trim_margin_codes`) | at least 8 | 31 | 31 | 29 | 29 |
| Calibration done after reset release (`system.done_us`) | at most 80 us | 49.5 us | 49.5 us | 49.5 us | 49.5 us |
| Quiescent current, code 0 (`system.iq_ma`) | at most 1.2 mA at tt | 0.50 mA | 0.49 mA | 0.52 mA | |
| Full-scale sink current (`sink_dc.fs_ma`) | 2.4225 to 2.6775 mA | 2.543 mA | 2.541 mA | 2.587 mA | |
| Sink DNL, least (`sink_dc.dnl_min_lsb`) | above -0.9 LSB | -0.14 | -0.04 | -0.01 | -0.57 |
| Source DNL, least (`source_dc.dnl_min_lsb`) | above -0.9 LSB | -0.28 | -0.17 | -0.25 | -0.61 |
| Sink compliance, five levels 0.8 to 4.5 V (`sink_dc.compliance_pct`) | at most 1% | 0.012% | 0.007% | 1.73% (missed, fixed since) | |
| Source compliance, five levels (`source_dc.compliance_pct`) | at most 1% | 0.17% | 0.18% | 0.29% | |
| Sink settling on, codes 1/128/255 (`sink_step.on_us`) | at most 1.5 us | 0.52/0.56/0.58 us | 0.60/0.98/0.98 us | 0.45/0.48/0.50 us | |
| Sink settling off (`sink_step.off_us`) | at most 0.5 us | 0.003 us | 0.004 us | 0.003 us | |
| Source settling on, codes 1/128/255 (`source_step.on_us`) | at most 1.5 us | 0.34/0.31/0.32 us | 0.47/0.45/0.53 us | 0.25/0.29/0.30 us | |
| Source settling off (`source_step.off_us`) | at most 0.5 us | 0.005 us | 0.005 us | 0.005 us | |
| Sink loop phase margin, least of 16 (`sink_loop.phase_margin_deg`) | at least 45 deg | 51.3 deg | 51.2 deg | 52.9 deg | |
| Source loop phase margin, least of 16 (`source_loop.phase_margin_deg`) | at least 45 deg | 44.0 deg (missed, fixed since) | 44.1 deg (missed) | 49.2 deg | |
| Mid-code balance, no-gap pair (`system.mismatch_mid_pct`, stretch) | at most 1% | 0.21% | 0.59% | 0.27% | 0.33% |
| Sink DNL magnitude under mismatch (`sink_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB | | | | 0.57 LSB |
| Source DNL magnitude under mismatch (`source_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB | | | | 0.61 LSB |
| Drawn sink array full scale (`sink_array_check.fs_ma`, analog configuration) | 2.4225 to 2.6775 mA | met | met | met | |

The drawn sink array passes KLayout's and Magic's DRC with no marker and matches its schematic in LVS (371 devices,
25 ports); density and antenna rules were not run. Its planted fault, an MSB bottom strap drawn 0.68 um wide, is
caught by the strap test, and the planted supply-monitor fault (the avdd pull-up of `hold_vh` left out) is caught
by `monitor_avdd_threshold`.

The same run failed rows that are fixed since, each confirmed with the `signoff sim` runs named here, on
2026-12-23 (the mismatch samples were not run again):

- Sink compliance at ff_hot (1.73%). The folded OTA's fold clamps conducted at the normal fold level at ff_hot and
  cost the loop its gain. They are now long and narrow (w=1, l=4). `sink_dc` at ff_hot on the extracted array gave
  0.30%, with full scale 2.552 mA and least DNL -0.18 LSB (tt 0.010% and -0.14 LSB, ss_cold 0.007% and -0.04 LSB),
  and `sink_loop` kept 51.1 to 52.9 deg at the three corners.
- Source loop margin at tt and ss_cold (44 deg). The pads of source bits 5 to 7 are 25% wider a side. `source_loop`
  gave 59.7, 58.7 and 64.3 deg at tt, ss_cold and ff_hot (those runs still had the earlier sink fold clamps).
- `powerup` at ss_cold and ff_hot and `dropout` at ss_cold stopped with an Icarus time reversal in d_cosim. The
  supply benches now give d_cosim a 3 ns delay, and `powerup` at tt and ff_hot, `powerup_late` at ss_cold and
  `dropout` at tt and ff_hot ran to the end with every row met (leakage at most 0.42 uA, two recalibrations, no
  harness error). `powerup` and `dropout` at ss_cold ran to the end with the 3 ns delay before the last clamp change.
- The on-edge difference of the two arrays (158 ns at tt, 329 ns at ss_cold). The wider source pads slow the source
  gates as much as the sink's, and `system` now gives 29, 47 and 21 ns at tt, ss_cold and ff_hot, with a full-scale
  balance of 0.067%, 0.14% and 0.053% and a calibrated mismatch of 0.018%, 0.073% and 0.015%.

Two own rows stay open in `signoff/pending`, each with its attempts in `doc/failures/`: the sink overshoot (11.3% at
code 1 at tt and 20% at code 128 at ss_cold on the extracted array with the final fold clamps) and the source
overshoot (5.3% at code 128 at ss_cold). The real-number model, the logic bench, the logic flow and their faults are
not built yet.

Other figures of the same run: `half_step_ua` is 3.05 to 3.17 uA, the avdd dropout in a cathodic phase leaves
0.03 uA at tt (`dropout.leak_ua`), and `harness_errors` is 0 at every corner. signoff noted that a system run reached
its operating point only through ngspice's transient fallback. That run starts from that state and calibrates from
reset release; the note was not followed further.

### Run time

The CI run above took 46 minutes of wall time and 321 CPU minutes on 8 cores, against an aim of 30 minutes and
150 CPU minutes. The extracted sink array is the main cost: `sink_dc` on it takes about 8 minutes a run against 2 on
the schematic, and the whole-circuit runs about 15 against 6. On a 2-core machine this CI would take about 2.7
hours, beyond CI's 2 hours, so the run time is still open. The minutes per bench below are the sums of each ngspice
run's wall time, from its run folder's file times, with 8 runs sharing 8 cores.

| Bench | Runs | Minutes |
|---|---|---|
| system | 3 corners and 5 samples | 118 |
| sink_dc | 3 corners and 5 samples | 68 |
| dropout, powerup, powerup_late | 3 corners each | 87 |
| cal_sensor_check | 3 corners | 16 |
| sink_loop, source_loop | 3 corners each | 25 |
| source_dc | 3 corners and 5 samples | 11 |
| sink_step, source_step | 9 each | 10 |
| reference, shifter and monitor checks | 14 | 3 |
| drawn array: DRC, LVS, extraction, its check bench and the strap fault | | 4 (wall) |

`make system` alone, the whole circuit at tt with the extracted array, took 14.5 minutes of one core in that run.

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
| `make system` | runs the whole-circuit bench at the typical corner alone (calibration from reset release, then biphasic pulses), about 15 minutes |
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
