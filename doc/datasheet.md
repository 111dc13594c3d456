# InitBalanceDAC datasheet

InitBalanceDAC is a bipolar 8-bit stimulation current source for a neurostimulator chip in SKY130. A sink array
pulls up to 2.55 mA out of the electrode, and a source array referenced to VH pushes the same current into it. At
every start-up a successive-approximation loop trims the source reference until the two full-scale currents balance
into an on-chip resistor, so the two phases of a biphasic pulse carry the same charge within 1%.

Each array has eight binary-weighted branches, each a regulated cascode that holds 200 mV across its res_high_po
sense resistor. Bits 0 to 4 use a symmetrical OTA and bits 5 to 7 a folded cascode with a large input pair. Every
branch has one pass device to the output pin and one to the calibration node on the same sense resistor, so the
calibration measures the very resistors, OTAs and references that stimulate. No switch sits in series with the
2.55 mA path.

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
                -> supply_ok -> control reset
```

## Pins

The analog top level is the SPICE subcircuit `initbalancedac` (`cells/initbalancedac.spice`). The control logic
`initbalancedac_control` (`rtl/initbalancedac_control.sv`) sits beside it on dvdd and drives its control nets.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | sink array, reference, comparator, supply monitor |
| vh | supply | 4.5 to 5.5 V | source array, trimmed string and its tap tree |
| dvdd | supply | 1.62 to 1.98 V | control logic, its buffers and the shifters' inputs |
| vss | supply | 0 V | ground |
| iref | input | current | 10 uA into the pin; the pin is clamped near 2.4 V while avdd is missing |
| vcal | input | 2.5 V | far end of Rcal; drive it from a low-impedance 2.5 V level |
| isink | output | 0.8 to 4.5 V | sink output, current out of the electrode |
| isrc | output | VH - 4.5 to VH - 0.8 V | source output, current into the electrode |
| sink_en[7:0], src_en[7:0] | input | dvdd | branch enables, from the control |
| cal_sel, half_step, cmp_clk, trim[5:0] | input | dvdd | calibration controls, from the control |
| cmp | output | dvdd | comparator decision, 1 when the source current is the larger |
| supply_ok | output | dvdd | low while any supply is outside its window; resets the control |

| Control pin | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, active low; its release starts a calibration |
| code[7:0] | input | pulse amplitude, 10 uA a step; keep it stable while a pulse is on |
| sink_on, src_on | input | cathodic and anodic phase; gated onto the enables without a register after `done` |
| done | output | high once the calibration has finished |
| trim[5:0] | output | final trim code, 0 or 63 when the mismatch was out of range |

## Operating conditions

| Quantity | Range |
|---|---|
| avdd | 3.0 to 3.6 V |
| vh | 4.5 to 5.5 V |
| dvdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C, typical 37 C |
| iref | 10 uA, from a source impedance of at least 100 MOhm |
| Electrode | 400 Ohm in series with 1 uF parallel to 1 MOhm, returned to 2.25 V (the test load) |
| Pulse | cathodic first, phases up to 60 us at full scale |

Note that the source pass devices' drains meet their VH well, so the electrode must not rise above VH by more than a
diode drop. Keep VH up whenever an electrode is connected.

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of commit dac0dcd on 2026-12-24
(`signoff run` on `signoff/initbalancedac.toml`, `signoff/sink_array.toml` and `signoff/crossings.toml`). The sink
array is its extracted layout in every bench that holds it, and every other block is its schematic. The corners are
tt (3.3 V, 37 C, dvdd 1.8 V, vh 5.0 V), ss_cold (3.0 V, -20 C, 1.62 V, 4.5 V, resistors and capacitors high) and
ff_hot (3.6 V, 85 C, 1.98 V, 5.5 V, low). The mismatch column is the worst of five fixed-seed samples at tt. Rows
marked stretch are goals and gate nothing. The sink's DNL under mismatch, a stretch row, was missed in the first
sample (2.47 LSB at the MSB step); the twenty-sample record in `doc/mismatch-record.md` shows two of twenty parts
above 1 LSB.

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

## Curves

The plots are drawn by `scripts/plot_datasheet.py` (`make plots`) from the output files of the sign-off run named
in the results section. The sink array is its extracted layout in every curve.

![DNL of both arrays over the 256 codes at the three corners](plots/dnl.png)

The DNL stays within 0.06 LSB at every corner. What remains sits at the multiples of 32, where a folded branch
(bit 5, 6 or 7) takes over from the symmetrical ones below it. At tt every branch is within 0.04% of its weight on
both arrays, because the symmetrical OTAs' output mirrors are cascoded. Outside tt the source's bits 0 to 4 move to
-0.17% (ss_cold) and +0.18% (ff_hot), which gives the source's -0.06 LSB at ff_hot.

![Sink current step at codes 1, 128 and 255, tt](plots/step_sink.png)

![Source current step at codes 1, 128 and 255, tt](plots/step_source.png)

![Loop gain of the eight sink branches, tt](plots/loop_sink.png)

![Loop gain of the eight source branches, tt](plots/loop_source.png)

## Calibration

After `rst_n` rises, and once `supply_ok` is high, the control drives both arrays at code 255 into the calibration
node. The net current flows through Rcal to `vcal`, and the comparator reads its sign once in each 6 us step of the
search. A half-step current (3.2 uA, 0.125% of full scale) is drawn from the node during the search, so the result
rounds to the nearest trim code. The verify phase removes it, and `done` rises 50 clock cycles after the release.

| Phase | Cycles at 1 MHz | Action |
|---|---|---|
| Reset synchroniser | 2 | `rst_n` and `supply_ok` are taken into the clock domain |
| Start | 8 | both arrays at code 255 into the calibration node, trim 32 |
| Search | 36 | six trim bits, each set, settled for five cycles, then strobed |
| Verify | 4 | half-step current off, final trim held |
| Done | | `done` high, enables released to the pins |

The trim scales the source reference from 0.92 to 1.0775 of the sink reference in 0.25% steps, so the source-to-sink
mismatch that it can correct runs from -7.19% to +8.70%. A final trim of 0 or 63 means that the mismatch was out of
range. The residual after calibration is at most about one half of a trim step plus the comparator offset's share
(15 mV of 3-sigma offset is 0.24% of full scale). Because the half-step current is fixed while the trim step grows
with the code, the residual is slightly one-sided near trim 0 (-0.139% to +0.125% in the logic bench's sweep with no
offset).

![Trim code and calibration-node voltage from reset release, tt](plots/calibration.png)

The trace shows the node swinging by about half a volt while both arrays turn on after the release, well before the
first strobe at 16.5 us, and a short spike at `done`, when both arrays move from the calibration node to their
output pins. Neither falls on a strobe.

After `done`, `sink_on` and `src_on` gate `code` onto the enables without a register, so the pulse edges follow the
pins and not the clock. A cathodic phase may end on the same edge as the anodic phase starts. The trim is held until
the next reset or supply dropout.

## Power-up and supply loss

Every branch is off while the control is in reset, while any supply is missing or ramping, in any order, and when a
supply drops out during a pulse. `supply_monitor` watches dvdd, avdd and VH, raises `hold_avdd` and `hold_vh` while
any of them is low, and drops `supply_ok`, which resets the control asynchronously. The holds force every shifter
output to its off state and every gate clamp on. Because the sink pass devices conduct without avdd, the sink gates
also have clamps driven from the VH domain. Once every supply is valid again the calibration runs again.

| Supply | Falling level at tt | Window |
|---|---|---|
| dvdd | 1.35 V | 1.62 to 1.98 V |
| avdd | 2.73 V | 3.0 to 3.6 V |
| vh | 4.19 V | 4.5 to 5.5 V |

The output current stays below 1 uA from 1 us after a supply leaves its window until it is back (six ramp orders,
a supply 62 us late, avdd lost in a cathodic phase and a dvdd dip in an anodic phase). Within that first
microsecond a full-scale phase can continue for up to about 0.4 us.

## Model for chip-level simulation

`model/initbalancedac_model.sv` is a real-number SystemVerilog model of the analog part for Icarus and other
event-driven simulators. It has the pins of the analog top level, with each current (iref, isink, isrc) and each
supply a `real`, and two more real inputs, `v_isink` and `v_isrc`, for the electrode voltage at each output. Connect
it to `initbalancedac_control` as on the chip. Branch k of either array delivers

    I_k = 2^k * I_unit * (1 + e_k) * (1 + g_out * (V_out - V_ref_out))

and the source unit follows the trim, I_unit,src = I_unit * (trim_base + trim_step * trim) * (1 + e_ref). A change of
code or enable moves each output with one time constant (tau_on up, tau_off down) after a delay (t_d on, t_d_off
off), and the comparator decides sign(I_src - I_sink - I_half + V_os / R_cal) at each rise of `cmp_clk`.

| Parameter | Meaning | Unit |
|---|---|---|
| i_unit | sink unit current at iref = iref_nominal | A |
| e_sink, e_src | error of each branch (eight values each) | |
| g_out_sink, g_out_src | relative output conductance | 1/V |
| v_ref_out | output voltage at which the branches were fitted | V |
| trim_base, trim_step | source reference against the sink reference at trim 0, and its step | |
| e_ref | source reference error | |
| tau_on, tau_off, t_d, t_d_off | settling time constants and delays | s |
| v_os, r_cal, i_half | comparator offset, calibration resistor, half-step current | V, Ohm, A |
| avdd_min, dvdd_min, vh_min | supply monitor falling levels | V |

The model file holds typical defaults. For a corner, pass the file that the `model` bench wrote at that corner
(`build/signoff/initbalancedac/spec/model/CORNER/initbalancedac_params.txt`) with
`+initbalancedac_params=FILE`. The `model` bench fits the parameters from each branch alone at 2.25 V, the most
significant branch at 1.25 and 3.25 V, the source reference at trims 16 and 48, one step of every branch, and a
current ramp into the comparator. It then compares the model with transistor runs that were not used in the fit:
sink full scale at 0.8, 2.5 and 4.5 V and source full scale at trims 0, 32 and 63.

In the sign-off run above the model agreed with the transistors within 0.08% at every corner:

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sink full scale at 0.8 V | +0.003% | +0.003% | -0.001% |
| Sink full scale at 2.5 V | +0.001% | -0.000% | +0.006% |
| Sink full scale at 4.5 V | -0.003% | -0.003% | +0.002% |
| Source full scale at trim 0 | +0.013% | +0.048% | -0.033% |
| Source full scale at trim 32 | +0.031% | +0.050% | +0.035% |
| Source full scale at trim 63 | +0.013% | -0.020% | +0.076% |

| Fitted parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_unit | 9.972 uA | 9.955 uA | 9.997 uA |
| largest sink and source branch error | 0.61%, 1.02% | 0.25%, 0.75% | 1.19%, 1.69% |
| e_ref | +0.084% | +0.170% | +0.026% |
| trim_step | 0.2495% | 0.2502% | 0.2497% |
| g_out_sink, g_out_src | +16, -61 ppm/V | +8, -8 ppm/V | +446, -435 ppm/V |
| t_d, tau_on | 215 ns, 79 ns | 343 ns, 101 ns | 117 ns, 85 ns |
| t_d_off, tau_off | 2.0 ns, 0.4 ns | 2.4 ns, 0.4 ns | 1.7 ns, 0.4 ns |
| v_os | 0.02 mV | 0.02 mV | 0.01 mV |
| i_half | 3.19 uA | 3.17 uA | 3.21 uA |

The comparator offset is measured with steps of about 0.6 mV and has no mismatch at the corners; the logic bench uses
+-15 mV. The delays count from the code pin of a kit buffer ahead of the level shifters, as on the chip.

The model covers neither the overshoot at the on edge, the compliance limit at the ends of the output window, mismatch
(give e_k and v_os values of your own), the iref clamp, nor the monitor's filtering. The supply monitor levels are
the tt figures of the sign-off run and are not fitted per corner.

A calibration and a 1 ms train of five full-scale biphasic pulses into the electrode model took 0.04 s in Icarus
(`make model-train`, tt parameters of the run above), against 193 s of ngspice for the 314 us of the whole-circuit
bench at tt. The model calibrated to trim 31, as the transistors did, with a worst pulse balance of 0.041% against
the transistors' 0.050%.

## Layout

The sink array with its OTAs is drawn by `layout/sink_array.py` (klayout.db) and measures 1978 x 286 um. Sense units
are interleaved in a common-centroid pattern with dummies at the ends of each row, each OTA's input pair and loads
are common-centroid, and each branch has Kelvin connections to the top of its resistor. The resistor bottoms return
to one star bar, each unit through a return lane of its own. The lanes are drawn as kit metal resistors of equal
resistance, so the extracted netlist keeps them and R x 2^k is equal across the bits. Where a bit has several units,
each unit's top feeds the OTA's input through an equal Kelvin resistor, so the OTA regulates the mean of the unit tops.
Each pass-device pair sits in an isolated p-well tied to its source. The ports are labelled in the top cell on met3 and met4, with the enables on their
own branches.

![Drawn sink array](layout_sink_array.png)

The other blocks are schematics with junction areas, and their wiring is not extracted.

## Control logic implementation

The control is synthesised and placed and routed by `flow/run_flow.sh` with the kit's stock OpenROAD flow on
sky130_fd_sc_hd. Timing is closed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5%
derate, a 1 MHz clock, 10 ns input and output delays, a 40 ns bound on the combinational path from `code`,
`sink_on` and `src_on` to the enables, and a 50 ns bound on the asynchronous reset inputs. In the run above it placed
227 instances (21 flip-flops, 116 logic cells, 42 timing repair buffers, 4 clock buffers and 44 tap cells) on a
60 x 60 um die at 58% utilisation, and routed them with no violation. The worst setup slack was 18.0 ns and the worst
hold slack 0.16 ns.

The self-checking logic bench (`benches/logic_tb.sv`) runs the control with the model over 951 calibrations (the
correctable mismatch range in 0.05% steps, comparator offsets of 0 and +-15 mV), mismatches beyond either end, pulse
gating with edges off the clock, code changes, a reset during the search and a supply dropout during a pulse. It
counted no failure, and the reset test (`benches/reset_tb.sv`) found no output bit unknown after reset with every
input at X.

## Limits of what was verified

- The sink array is the only drawn block. Every other block, and the wiring between blocks, is a schematic.
- Mismatch was run with five fixed-seed samples at tt in CI and twenty outside it (`doc/mismatch-record.md`). One
  source sample of twenty had a DNL magnitude of 1.04 LSB, above the stretch goal of 1 LSB.
- Density, antenna and electromigration rules of the drawn array were not run.
- ngspice devices are silent in transient, so the comparator's noise is not part of its decisions.
- The control's flow was run with the kit's stock OpenROAD flow; its LVS was not run, because the flow's `make lvs`
  fails as installed.
- The corner crossings (`doc/crossings.md`) ran each block's shortest bench at four crossings of process, supply
  and temperature, not the whole circuit.
