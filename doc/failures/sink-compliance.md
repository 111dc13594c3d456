# Sink compliance lost to substrate current

The first sink array missed the compliance row at tt. Full scale rose by 2.75% as the output moved from 0.8 to 4.5 V (sink_dc, tt), while every sense voltage moved by less than 0.1 mV.

The extra current was impact-ionization current of the pass devices. At 4.3 V drain-source and 1.28 mA in the MSB, the g5v0d10v5 model sends about 70 µA from drain to body. With the body on vss, this current left through the substrate and never reached the sense resistor, so the loop could not regulate it.

Each pass device now sits in an isolated p-well tied to its own source. The body current then returns through the sense resistor and is regulated. Compliance fell to 0.075% at tt (sink_dc, tt). The layout must draw the pass devices over deep n-well to make this true.
