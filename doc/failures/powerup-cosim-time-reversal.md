# Supply benches: Icarus time reversal with a short d_cosim delay

## What failed
With d_cosim's delay at 0.1 ns, the dropout bench at tt stopped with `Error: time reversal ... in Icarus Shim VPI!` 58 ns after dvdd had dipped to 1.05 V, and the late-supply bench stopped the same way while every supply fell. ngspice reported that XSPICE time was behind the Icarus time by about 0.18 ns, so a time step that had already advanced Icarus was rejected.

## What was tried
Each was one dropout run at tt on 2026-12-23.

| Bridges | d_cosim delay | Result |
|---|---|---|
| 1 ns | 0.1 ns | time reversal at 165.558 us |
| 2 ns | 0.1 ns | time reversal at 165.559 us |
| 1 ns | 0.2 ns | time reversal at 165.558 us |
| 0.5 ns | 0.1 ns | time reversals from 34.5 us on |
| 1 ns | 1 ns | runs to the end at tt; at ss_cold, with the extracted sink array, time reversals of about 1 ns in `powerup` at 31.9 us and in `dropout` at 70.3 us (clean-clone CI run) |
| 1 ns | 3 ns | `powerup` at ss_cold runs to the end; with the faster supply monitor, `powerup_late` at ff_hot stopped with a time reversal at 136.003 us, as supply_ok fell |
| 1 ns | 10 ns | `powerup_late` at ff_hot and ss_cold with the faster supply monitor run to the end |

## Fix
The harness takes the delay as a parameter. The three supply benches (`powerup`, `powerup_late`, `dropout`) set 10 ns, and the system bench keeps 0.1 ns for its no-gap pulse pair. The supply benches have no two pin edges within a few nanoseconds of each other. A lost output change there would leave an enable or `done` in a wrong state, which the leakage and recalibration rows read.
