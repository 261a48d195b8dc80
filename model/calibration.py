import math

import numpy as np

from model import table

SIDES = ("pu", "pd")


def balance_count(counts, node, reference, side):
    """Count, interpolated, at which an array's DC node voltage meets the reference.

    More pull-up units raise the pull-up node and more pull-down units lower
    the pull-down node, so each side must move one way with count.
    """
    if side not in SIDES:
        raise ValueError(f"side must be pu or pd, not {side!r}")
    counts = np.asarray(counts, dtype=float)
    node = np.asarray(node, dtype=float)
    reference = np.broadcast_to(np.asarray(reference, dtype=float), node.shape)
    if counts.ndim != 1 or counts.shape != node.shape or counts.size < 2 or not np.isfinite(node).all():
        raise ValueError("a node voltage is needed at every count")
    if np.any(np.diff(counts) <= 0):
        raise ValueError("counts must rise")
    # weakness > 0 while the array is still weaker than the reference current
    weakness = reference - node if side == "pu" else node - reference
    if np.any(np.diff(weakness) > 1e-4):
        raise ValueError(f"the {side} node does not move monotonically with count")
    if weakness[0] <= 0:
        return float(counts[0])
    if weakness[-1] > 0:
        return float(counts[-1]) + 1.0
    k = int(np.flatnonzero(weakness <= 0)[0])
    return float(counts[k - 1] + (counts[k] - counts[k - 1]) * weakness[k - 1] / (weakness[k - 1] - weakness[k]))


def decision(count, balance):
    """The comparator's output for a count: 1 asks for more units, while count < balance."""
    table.check_count(count)
    if not math.isfinite(balance):
        raise ValueError(f"balance {balance} is not a number")
    return int(count < balance)


def binary_search(compare):
    """Count found by seven compares, MSB first, as the calibration loop steps them."""
    decisions = []
    count = 0
    for bit in range(table.BITS - 1, -1, -1):
        trial = count | (1 << bit)
        keep = bool(compare(trial))
        decisions.append(keep)
        if keep:
            count = trial
    return table.count_from_decisions(decisions)
