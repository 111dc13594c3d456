# InitBalanceDAC

InitBalanceDAC is a bipolar 8-bit stimulation current source for a neurostimulator chip in SKY130. A sink array
pulls up to 2.55 mA out of the electrode and a source array, its mirror image referenced to VH, pushes the same
current into it. At every start-up a successive-approximation loop trims the source reference until the two
full-scale currents balance into an on-chip resistor, so the two phases of a biphasic pulse carry the same charge
within 1%.

Each array has eight binary-weighted branches held at a fixed 200 mV sense voltage. In each branch a symmetrical OTA
drives a g5v0d10v5 pass device until the drop across its res_high_po sense resistor equals the reference, so the drop
is the same at every code. Every branch has one pass device to the output pin and one to the calibration node, both
on the same sense resistor, so the calibration measures the very resistors, OTAs and references that stimulate.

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
 iref -> reference -> vref_sink, pbias -> sink_array
                   -> vref_source (trimmed), nbias -> source_array
 supply_monitor -> hold_avdd, hold_vh -> shifters and gate clamps (every branch off)
                -> supply_ok -> control reset
```

## Results

Every figure below comes from `signoff run signoff/initbalancedac.toml` as `.ci/run` ran it on a clean clone on
2026-12-22, on the schematic netlists,
with estimated wire loads in the sink and source arrays. The corners are tt (3.3 V, 37 C), ss_cold (3.0 V, -20 C,
resistors and capacitors high) and ff_hot (3.6 V, 85 C, low), with dvdd and vh at the ends of their ranges. The
mismatch column is the worst of five fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch |
|---|---|---|---|---|---|
| Balance of a full-scale biphasic pulse (`system.balance_pct`) | at most 1% | 0.024% | 0.17% | 0.18% | 0.15% |
| Mismatch after calibration (`system.mismatch_pct`) | at most 1% | 0.007% | 0.076% | 0.12% | 0.18% |
| Mismatch before trim (`system.mismatch_untrimmed_pct`) | printed | 0.26% | 2.04% | 3.68% | 2.62% |
| Trim code after calibration (`system.trim_code`) | printed | 31 | 40 | 18 | 29 to 43 |
| Calibration done after reset release (`system.done_us`) | at most 80 us | 49.5 us | 49.5 us | 49.5 us | 49.5 us |
| Quiescent current, code 0 (`system.iq_ma`) | at most 1.2 mA at tt | 0.36 mA | 0.36 mA | 0.37 mA | |
| Full-scale sink current (`sink_dc.fs_ma`) | 2.4225 to 2.6775 mA | 2.559 mA | 2.549 mA | 2.572 mA | |
| Sink DNL, least (`sink_dc.dnl_min_lsb`) | above -0.9 LSB | -0.002 | -0.001 | -0.003 | |
| Source DNL, least (`source_dc.dnl_min_lsb`) | above -0.9 LSB | -0.001 | -0.001 | -0.002 | |
| Sink compliance, 0.8 to 4.5 V (`sink_dc.compliance_pct`) | at most 1% | 0.074% | 0.055% | 0.105% | |
| Source compliance, VH-0.8 to VH-4.5 V (`source_dc.compliance_pct`) | at most 1% | 0.21% | 0.22% | 0.26% | |
| Sink settling on, codes 1/128/255 (`sink_step.on_us`) | at most 1.5 us | 0.41/0.49/0.75 us | 0.51/0.52/0.84 us | 0.42/0.46/0.66 us | |
| Sink settling off (`sink_step.off_us`) | at most 0.5 us | 0.003 us | 0.003 us | 0.002 us | |
| Source settling on, codes 1/128/255 (`source_step.on_us`) | at most 1.5 us | 0.34/0.31/0.32 us | 0.48/0.43/0.45 us | 0.25/0.23/0.24 us | |
| Source settling off (`source_step.off_us`) | at most 0.5 us | 0.005 us | 0.005 us | 0.005 us | |
| Sink loop phase margin, least of 8 (`sink_loop.phase_margin_deg`) | at least 45 deg | 59 deg | 60 deg | 58 deg | |
| Source loop phase margin, least of 8 (`source_loop.phase_margin_deg`) | at least 45 deg | 67 deg | 66 deg | 67 deg | |
| Output current while a supply is low (`powerup.leak_ua`) | at most 1 uA | 0.48 uA | 0.49 uA | 0.48 uA | |
| Calibrations finished before every supply was valid (`powerup.early_done`) | 0 | 0 | 0 | 0 | |
| Calibration restarted after a dvdd dropout (`powerup.recalibrated`) | 1 | 1 | 1 | 1 | |
| Mid-code balance after full-scale calibration (`system.mismatch_mid_pct`, stretch) | at most 1% | 0.007% | 0.17% | 0.15% | 1.55% (missed) |
| Sink DNL magnitude under mismatch (`sink_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB | | | | 3.07 LSB (missed) |
| Source DNL magnitude under mismatch (`source_dc.dnl_abs_max_lsb`, stretch) | at most 1 LSB | | | | 2.74 LSB (missed) |

