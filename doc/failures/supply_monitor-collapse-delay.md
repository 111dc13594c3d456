# Supply monitor: late shut-off when every supply collapses

## What failed
In `powerup_late` every supply falls from its corner level to zero over 4 us at 135 us, with both arrays at full scale. With the earlier monitor the output current fell below 1 uA only 0.98 us after the fall started at ss_cold (`signoff sim` of `powerup_late` at ss_cold on 2026-12-23, wave file read after the run). The leakage row (`late_supply_leakage`, at most 1 uA from 1 us after a supply falls below its minimum) was met with almost no margin, and a few nanoseconds of different time steps were enough to read 1.28 uA. The same run was also voided by an Icarus time reversal at 135.95 us, when supply_ok fell.

## Cause
The inner nodes were saved in a scratch deck that holds the monitor with the loads of `supply_monitor_check` and the same 4 us collapse. At ss_cold the holds rose 0.96 us after the first supply crossed its minimum (0.92 us at tt, 0.84 us at ff_hot). The time went to three places:

| Step | Time at ss_cold |
|---|---|
| vh falls from its minimum to the 4.04 V threshold | 0.39 us |
| divider tap behind vh and avdd | about 0.1 us |
| comparator output creeping up to the okr discharge threshold, and okr discharge | about 0.45 us |

The high-ohmic dividers are loaded by the capacitance of their own poly strips and of the core resistors, so the taps fell 30 to 45 mV behind the divided supply. The comparator sees its inputs part at only about 30 mV/us in this collapse, and the first stage (about 70 V/V, 0.45 uA of tail current, slowed further as vh and its bias fall) had to raise its output by about 0.8 V before the okr discharge device sank more than the okr pull-up. okr then left its 0.5 pF filter capacitor only slowly, because the discharge device was barely on.

## Fix
The avdd and vh comparators were changed, and the dvdd comparator was kept as it was:

- A MIM capacitor across the upper leg of each divider (200 fF for avdd, 100 fF for vh) keeps the tap in ratio with the supply.
- The tail current of the avdd and vh comparators is four times larger, equal to the bias current (about 1.8 uA at 5 V).
- A common-source stage with a 0.45 uA current-source load and an inverter drives the okr discharge device, so okr is pulled down as soon as the first stage crosses its trip level. okr still charges from 0.5 uA into 0.5 pF, so a valid reading must last a few microseconds as before.

The dvdd path keeps its slower output, because `supply_monitor_check` measures the dropout hold from dvdd falling through 1.2 V. With the fast path the holds rose before that point and the figure became negative (-0.008 us at ss_cold, -0.043 us at ff_hot).

The larger tail current raises the falling thresholds through the mirror's built-in offset. They now lie between 4.14 V and 4.23 V for vh and between 2.69 V and 2.77 V for avdd over the three corners, inside their rows, and the rising thresholds stay 0.27 V below the vh minimum and 0.24 V below the avdd minimum at ss_cold. The monitor draws about 2 uA more at tt.

## Runs
The scratch deck gave the holds 0.40 us, 0.37 us and 0.33 us after the first minimum crossing at ss_cold, tt and ff_hot. The benches were run with `signoff sim` on 2026-12-23:

| Bench | Figure | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| supply_monitor_check | vh_fall_v | 4.136 V | 4.191 V | 4.227 V |
| supply_monitor_check | vh_rise_v | 4.229 V | 4.292 V | 4.326 V |
| supply_monitor_check | avdd_fall_v | 2.687 V | 2.731 V | 2.768 V |
| supply_monitor_check | avdd_rise_v | 2.764 V | 2.813 V | 2.845 V |
| supply_monitor_check | dvdd_fall_v | 1.341 V | 1.355 V | 1.374 V |
| supply_monitor_check | dropout_hold_us | 0.19 us | 0.163 us | 0.107 us |
| supply_monitor_check | iq_ua | 10.4 uA | 12.5 uA | 15.4 uA |
| powerup_late | leak_ua | 0.421 uA | 0.426 uA | void, see below |
| powerup_late | current below 1 uA after the first minimum crossing | 0.43 us | 0.38 us | 0.27 us |
| powerup_late | early_done, missed_calibrations | 0, 0 | 0, 0 | void |
| powerup | leak_ua | 0.423 uA | 0.432 uA | 0.421 uA |
| powerup | early_done | 0 | 0 | 0 |
| dropout | leak_ua | 0.060 uA | 0.030 uA | 0.034 uA |
| dropout | recalibrated, harness_errors | 2, 0 | 2, 0 | 2, 0 |

The ff_hot run of `powerup_late` was voided by an Icarus time reversal at 136.003 us, when supply_ok fell, and so gave no figure. Its wave file was read, and is the source of the 0.27 us above. The supply benches now give d_cosim a 10 ns delay, and `powerup_late` then ran to the end at ff_hot (leakage 0.41 uA, no early or missed calibration) and at ss_cold (0.42 uA).
