# System bench: Icarus time reversal at the pulse off edges

## What failed
The first whole-circuit run at tt finished, but ngspice printed `Error: time reversal ... in Icarus Shim VPI!` twice at each falling edge of `sink_on` and `src_on`, so the run was void.

## Cause
The adc_bridge models that feed the control logic had a 100 ps delay. At an off edge ngspice took an analog step that passed the bench buffer's threshold crossing by about 180 ps, so the bridge scheduled the input event about 80 ps before the step that had already been accepted. Icarus had run up to the end of that step and cannot go back.

## Fix
The bridges and the d_cosim output delay were set to 1 ns, longer than any analog step near a logic edge, so every input event lies ahead of the accepted time. The 1 ns adds to the delay from the pins to the current, which the bench prints.