The stretch rows under mismatch are missed because the OTAs of bits 5 to 7 have about 1 mV of offset sigma, not the
0.4 mV of the plan: the larger input pairs that would reach it cost the branch loops most of their phase margin (see
the design review). One source sample is non-monotonic at the major carry (DNL -2.7 LSB). The real-number model, the
logic bench, the logic flow and the drawn sink array are not built yet, and their rows stand in `signoff/pending`.

The output leakage row allows 1 us after a supply falls below its minimum for the branches to turn off. Without that
allowance the dvdd dropout shows the full 2.55 mA for the 0.2 to 0.3 us in which dvdd falls from 1.62 V to the
monitor's threshold (1.34 to 1.37 V), and the bench prints that figure as `leak_strict_ua`.

Other figures of the same run: the sink and source on edges reach half of full scale 278 ns and 247 ns after their
pins at tt (`system.sink_on_delay_ns`, `system.src_on_delay_ns`), the electrode peaks at 3.27 V during the anodic
phase (`system.isrc_peak_v`), and V(Cdl) at reset release is -0.5 mV at tt and -16 mV at ff_hot, where the pass
devices' leakage flows through the 1 MOhm Rct (`system.cdl_release_mv`).

### Run time

That CI run took 31.9 minutes of wall time and 168 CPU minutes on 8 cores, against an aim of 30 minutes. The
minutes per bench below are the sums of each ngspice run's wall time, from its run folder's file times.

| Bench | Runs | Minutes |
|---|---|---|
| system | 3 corners and 5 samples | 71 |
| powerup | 3 corners | 41 |
| sink_dc | 3 corners and 5 samples | 20 |
| source_dc | 3 corners and 5 samples | 16 |
| sink_step, source_step | 9 each | 6 |
| sink_loop, source_loop | 3 each | 3 |
| shifter, comparator and monitor checks | 3 each | 2 |
| planted fault (sink_dc at 3 corners) | 3 | 4 (wall) |

The planted fault, a sink MSB bottom strap drawn 0.68 um wide (about 1.5 Ohm), moves `sink_dc.dnl_min_lsb` to -1.07
to -1.18 LSB at the three corners, and the row `sink_dnl` catches it.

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
the pins. Keep `code` stable during a pulse. A dropout of any supply resets the control through `supply_ok`, and
the calibration runs again when the supplies return. Keep VH up whenever an electrode is connected, because the
source pass devices' drains meet their VH well.

## Pins

| Pin | Range | Notes |
|---|---|---|
| avdd | 3.0 to 3.6 V | sink array, reference, comparator |
| vh | 4.5 to 5.5 V | source array and trim tree |
| dvdd | 1.62 to 1.98 V | control logic and its buffers |
| iref | 10 uA into the pin | bench reference current |
| vcal | 2.5 V | far end of Rcal |
| isink | 0.8 to 4.5 V | sink output |
| isrc | VH - 4.5 to VH - 0.8 V | source output |
| temperature | -20 to 85 C | typical corner at 37 C |

## Quick start

You need the tools of the machine image: ngspice, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. The two commands below install the Python test runner and build the control
logic themselves.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at the typical corner (calibration from reset release, then biphasic pulses) |
| `make test` | runs the tests of the bench figure scripts and of the generated netlist |

`make signoff` runs `signoff run signoff/initbalancedac.toml`, every bench at every corner and every mismatch
sample, as CI does. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, with its reason.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `initbalancedac.spice` is the top level |
| `rtl/` | the control logic in SystemVerilog |
| `benches/` | ngspice testbenches, and the wrapper that puts the control into d_cosim |
| `scripts/` | bench figure scripts and the trimmed-string netlist writer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and a note on each circuit that failed on its way |
