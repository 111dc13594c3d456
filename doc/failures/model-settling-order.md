# Model: a trim change ignored, and a run that never ended

## What failed
The first model run at tt gave the source full scale at trim 32 when the testbench asked for trim 0 (2.543 mA against 2.340 mA), while trim 63 was right. Later, the 1 ms pulse train (`benches/model_train_tb.sv`) ran the control through calibration to trim 0 with no output current at all, and with the electrode added it never finished.

## Cause
Three separate faults:
- The enables and the trim changed in the same time step, but the unit current and the branch sum were two `always` blocks, so the sum first took the old trim. That value went into the on delay (t_d, about 215 ns) and the corrected one, being lower, into the much shorter off delay (about 2 ns). The corrected value arrived first and was then overwritten by the stale one.
- The combinational blocks were `always @*`, which Icarus does not run at time 0. A testbench that gave the supplies fixed starting values left `supply_ok` unknown, so every branch stayed off while the control still calibrated. The logic bench met the same trap and starts its supplies at 0 V.
- The testbench's electrode voltage depended on the model's current, and the current on that voltage through the output conductance, in two combinational blocks that triggered each other for ever.

## Fix
The unit currents and both branch sums are one block, and a later change is never scheduled ahead of an earlier one. The combinational blocks are `always_comb`, which runs at time 0 (Icarus then warns that real variables cannot be synthesized, which does not apply to a model). The pulse-train testbench updates the pin voltage once per 100 ns electrode step. The model bench at tt then agreed with the transistors within 0.031%.
