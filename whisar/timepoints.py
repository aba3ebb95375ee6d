"""Write the solver's timepoint source for the benches that run sar_ctrl."""

import sys

PERIOD = 1e-6
EDGES = (0.0, 0.5e-6)
SPACING = 0.25e-9
SPAN = 6e-9


def times():
    """Return the corner times of one clock period, in seconds."""
    points = {0.0, PERIOD}
    for edge in EDGES:
        for index in range(round(SPAN / SPACING) + 1):
            points.add(round(edge + index * SPACING, 15))
    return sorted(points)


def deck_lines():
    """Return the source as deck lines."""
    corners = " ".join(f"{time * 1e9:.6g}n {index % 2}" for index, time in enumerate(times()))
    return [
        "* Solver timepoints, written by whisar/timepoints.py",
        "* Each corner of this source is a breakpoint, so the solver takes steps of at",
        "* most 0.25 ns for 6 ns after every clock edge, where the logic switches. The",
        "* source drives nothing but its own load.",
        f"vtimepoints timepoints 0 pwl({corners}) r=0",
        "rtimepoints timepoints 0 1meg",
    ]


if __name__ == "__main__":
    sys.stdout.write("\n".join(deck_lines()) + "\n")
