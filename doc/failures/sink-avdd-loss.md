# Sink current during an avdd loss

## What failed
With vh and the electrode up, avdd was ramped to 0 V in 0.5 µs during a code-255 cathodic pulse. The sink array kept drawing current from the electrode: 0.82 mA 0.5 µs later and 0.71 mA 26 µs later with the first sink array (sink_step at tt with an avdd ramp), and 104 µA 1 µs after hold_vh rose with the reworked array and no vh-domain clamp (scratch deck of the whole top level at tt).

## Cause
Every sink gate clamp and every sink shifter is in the avdd domain, so they lose their drive together with the supply. The padded pass gates keep their charge, and the pass devices conduct without avdd.

## Fix
sink_array has a port hold_vh, driven by supply_monitor, and every output and calibration pass gate has a second clamp to vss driven by it. In the same scratch deck the sink current was 0.49 nA 0.5 µs after hold_vh rose and stayed below 0.51 nA until the end of the run, 40 µs later.
