# Phase margin lost with 1500 um2 input pairs

The offset plan sizes the input pair of bits 5 to 7 at about 1500 um2. With w=150 l=10 the source_loop testbench at tt gave 25 to 27 deg of phase margin in those three branches, and 34 to 36 deg with w=75 l=20, while bits 0 to 4 (w=30 l=2) gave 66 to 67 deg at the same 3.9 to 4.1 MHz crossover.

The large pair adds a parasitic pole close to the 2 to 4 MHz crossover. Its exact node has not been found yet. Candidates are the drain capacitance of the wide pair on the diode-load nodes and the coupling of the large gate capacitance into the shared vref_source node.

As a first cut, every branch uses the w=30 l=2 pair, which gives at least 66 deg at tt. The offset of bits 5 to 7 is therefore above the 0.4 mV aim and still has to be solved. Ways to try are a cascode on the input pair drains, a lower crossover for bits 5 to 7 with their pads scaled to match, or splitting the pair into fingers with shared diffusion.
