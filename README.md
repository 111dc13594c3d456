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

RESULTS_TABLE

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
