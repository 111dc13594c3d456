# Operating points of the source DC testbench

The source DC testbench reads all 256 codes from one transient instead of from 256 operating points. Each code is held for 8 us, the codes follow Gray order so that one branch switches at a time, and the output current is read at the end of every hold. Full scale and the output compliance are read in the same transient after the code sweep.

## What failed

The first version changed the code sources with `alter` and ran `op` for each code. An `op` in ngspice starts from its junction defaults every time, not from the previous point, and the direct Newton iteration on the source array failed at almost every code at tt and ss_cold. Source stepping then failed as well, and ngspice silently fell back to its transient operating point (10 us of pseudo-transient), so some figures of those runs were not DC values. The full scale of an early tt run read 2.73 mA this way, against 2.574 mA from the settled transient.

A dc sweep of a Gray-coded index (one branch changing a step, each point starting from the last) did not help. Newton failed within 1000 iterations when the second branch switched on, and the gmin and source stepping fallbacks took about 5 s a point before one failed at index 18.

## How the transient is kept honest

The transient operating point of ngspice is deselected (`optran` with a zero step), so a start that Newton, gmin and source stepping cannot solve fails the run. The run also fails if the output current moved by more than 0.02 LSB over the last quarter of any hold, or of the three output levels, and then writes no code file. The testbench prints the largest drift as `settle_drift_lsb` and `output_drift_lsb`.

Gear integration is used because trapezoidal integration rang at the largest time step (1 us) on settled codes. With trapezoidal integration at tt, code 48 swung by 0.4 LSB and the far compliance point by 1 LSB, with a period of exactly two steps, and the DNL read 0.18 LSB. With Gear the same sweep gives DNL within 0.003 LSB.

Device bypass and a time-step tolerance of 15 (`trtol`) cut the run time. At tt, the codes of the final testbench differ from a Gear run with 10 us holds, no bypass and the default `trtol` by at most 0.0003 LSB. A run of the same testbench with 40 us holds at tt differs from the 8 us holds by at most 0.0002 LSB on every code, and gives the same full scale and compliance to five digits.

## Run time

| corner | CPU time of `signoff sim` |
|---|---|
| tt | 2 min 5 s |
| ss_cold | 2 min 2 s |
| ff_hot | 1 min 54 s |
