# Phase margin lost with 1500 um2 input pairs

The offset plan sizes the input pair of bits 5 to 7 at about 1500 um2. With w=150 l=10 the source_loop testbench at tt gave 25 to 27 deg of phase margin in those three branches, and 34 to 36 deg with w=75 l=20, while bits 0 to 4 (w=30 l=2) gave 66 to 67 deg at the same 3.9 to 4.1 MHz crossover.

The large pair adds a parasitic pole close to the 2 to 4 MHz crossover. Its exact node has not been found yet. Candidates are the drain capacitance of the wide pair on the diode-load nodes and the coupling of the large gate capacitance into the shared vref_source node.

As a first cut, every branch uses the w=30 l=2 pair, which gives at least 66 deg at tt. The offset of bits 5 to 7 is therefore above the 0.4 mV aim and still has to be solved. Ways to try are a cascode on the input pair drains, a lower crossover for bits 5 to 7 with their pads scaled to match, or splitting the pair into fingers with shared diffusion.

Bits 5 to 7 now use a folded-cascode OTA (ota_source_folded) with 1500 um2 input devices. Its large devices sit on fold nodes that the cascodes hold at low impedance, and the least margin of those branches is 51.4 deg at ss_cold and 52.2 deg at tt (source_loop). Its offset under mismatch is not measured yet: source_dc stops at the settling check in 15 of 20 samples, because each code change kicks vref_source through the large input gates and the 20 pF tap recovers over hundreds of microseconds. With vref_source driven from an ideal source (a scratch copy of source_dc at tt) the largest drift was 0.0012 LSB.
