# Operating points in the source DC testbench

The first source_dc testbench stepped the 256 codes with `alter` and an `op` for each. Every operating point fell back to dynamic gmin stepping, and once the input pairs of bits 5 to 7 were reduced (see the note on phase margin) source stepping failed at almost every code at tt and ss_cold. ngspice then took the result of its pseudo-transient fallback as the operating point, so the figures of those runs were not DC values.

The testbench now reads every code at the end of its own hold in one transient, with the codes in Gray order so that one branch switches at a time. The fallback is switched off, and a code whose current still moves by more than 0.02 LSB in the last quarter of its hold stops the run. The note on the DC testbench's convergence gives the details.
