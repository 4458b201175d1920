"""What the converter benches' post scripts share: the run's raw file, and the converter's
digital outputs read at given instants.

A post script runs in the project's root after its deck, with SIGNOFF_DIR (the run folder) and
SIGNOFF_VDD set by the sign-off tool; a hand run may give the folder as its first argument.
Every missing file, vector or instant raises: a figure is printed only when it was measured.
"""

import os
import sys
from pathlib import Path

import numpy as np

from pyrac import measure
from pyrac.encoder import encode_array

N = 15  # comparators


def run_folder():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: give it as the first argument or in SIGNOFF_DIR")
    return Path(folder)


def vdd():
    """The corner's supply, which the sign-off tool gives in SIGNOFF_VDD (a hand run sets it too)."""
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SystemExit("SIGNOFF_VDD is not set: the corner's supply is needed for the logic levels")
    return float(value)


def load(name):
    """The transient plot of the run's raw file name."""
    return measure.read_raw(run_folder() / name, "Transient Analysis")


def volts(plot, node, at):
    """v(node) at the instants at."""
    return measure.sample_at(measure.vector(plot, "time"), measure.vector(plot, f"v({node})"), at)


def bits(plot, nodes, at, supply):
    """Logic levels of nodes at the instants at, [instants, nodes]; a node between 0.1 and 0.9
    supply at an instant is no logic level, and raises."""
    v = np.stack([volts(plot, node, at) for node in nodes], axis=-1)
    if np.any((v > 0.1 * supply) & (v < 0.9 * supply)):
        bad = sorted({nodes[j] for j in np.argwhere((v > 0.1 * supply) & (v < 0.9 * supply))[:, 1]})
        raise SystemExit(f"no logic level on {bad} at a sampling instant")
    return (v > 0.5 * supply).astype(int)


def thermometer(plot, at, supply):
    """t1 .. t15 from the hold latches, [instants, 15]."""
    return bits(plot, [f"t{k}" for k in range(1, N + 1)], at, supply)


def codes(plot, at, supply):
    """The encoder's registered code d3..d0 through its bridges, [instants]."""
    b = bits(plot, ["d0", "d1", "d2", "d3"], at, supply)
    return b @ np.array([1, 2, 4, 8])


def code_errors(therm_after, codes_after):
    """Samples whose registered code is not the bit-true model's code of the thermometer."""
    return int(np.count_nonzero(encode_array(therm_after) != codes_after))
