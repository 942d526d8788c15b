"""Hold margin of the cell, signed for the state it should hold."""
import os
import sys
from pathlib import Path

import numpy as np

from nelta import runlog

RAIL_FRACTION = 0.1      # STB counts as on its rail within 10 % of VDD
TRAFFIC_HIGH_SHARE = 0.25  # bit-line high 4 ns of every 16 ns while other words are written


def margin(state, st, stb, trip, supply):
    """Distance of ST from the trip point, positive when the cell holds `state` (0 or 1).

    A one needs ST above the trip point and STB at VSS; a zero needs ST below it and STB at VDD.
    With STB off its rail the result is negative, however far ST is from the trip point.
    """
    if state not in (0, 1):
        raise ValueError(f"state must be 0 or 1, not {state!r}")
    if state == 1:
        distance = st - trip
        off_rail = stb - RAIL_FRACTION * supply
    else:
        distance = trip - st
        off_rail = (1 - RAIL_FRACTION) * supply - stb
    if off_rail > 0:
        return -abs(distance) - off_rail
    return distance


def stable_points(voltage, current):
    """Node voltages where the net current into the node falls through zero, lowest first.

    `current` is the current that the devices drive into the node at each forced `voltage`.
    A stable point has current flowing in below it and out above it. The ends of the sweep
    count when the current pushes the node out of the swept range.
    """
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 3:
        raise ValueError("a sweep needs matching voltage and current vectors of three points or more")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise ValueError("the sweep holds a value that is not a number")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("the sweep's voltage must rise")
    points = [float(voltage[0])] if current[0] <= 0 else []
    for index in np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]:
        step = current[index] / (current[index] - current[index + 1])
        points.append(float(voltage[index] + step * (voltage[index + 1] - voltage[index])))
    if current[-1] > 0:
        points.append(float(voltage[-1]))
    return points


def stable_level(voltage, current):
    """Highest stable point of the node: where a one settles."""
    return stable_points(voltage, current)[-1]


def traffic_level(voltage, current_high, current_low, high_share=TRAFFIC_HIGH_SHARE):
    """Stable level of a one whose bit-line is high only `high_share` of the time."""
    mean = high_share * np.asarray(current_high, float) + (1 - high_share) * np.asarray(current_low, float)
    return stable_level(voltage, mean)


def read_sweep(path):
    """Forced voltage, current into the node and STB of a wrdata sweep file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < 3:
        raise ValueError(f"{path} holds no sweep of current and STB")
    return data[:, 0], data[:, 1], data[:, 3]


def dc_level(path, state):
    """ST and STB where the node settles in a standby sweep: the highest stable point for a one, the lowest for a zero."""
    voltage, current, stb = read_sweep(path)
    points = stable_points(voltage, current)
    st = points[-1] if state == 1 else points[0]
    return st, float(np.interp(st, voltage, stb))


def figures(folder):
    """The hold figures of one run, from its log and its sweeps."""
    folder = Path(folder)
    printed = runlog.read(folder / "run.log")
    supply, trip_one, trip_zero = runlog.need(printed, "supply", "vm_one", "vm_zero")
    levels = {state: [dc_level(folder / f"{name}_standby", state),
                      runlog.need(printed, f"st_{name}_tran", f"stb_{name}_tran")]
              for state, name in ((1, "one"), (0, "zero"))}
    one = min(margin(1, st, stb, trip_one, supply) for st, stb in levels[1])
    zero = min(margin(0, st, stb, trip_zero, supply) for st, stb in levels[0])

    voltage_high, current_high, _ = read_sweep(folder / "one_standby")
    voltage_low, current_low, _ = read_sweep(folder / "one_bitline_low")
    if len(voltage_high) != len(voltage_low) or not np.allclose(voltage_high, voltage_low):
        raise ValueError("the standby and bit-line-low sweeps do not share their voltages")
    traffic = traffic_level(voltage_high, current_high, current_low) - trip_one

    (st_dc, _), (st_tran, _) = levels[1]
    return {
        "margin_mv": 1e3 * min(one, zero),
        "margin_one_mv": 1e3 * one,
        "margin_zero_mv": 1e3 * zero,
        "one_dc_mv": 1e3 * st_dc,
        "one_tran_mv": 1e3 * st_tran,
        "traffic_margin_mv": 1e3 * traffic,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(folder)
    except (OSError, ValueError, runlog.MissingFigure) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
