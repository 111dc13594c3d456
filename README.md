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

Results are filled in from the CI run of the sign-off configuration `signoff/initbalancedac.toml`; each figure
names its bench and corner.

## Quick start

You need the tools of the machine image: ngspice, Icarus Verilog, KLayout, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. The commands below install the Python test runner and build the control
logic themselves.

| Command | What it does |
|---|---|
| `make system` | runs the whole-circuit bench at the typical corner (calibration from reset release, then biphasic pulses) |
| `make test` | runs the tests of the bench figure scripts |

`make signoff` runs `signoff run signoff/initbalancedac.toml`, every bench at every corner, as CI does. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, with its reason.
