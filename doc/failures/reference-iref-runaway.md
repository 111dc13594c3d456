# Reference: Iref pin running away while avdd is missing

## What failed
With the degenerated copy chain, the dropout bench at tt stopped with `Timestep too small` at the reference's input copy device 0.18 us into the supply ramp, and the late-supply bench stopped the same way at 73 us, while avdd ramped (`signoff sim signoff/initbalancedac.toml dropout --corner tt` and `powerup_late --corner tt`, 2026-12-23).

## Cause
The input device's cascode takes its gate from an avdd-derived node. While avdd is missing nothing sinks the 10 uA Iref, and the pin climbed towards the bench source's limit until the transient failed. A real Iref source would drive the pin to its own compliance.

## Fix
Three long NMOS diodes in series clamp the pin near 2.4 V, about twice its working level, where they carry no measurable current. Both benches then ran to the end with every row met, and `reference_check` at ff_hot gave the same ratio and half-step figures as before the clamp.
