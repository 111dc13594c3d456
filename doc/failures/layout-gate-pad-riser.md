# Layout: gate-pad riser beside its pad

## What failed
After the cascodes and the level shift were added to the symmetrical OTA, `signoff extract signoff/sink_array.toml` failed with 216 nets in the layout against 211 in the schematic. The gate_out and gate_cal nets of bits 0 to 4 were unmatched, and in each of these branches one MIM top plate was a net of its own.

## Cause
Each gate pad's riser took the first free upper slot at or right of 4 µm inside the pad's right edge. The OTA's upper rows now use more slots, so in bits 0 to 4 the first free slot lay 2 to 3 µm beyond the pad. The first pad's riser then landed on the second pad's top plate, and the second pad's riser landed on nothing.

## Fix
The riser still takes the first free slot, and a met4 jog brings it back to a landing point 1 µm inside its own pad. The next extraction matched, and DRC passed.
