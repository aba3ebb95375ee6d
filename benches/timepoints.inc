* Solver timepoints, written by whisar/timepoints.py
* Each corner of this source is a breakpoint, so the solver takes steps of at
* most 0.25 ns for 6 ns after every clock edge, where the logic switches. The
* source drives nothing but its own load.
vtimepoints timepoints 0 pwl(0n 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 5.25n 1 5.5n 0 5.75n 1 6n 0 500n 1 500.25n 0 500.5n 1 500.75n 0 501n 1 501.25n 0 501.5n 1 501.75n 0 502n 1 502.25n 0 502.5n 1 502.75n 0 503n 1 503.25n 0 503.5n 1 503.75n 0 504n 1 504.25n 0 504.5n 1 504.75n 0 505n 1 505.25n 0 505.5n 1 505.75n 0 506n 1 1000n 0) r=0
rtimepoints timepoints 0 1meg
