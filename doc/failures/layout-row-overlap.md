# Layout: devices drawn over each other in a row

## What failed
In the second DRC run of sink_branch7 the upper row gave over 400 markers in Magic (licon.11, poly.13, licon.5, tap.17, diff/tap.20), all where the OTA's tail device met the PMOS mirror, and the lower row gave similar ones where the steering switches met the OTA loads.

## Cause
The row placement moved its cursor to the last riser slot of a device plus a gap. A wide device takes its slots near its left end, so the next device was placed on top of the right part of the previous one.

## Fix
The cursor now moves past the device's right edge, its bars and its right gate pad, whichever lies furthest right. The overlap markers were gone in the next run.
