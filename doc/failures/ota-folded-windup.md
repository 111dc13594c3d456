# Folded-cascode OTA: overshoot from wound-up internal nodes

## What failed
The first folded-cascode OTA in bits 5 to 7 of the sink array overshot by 27.8% at code 128 and 11.0% at code 255, with vref_sink driven from an ideal source (a scratch copy of sink_step at tt). The symmetrical OTA overshot by 1.7% in the same deck. The source OTA of the same form overshot by 30% at code 128.

## Cause
While a branch is off, its sense node sits at the rail, so one input device takes the whole 10 µA tail. Its fold needs only the 7.2 µA of its current sink, so the fold winds 0.55 V away from its level and the cascode turns off. On the other side the cascode asks the small mirror for the whole sink current, so the mirror gate and the other fold collapse as well. At the on edge the loop reaches its target before these nodes recover, and the mirror keeps slewing the padded gate for another 50 to 80 ns.

## Fix
Each fold has a clamp that catches the surplus current (a PMOS with gate and drain on vss on the sink side, a PMOS diode from vh on the source side), and the mirror gate has a follower clamp that feeds the cascode once the gate has moved about 0.4 V. The clamps are off by several hundred millivolts at the operating point and leak below 3 nA at tt. With an ideal reference the overshoot at tt fell to 4.6% (code 128) and 3.1% (code 255) on the sink side, and to 4.7% and 3.3% on the source side.

## Still open
At ss_cold the source side overshot by 11.7% at code 128 and 6.8% at code 255 with an ideal reference, because the diode clamps turned on late at −20 °C. The source folds now have clamps released by a copy of their cascode, which track the fold level over corners; the source overshoot is below 1.1% at every corner (see the note on the source overshoot at ss_cold). The clamps slow the sink's slewing, so at ss_cold the sink reached half of full scale about 510 ns after the code edge against about 330 ns for the source, beyond the 100 ns allowed between the two edges; wider gate pads in the folded bits of both arrays later brought the edges back together.
