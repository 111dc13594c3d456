# Supply monitor: supply_ok floating while dvdd ramps

## What failed
At ss_cold, and at the crossing of slow devices and high supplies, supply_ok reached 0.57 to 0.58 V while dvdd ramped through 0.86 V in the first ramp order (row `monitor_false_ok`, at most 0.5 V; `signoff sim` of `supply_monitor_check` at ss_cold and at the crossing ss_cold_high on 2026-12-23). That is two thirds of dvdd at that moment, so the control logic could read its reset as released.

## Cause
The output inverter is built of g5v0d10v5 devices. Below about 1 V of dvdd at ss_cold neither the pull-down nor the pull-up conducts, so supply_ok floated and followed dvdd through leakage and capacitance.

## Fix
A 400 kOhm res_high_po unit holds supply_ok at vss until the output stage drives it (5 uA from dvdd while supply_ok is high). With it the same run gave 2 mV. Thin-oxide output devices were also tried and still left 0.40 V.
