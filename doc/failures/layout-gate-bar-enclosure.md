# Layout: gate bar li short of its first contact

## What failed
The second DRC run of sink_branch7 (`signoff run /tmp/layout/branch.toml --only drc,lvs`) failed li.5 and licon.1 in Magic at the upper gate bars of two-gate devices, such as the OTA input pair.

## Cause
The li strip over a gate bar began at the centre of the first gate contact whenever the bar's pad sat on the right, so the leftmost licon had no li on its left half.

## Fix
The li strip now starts 0.165 µm left of the first contact's centre (0.08 µm of enclosure), whichever side the pad is on. The next run was clean.
