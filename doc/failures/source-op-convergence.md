# Slow operating points in the source DC testbench

The first source_dc run needed about 0.85 s for each of the 256 operating points and took close to 4 minutes, against a budget of 2 CPU minutes. Every operating point fell back to dynamic gmin stepping after the direct Newton iteration failed.

Reordering the steering switches (enable switch next to the OTA, select switches next to the gates) removed a node that floated between two off switches, but did not remove the gmin stepping. Setting `.option gminsteps=0` in the testbench makes ngspice go straight to source stepping, which reaches the same point (2.7176 mA against 2.7177 mA in a check at tt) in about a third of the time.

This is not settled. After the input pairs of bits 5 to 7 were reduced (see the note on phase margin), source stepping failed at almost every code at tt and ss_cold, and the runs were stopped after about 9 minutes at code 113 (tt) and code 144 (ss_cold). The ff_hot run of the same deck completed. The operating point of the array still needs better starting values, for example node sets on the sense and gate nodes, before source_dc fits its budget.
