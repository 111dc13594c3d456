# Sink compliance at ff_hot lost to the fold clamps

## What failed
In the clean-clone CI run of 2026-12-23 the sink full scale moved 1.73% as the output went from 0.8 to 4.5 V at ff_hot (row `sink_compliance`, at most 1%), rising evenly by about 12 uA a volt. tt and ss_cold gave 0.012% and 0.007%.

## Cause
The folded OTA of bits 5 to 7 had fold clamps of w=2, l=1 that hold the folds down while a branch is off. At ff_hot their threshold falls to the normal fold level, so they conducted in operation, stole current from the folds and cut the loop gain, and the pass devices' output conductance showed through. With the clamps removed the same schematic run gave 0.077%.

## Fix
The clamps are now w=1, l=4, in the schematic and in the layout script. On the extracted array `sink_dc` gave 0.30% at ff_hot, 0.010% at tt and 0.007% at ss_cold, and `sink_loop` kept 51 to 53 deg. The price is a later clamp in the cold, which raises the sink overshoot at ss_cold (sink-overshoot.md).
