# Supply monitor: threshold spread and false ok at low vh

## Threshold spread over corners
### What failed
The vh and avdd detectors tripped at 3.79 V and 4.26 V for vh, and at 2.54 V and 2.80 V for avdd, between ss_cold and ff_hot. The dvdd detector stayed within 1.34 V to 1.37 V.

### Cause
Each detector is a bandgap comparison that is fed from a resistor divider. The core current (0.5 uA a side, a PTAT current) flowed through the divider's top resistor of about 1.3 MOhm. This added a PTAT term of about 1.2 V to the threshold. No ratio of R1 to R2 can cancel a PTAT term that large.

### Fix
The core current was lowered to 0.25 uA a side (R2 = 222 kOhm) and the divider current was raised to about 2 uA, so the PTAT term is small. R1 was then chosen to cancel what remains (1.38 MOhm for vh, 1.55 MOhm for avdd). The vh falling threshold now lies between 4.04 V and 4.08 V over the three corners, and the avdd falling threshold between 2.62 V and 2.66 V.

## False supply_ok while vh ramps
### What failed
With avdd and dvdd already valid and vh ramping up last, supply_ok went to dvdd while vh was near 1.0 V.

### Cause
At about 1 V of vh the comparators have no bias. The ok inverter chains then settled at vh, which turned on the series stack that drives supply_ok low-active.

### Fix
Each comparator's second stage now charges its ok node from a 0.5 uA source into 0.5 pF and discharges it through a strong NMOS. A valid reading must hold for a few microseconds before ok rises. At low vh the node stays discharged. The same filter also removes a short false ok that a fast dvdd collapse caused, when the larger capacitance of the eight-transistor emitter node made it lag the single-transistor one. The rising thresholds measured on the 15 mV/us ramps now include this delay.
