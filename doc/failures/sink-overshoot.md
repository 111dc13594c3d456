# Sink overshoot above 5% on the extracted array

## What failed
The own row `sink_overshoot` holds the sink current's peak within 5% of its final value at codes 1, 128 and 255. On the extracted array the design before the fix overshot 11.3, 7.6 and 3.7% at codes 1, 128 and 255 at tt, and up to 20% at code 128 at ss_cold (`signoff sim signoff/initbalancedac.toml sink_step`, 2026-12-23).

## What was tried
Runs marked "scratch" are copies of the extracted step deck that signoff wrote for the same corner, with device widths edited in the extracted netlist. They are not extracted again, and they only pick the sizes that were then drawn.

| Attempt | Run | Codes 1 / 128 / 255 |
|---|---|---|
| none, unbuffered vref_sink | sink_step, schematic, tt | 4.1 / 10.2 / 14.5% |
| vref_sink buffer | sink_step, schematic, tt | 3.7 / 7.4 / 2.9% |
| folded OTAs with fold and mirror clamps in bits 5 to 7 | sink_step, schematic, tt | 3.6 / 4.1 / 1.7% |
| the same on the extracted array | sink_step, extracted, tt | 11.2 / 8.3 / 5.1% |
| pads of bits 5 to 7 enlarged about 40% in area | sink_step, extracted, tt | 11.3 / 4.4 / 1.4% |
| fold clamps made long and narrow for the ff_hot compliance | sink_step, extracted, tt | 11.3 / 7.6 / 3.7% |
| the same | sink_step, extracted, ss_cold | 9.9 / 20.0 / 11.3% |
| the same | sink_step, extracted, ff_hot | 12.3 / 4.5 / 1.1% |
| NMOS diode fold clamps (w=1, l=1) in place of the PMOS ones | scratch, code 128 | 4.7% at ss_cold, but 2.2 uA through each clamp at ff_hot in operation |
| NMOS diode fold clamps (w=1, l=4) | scratch, code 128 | 9.0% at ss_cold, 3.6% at tt, 2.8% at ff_hot, 0.5 uA through each clamp at ff_hot |
| half the tail current in bits 0 and 1 | scratch, tt, code 1 | 5.0%, on settling 0.83 us |
| input pair of bits 0 and 1 cut to w=20, l=2 | scratch, code 1 | 2.5% at tt, 1.9% at ss_cold, 3.2% at ff_hot |
| folded sinks raised to 10.6 uA, mirror w=9 | scratch, code 128 | 5.9% at tt, 4.4% at ss_cold, 3.4% at ff_hot |
| the same with mirror w=7.5 | scratch, code 128 | 4.9% at tt, 2.2% at ss_cold |
| the same with mirror w=6 | scratch, code 128 | 1.8% at tt, 0.0% at ss_cold, but its mirror clamp conducts in operation at ss_cold (bit 7 0.36% low) |
| the same with mirror w=6.75, drawn | sink_step, extracted, tt | 2.2 / 3.6 / 1.2% |
| the same | sink_step, extracted, ss_cold | 1.7 / 0.7 / 0.1% |
| the same | sink_step, extracted, ff_hot | 2.8 / 3.7 / 0.7% |

## Cause
Code 1 runs bit 0 alone. Its 20 kOhm sense node carries about 625 fF of extracted Kelvin and force wiring (264 fF to vss and 242 fF to bit 1's lines, which run beside it), on top of the gate capacitance of its input pair. The sense-node pole falls to about 15 MHz and the loop rings.

At codes 128 and 255 the folded OTAs of bits 5 to 7 wound up during the on edge and not only while off. The fold current sinks carried about 7 uA, less than the 10 uA tail. While the sense node is still low, the inn device takes the whole tail, its cascode cuts off and its fold climbs towards the tail (1.6 V at ss_cold against 0.69 V in operation). The output has no pull-down until that fold has come back, which takes well over 100 ns at the small surplus current. The PMOS fold clamps cannot hold the fold near its level, because the fold sits at 0.69 V at ss_cold and at 0.93 V at ff_hot while the clamps' threshold moves the other way. An NMOS diode clamp fails for the same reason.

## Fix
Bits 0 and 1 have an input pair of w=20, l=2 instead of w=80, l=2. The smaller gate capacitance on the sense node moves the pole up. The pair's offset stays below 0.01 LSB of these bits.

In the folded OTA the sink bias is w=2.6 (3.25 uA into the diode stack), so each fold sink carries 10.6 uA, more than the whole tail. The inn cascode then keeps at least 0.6 uA at the on edge, and the fold stays within about 90 mV of its level at tt and ss_cold (scratch runs). The cascodes and the mirror carry 5.6 uA in operation, so the mirror is w=6.75. Its width sets the overshoot at tt through the mirror gate's swing (wider mirrors overshoot more), and a narrower one lets the mirror clamp conduct in operation at ss_cold. Both changes are in the schematic and in the layout script. `signoff run signoff/sink_array.toml` ends SIGNOFF PASS (DRC, LVS, its full-scale row and its fault), and the strap test of the layout script passes.

The on edge at code 255 (code edge to half of final current, from the sink_step wave file) moved from 330 to 323 ns at tt, 522 to 468 ns at ss_cold and 254 to 234 ns at ff_hot. The `system` bench was not run again, so the edge matching row must be checked there.

## Other sink rows after the fix
Every run is on the extracted array (2026-12-23).

| Row | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `sink_settle_on` (us) | sink_step, worst code | 0.46 | 0.65 | 0.39 |
| `sink_settle_off` (us) | sink_step, worst code | 0.0031 | 0.0036 | 0.0026 |
| `sink_loop_stability` (deg) | sink_loop | 55.4 | 56.1 | 55.8 |
| `sink_full_scale` (mA) | sink_dc | 2.543 | 2.539 | 2.549 |
| `sink_compliance` (%) | sink_dc | 0.013 | 0.008 | 0.164 |
| `sink_dnl` (LSB) | sink_dc | -0.15 | -0.08 | -0.23 |
| `sink_dnl_mc` (LSB, five samples) | sink_dc | 0.68 | 0.55 | 0.85 |

Bits 0 and 1 now cross over at about 1.4 MHz with 65 to 67 deg. The larger sink and mirror currents raise the share of those devices in the OTA's input-referred offset. The worst DNL magnitude under mismatch was 0.68 LSB at tt, 0.55 LSB at ss_cold and 0.85 LSB at ff_hot (sample 2 each time), within the 1 LSB limit but above the 0.57 LSB that the results table gives for the design before the fix. The samples were not run again on that design at each corner, so the change is not measured corner by corner. The `system` bench (edge matching, quiescent current) was not run.

## Status
Met at every corner in `sink_step` on the extracted array (2026-12-23), and the row has left the pending list. The `system` bench at tt then gave an edge difference of 36 ns and a quiescent current of 0.525 mA.
