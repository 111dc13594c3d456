# Calibration sensor: latch kickback and output memory

## What failed
After cascodes were added to the preamp, cal_sensor_check at tt gave three wrong decisions out of eight at +/-4 mV. Every decision that followed a 0 came out 0 again.

## Cause
At the clock edge the StrongARM input pair pulled both preamp outputs down by about 0.6 V, through 70 kOhm loads with no capacitance on them. The preamp differential fell from 58 mV to 13 mV at the moment of decision. The SR latch was driven straight from the StrongARM outputs, so its gate load on dp and dn depended on the stored state. This left an offset that followed the previous decision and was larger than the 13 mV left at the input.

## Fix
A 0.3 pF capacitor was placed on each preamp output (20 ns time constant, which is short against the microseconds the input stays still). An inverter was added on each StrongARM output, so both outputs see the same load in every state, and the latch became a NOR latch driven by these inverters. The bench then decided correctly at tt, ss_cold and ff_hot. Kickback at the calibration node was below 0.02 mV.
