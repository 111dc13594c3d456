# Layout: folded OTA bias stack taller than its row

## What failed
To see whether the folded OTA's drawing follows its size table, the script was run with w_sink raised from 40 to 60 µm in a scratch copy. It stopped in sink_branch7 with "bars of the row at y=-20.0 reach 2.26", so the sink bias stack of the second NMOS row would have run into the tap row and gate pads of the first.

## Cause
Only the sink rows were split into fingers. The bias stacks were drawn as one finger of their full width (18.5 µm for the sink diode at w_sink = 60), which is taller than the 20 µm row pitch allows once its four bars are added, and wider than the 12.5 µm that keeps every diffusion within the latch-up distance of its single tap row.

## Fix
Every series stack is now repeated, mirrored every other time, until its fingers are at most 12.5 µm wide, and the input pair takes as many ABBA groups per row as its width needs. The same scratch copy with w_sink = 60 µm and w_in = 240 µm then passed DRC and LVS (`signoff run` with drc and lvs, against a scratch copy of the schematic with those sizes). The row check that caught the fault stays in the script.
