Design failures
===============

Each note gives a failure met while the converter was designed, its cause and its fix. The runs named are those that showed it.

Kit-cell latches flipped by the solver
--------------------------------------

The first conversions at tt read 160 for an input of 127.5 LSB (``make sim``), and runs of the same deck with other solver settings sequenced the Johnson counter in as many different wrong ways. The waveforms showed a dfxtp_1 whose master and slave latches both flipped within one step of 0.8 ns while its clock pin had not yet moved.

Cause: the kit cells' internal nodes carry only gate capacitance, so a latch switches in tens of picoseconds. With steps of a nanosecond or more through the 5 ns clock edges, Newton converged on the other state of a latch. A tighter charge tolerance or gear integration did not help, and a 1 ns tmax sequenced correctly but took 3.5 minutes a conversion.

Fix: every bench that runs sar_ctrl includes ``benches/timepoints.inc``, a source that drives nothing but sets a breakpoint every 0.25 ns for 6 ns after each clock edge. The steps stay short where the logic switches and grow between edges. With KLU and tstop at 13.8 us, the conversion of 127.5 LSB reads 127 in about 85 s of CPU. A run with breakpoints every 0.1 ns gave the same code and sequence.

Top plate below ground when a bit is dropped
--------------------------------------------

With the fix above, 127.5 LSB converted correctly, but the top plate dipped to -0.037 V at R3 (``make sim``, then the same deck with its waveforms written out).

Cause: at R3 bit 7 is dropped and bit 6 is set. Both switched after the same three delay stages, and bit 7's ground path, with twice the capacitance on a stronger NMOS, pulled the top plate down by vref/2 before bit 6's PMOS had lifted it by vref/4.

Fix: a set bit now closes its vref path one delay stage after its ground path opens, and a dropped bit closes its ground path three stages after its vref path opens (``result_early`` and ``result_late`` in sar_ctrl). The top plate rises first and then falls. The lowest top plate at tt is now 0.090 V at 127.5 LSB and 0.017 V at 254.5 LSB. The other extreme is not fixed: at 1.5 LSB the top plate peaks at 2.38 V for a few nanoseconds after R2, where bit 7's vref path leads the ground paths on purpose. The design review lists it as open.

Noise bench saved no spectra
----------------------------

The first noise run at tt failed with "no data saved for Noise analysis".

Cause: the deck's .save list, written for the transient that finds the integration time, also applied to the noise analysis, and it named no noise vector.

Fix: the deck sets ``save all`` before the noise analysis, which holds only a few vectors. The run at tt then printed 0.036 LSB.
