# ==============================================================================
#  ccs.py  output current vectors and the waveform rebuilt from them
# ==============================================================================

from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
#  Vectors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    """One output current vector: its load, the input's threshold time and its points."""
    load: float                       # F
    reference: float                  # s, the input's 50% crossing
    times: tuple                      # s, same frame as reference
    currents: tuple                   # A, into the load, positive while it charges


# ------------------------------------------------------------------------------
#  Rebuild
# ------------------------------------------------------------------------------

NEVER_CROSSES = 1000.0                # ratio of a rebuilt waveform that misses a threshold


@dataclass(frozen=True)
class Rebuilt:
    delay: float                      # s, or None where the waveform misses its threshold
    transition: float                 # s, or None


def swing_shares(vector, rising, vdd, first_share):
    """Share of the swing reached at each point, integrating the current into its load."""
    times = np.asarray(vector.times, dtype=float)
    currents = np.asarray(vector.currents, dtype=float)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))])
    swing = vdd if rising else -vdd
    return first_share + charge / (vector.load * swing)


def share_time(vector, rising, vdd, share, first_share=0.01):
    """Time after the input's threshold at which the vector's output reaches a share of
    its swing, or None where it never does.

    The current is linear in time between points, so the charge is quadratic
    there and each interval is solved exactly; integrating the time per volt,
    C / I(V), over the swing gives the same times.
    """
    progress = swing_shares(vector, rising, vdd, first_share)
    times = np.asarray(vector.times, dtype=float)
    toward = np.asarray(vector.currents, dtype=float) * (1.0 if rising else -1.0)
    scale = vector.load * vdd
    for k in range(len(progress) - 1):
        if progress[k + 1] <= progress[k]:
            return None
        if progress[k] <= share <= progress[k + 1]:
            needed = (share - progress[k]) * scale
            span = times[k + 1] - times[k]
            bend = (toward[k + 1] - toward[k]) / (2 * span)
            root = toward[k] ** 2 + 4 * bend * needed
            if root < 0 or toward[k] + np.sqrt(root) <= 0:
                return None
            return float(times[k] + 2 * needed / (toward[k] + np.sqrt(root)) - vector.reference)
    return None


def rebuild(neighbours, weights, rising, vdd, shares, derate, first_share=0.01):
    """Output waveform at a target slew and load from the vectors around it.

    neighbours and weights are the four vectors and their bilinear weights.
    The time per volt and the start time of the vectors are combined with the
    weights, which gives the target's time at a share of the swing as the
    weighted time of the vectors there. shares holds the output threshold
    and the two slew thresholds, as shares of the swing in crossing order.
    """
    found = []
    for share in shares:
        times = [share_time(vector, rising, vdd, share, first_share) for vector in neighbours]
        if any(time is None for time in times):
            return Rebuilt(None, None)
        found.append(sum(weight * time for weight, time in zip(weights, times)))
    output, first, second = found
    return Rebuilt(output, (second - first) / derate)


def bilinear_weights(slews, loads, slew, load):
    """Indices of the grid cell around a point and the weights of its four corners."""
    slews, loads = np.asarray(slews), np.asarray(loads)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ValueError(f"slew {slew:.4e} s, load {load:.4e} F lies outside the grid")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    corners = [(i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1)]
    return corners, [(1 - u) * (1 - v), (1 - u) * v, u * (1 - v), u * v]


def vector_charge_pct(vector, rising, vdd, span=0.98):
    """A vector's integrated current against C_index (V_last - V_first), sign included, in %."""
    times = np.asarray(vector.times, dtype=float)
    currents = np.asarray(vector.currents, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(currents)):
        raise ValueError("a vector needs rising times and finite currents")
    charge = float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))
    expected = vector.load * span * (vdd if rising else -vdd)
    return 100.0 * abs(charge - expected) / abs(expected)
