"""The model bench: block runs at one corner, the model from them, and the transistor read it is held to."""
import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from nelta import hold, model, runlog

ROOT = Path.cwd()
HOLD_TEMPERATURES = (-40, -30, -20, -10, 0, 15, 27, 50, 85, 125)
YIELD_TEMPERATURES = tuple(range(-40, 126, 5))
HOLD_LIMITS = (0.0, 0.120)

# access sequence: edges 2 ns apart
SENSE_WINDOW = 4e-9        # WLE (edge 2) to SAE (edge 4)
WORDLINE_WAIT = 2e-9       # precharge release (edge 1) to WLE
FLOAT_TIME = 6e-9          # precharge release to SAE

# column block: precharge released at 1.1 ns, levels taken at 2 and 4 ns, 4 fC from 4 to 6.2 ns
RELEASE_TO_FIRST_LEVEL = 0.9e-9
LEAK_WINDOW = 2e-9
CHARGE_WINDOW = 2.2e-9

# cell block: the word-line reaches VRD at 1.1 ns and the charge is taken to 5 ns
CELL_WORDLINE_ON = 1.1e-9
CELL_END = 5e-9

# sense amplifier block: delays at 10 and 40 mV past the offset
DELAY_INPUTS = (0.010, 0.040)

CELL_DEVICES = ("ma", "md", "mp", "mn")
SENSE_DEVICES = ("in", "latch_n", "latch_p")
SENSE_INSTANCES = {"in": "xin_bl", "latch_n": "xlatch_n_bl", "latch_p": "xlatch_p_bl"}

_DEVICE = re.compile(r"^\s*(X\w+)\s+(?:\S+\s+){4}(sg13_\w+)\s+(.*)$", re.IGNORECASE)
_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b", re.IGNORECASE)
_FAILED = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|is not available|failed!",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def one_start(supply):
    """Standby level of a one in the read bench: 0.48 VDD + 120 mV, under V_M + 120 mV at every corner."""
    return 0.48 * supply + 0.12


def device_sizes(path, names):
    """{name: (kit device, W um, L um)} of the named devices of a netlist file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = _DEVICE.match(line)
        if not match or match[1].lower() not in names:
            continue
        sizes = {key.lower(): float(value) for key, value in _SIZE.findall(match[3])}
        if set(sizes) != {"w", "l"}:
            raise BenchError(f"{path}: no W and L in um for {match[1]}")
        found[match[1].lower()] = (match[2].lower(), sizes["w"], sizes["l"])
    missing = set(names) - set(found)
    if missing:
        raise BenchError(f"{path} has no device {', '.join(sorted(missing))}")
    return found


def sigmas(path, names):
    """Threshold sigma of each named device, in V."""
    return {name: model.threshold_sigma(*size) for name, size in device_sizes(path, names).items()}


def mismatch_params(sizes):
    """.csparam lines with each device's nominal and one sigma of every mismatch term, W and L in m.

    `sizes` is {device: (kit device, W um, L um)}.
    """
    lines = []
    for device, (kind, width, length) in sizes.items():
        sigma = model.mismatch_sigmas(kind, width, length)
        nominal = {"delvto": 0.0, "factuo": 1.0, "w": 1e-6 * width, "l": 1e-6 * length}
        sigma["w"] *= 1e-6
        sigma["l"] *= 1e-6
        for term in model.MISMATCH_TERMS:
            lines.append(f".csparam {device}_{term}={nominal[term]:.10g} {device}_{term}_sigma={sigma[term]:.10g}")
    return "\n".join(lines)


def cell_states():
    """.ic lines of the core: word 15 of column 15 holds `state`, the rest of column 15 the other value, all else zero."""
    lines = []
    for row in range(16):
        items = []
        for column in range(16):
            node = f"xcore.xarray_xrow{row}_xcell{column}"
            if column != 15:
                st, stb = "0", "{vdd}"
            elif row != 15:
                st, stb = "{(1-state)*vdd}", "{state*vdd}"
            else:
                st, stb = "{state*one_start}", "{(1-state)*vdd}"
            items.append(f"v({node}_st)={st} v({node}_stb)={stb}")
        lines.append(".ic " + " ".join(items[:2]))
        lines.extend("+ " + " ".join(items[index:index + 2]) for index in range(2, 16, 2))
    return "\n".join(lines)


def render(name, folder, values):
    """The template benches/NAME.sp with its @key@ fields filled, written to the run folder."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(deck):
    """Run one deck in its folder; its printed figures and the CPU seconds it took."""
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    check_log(log)
    return runlog.read(log), seconds


def check_log(log):
    """Raise on any error, failed measure or aborted analysis that ngspice wrote in its log."""
    failure = _FAILED.search(Path(log).read_text(errors="replace"))
    if failure:
        raise BenchError(f"'{failure[0].strip()}' in {log}")


# block figures

def nearest(points, level):
    """The one of `points` nearest `level`."""
    return min(points, key=lambda point: abs(point - level))


def hold_at(folder, temperature, supply):
    """Margins of both states at one temperature, with their changes per one-sigma move of each mismatch term.

    Each change is the move of the balance point or trip point between the sweeps at plus and minus
    one sigma, which keeps the strongly nonlinear trip point of MN's 28 mV sigma in hand.
    """
    voltage, current, stb = hold.read_sweep(folder / f"hold_{temperature}_nominal")
    points = hold.stable_points(voltage, current)
    trip = model.crossing(voltage, stb - voltage)
    high, low = points[-1], points[0]
    mean_one = hold.margin(1, high, float(np.interp(high, voltage, stb)), trip, supply)
    mean_zero = hold.margin(0, low, float(np.interp(low, voltage, stb)), trip, supply)

    changes_one, changes_zero = [], []
    for device in CELL_DEVICES:
        for term in model.MISMATCH_TERMS:
            moved = {}
            for sign in (1, -1):
                shifted = folder / f"hold_{temperature}_{device}_{term}_{sign}"
                shifted_voltage, shifted_current, shifted_stb = hold.read_sweep(shifted)
                if not np.allclose(shifted_voltage, voltage):
                    raise BenchError(f"the sweeps of {device} {term} at {temperature} C do not share their voltages")
                shifted_points = hold.stable_points(voltage, shifted_current)
                moved[sign] = (nearest(shifted_points, high), nearest(shifted_points, low),
                               model.crossing(voltage, shifted_stb - voltage))
            high_move, low_move, trip_move = (model.central_change(plus, minus)
                                              for plus, minus in zip(moved[1], moved[-1]))
            changes_one.append(high_move - trip_move)
            changes_zero.append(trip_move - low_move)

    sigma_one = model.linear_sigma(changes_one)
    sigma_zero = model.linear_sigma(changes_zero)
    correlation = float(np.dot(changes_one, changes_zero) / (sigma_one * sigma_zero))
    return {
        "trip": trip, "one_level": high,
        "mean_one": mean_one, "sigma_one": sigma_one,
        "mean_zero": mean_zero, "sigma_zero": sigma_zero,
        "correlation": correlation,
    }


def read_current(folder, supply, printed):
    """Read current against the bit-line's drop, and the current's sigma at VDD."""
    level, current, _ = hold.read_sweep(folder / "read_sweep")
    drops = supply - level
    currents = -current
    nominal = runlog.need(printed, "read_nominal")[0]
    changes = [model.central_change(*runlog.need(printed, f"read_{device}_plus", f"read_{device}_minus"))
               for device in CELL_DEVICES]
    return drops, currents, nominal, model.linear_sigma(changes)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = int(round(float(os.environ["SIGNOFF_TEMP"])))
    except (KeyError, ValueError) as error:
        print(f"model: the corner's variables are missing or garbled ({error})", file=sys.stderr)
        return 1
    try:
        figures, table = run(folder, header, netlist, supply, temperature)
    except (OSError, ValueError, BenchError, runlog.MissingFigure) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.10g}")
    with open(folder / "model_yield.csv", "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    return 0


def run(folder, header, netlist, supply, temperature):
    """Simulate every block and the transistor read in `folder`; the printed figures and the yield table."""
    cell_sizes = device_sizes(ROOT / "netlist" / "sram_cell4t.sp", [f"x{device}" for device in CELL_DEVICES])
    cell_sizes = {device: cell_sizes[f"x{device}"] for device in CELL_DEVICES}
    cell_sigma = {device: model.threshold_sigma(*cell_sizes[device]) for device in CELL_DEVICES}
    sense_sigma = sigmas(ROOT / "netlist" / "sram_sa.sp", list(SENSE_INSTANCES.values()))
    sense_sigma = {device: sense_sigma[SENSE_INSTANCES[device]] for device in SENSE_DEVICES}
    temperatures = sorted(set(HOLD_TEMPERATURES) | {temperature})
    start = one_start(supply)
    states = cell_states()

    common = {"header": header, "netlist": netlist, "root": ROOT}
    cell_shifts = {f"shift_{device}": cell_sigma[device] for device in CELL_DEVICES}
    # The amplifier's thresholds move by three sigma, which its 0.04 mV search resolves.
    sense_shifts = {f"shift_{device}": 3 * sense_sigma[device] for device in SENSE_DEVICES}
    decks = {
        "model_hold": {**common, "mismatch": mismatch_params(cell_sizes),
                       "temperatures": " ".join(map(str, temperatures))},
        "model_cell": {**common, **cell_shifts, "one_start": start},
        "model_wordline": common,
        "model_sa": {**common, **sense_shifts,
                     "delay_inputs": " ".join(str(round(1e3 * level)) for level in DELAY_INPUTS)},
        "model_column": {**common, "one_start": start, "cell_states": states},
        "model_read": {**common, "one_start": start, "cell_states": states},
    }
    printed, seconds = {}, {}
    for name, values in decks.items():
        printed[name], seconds[name] = simulate(render(name, folder, values))

    # column
    level_2, level_4, level_end, charge = runlog.need(
        printed["model_column"], "level_2", "level_4", "level_end", "charge")
    leak_rate = max((level_2 - level_4) / LEAK_WINDOW, 0.0)
    column = charge / (level_4 - level_end - leak_rate * CHARGE_WINDOW)
    if not 0 < column < 1e-12:
        raise BenchError(f"the column's capacitance came out as {column} F")
    leakage = leak_rate * column
    released = level_2 + leak_rate * RELEASE_TO_FIRST_LEVEL

    # cell
    cell = printed["model_cell"]
    drops, currents, read_nominal, read_sigma = read_current(folder, supply, cell)
    charge_start, charge_full, charge_zero, current_end = (
        -value for value in runlog.need(cell, "charge_start", "charge_full", "charge_zero", "current_zero_end"))
    storage = (charge_start - charge_full) / (supply - start)
    coupling = charge_full
    zero_extra = charge_zero - current_end * (CELL_END - CELL_WORDLINE_ON)
    weak = (read_nominal - 3 * read_sigma) / read_nominal
    if not 0 < weak < 1:
        raise BenchError(f"the three-sigma weak cell keeps {weak:.3f} of the read current")

    # word-line and sense amplifier
    edge, settle = runlog.need(printed["model_wordline"], "wl_edge_ns", "wl_settle_ns")
    edge, settle = edge * 1e-9, settle * 1e-9
    sense = printed["model_sa"]
    offset_nominal = runlog.need(sense, "offset_nominal")[0]
    referrals = [(runlog.need(sense, f"offset_{device}")[0] - offset_nominal) / (3 * sense_sigma[device])
                 for device in SENSE_DEVICES]
    offset = model.offset_sigma(referrals, [sense_sigma[device] for device in SENSE_DEVICES])
    delay_low, delay_high = runlog.need(sense, *(f"delay_{round(1e3 * level)}mv" for level in DELAY_INPUTS))

    # bit-line levels at sense enable, below VDD
    start_drop = supply - released

    def zero_drop(time, scale):
        return model.bitline_fall(drops, scale * currents, column, time, start_drop + zero_extra / column)

    def one_drop(float_time):
        return start_drop + model.one_fall(coupling, storage, column, released, start, leakage, float_time)

    # A word-line that settles after SAE leaves no read window.
    window = max(SENSE_WINDOW - settle, 0.0)
    zero_level = zero_drop(window, 1.0)
    zero_weak = zero_drop(window, weak)
    one_level = one_drop(FLOAT_TIME)
    signal_model = model.signal(zero_level, one_level)
    signal_weak = model.signal(zero_weak, one_level)
    margin = model.sense_margin(signal_weak, offset)
    # REF samples VREF and takes the same kick from the precharge's release as the bit-line.
    reference_drop = supply - runlog.need(cell, "reference")[0] - (released - supply)
    margin_one = reference_drop - one_level - 3 * offset
    margin_zero = zero_weak - reference_drop - 3 * offset
    needed = 6 * offset
    time_needed = model.signal_time(
        lambda time: model.signal(zero_drop(time, weak), one_drop(WORDLINE_WAIT + settle + time)),
        needed, 3 * SENSE_WINDOW)
    delay = model.sense_delay(needed / 2, delay_low, delay_high, *DELAY_INPUTS)
    access = model.access_time(settle, edge, time_needed, delay)

    # transistors
    read = printed["model_read"]
    signal_transistor, one_transistor, zero_transistor, errors = runlog.need(
        read, "signal_mv", "bl_one_mv", "bl_zero_mv", "read_errors")
    access_transistor = max(runlog.need(read, "t_access_one_ns", "t_access_zero_ns"))

    # retention
    balance = {degrees: hold_at(folder, degrees, supply) for degrees in temperatures}
    here = balance[temperature]
    hold_mean = min(here["mean_one"], here["mean_zero"])
    minimum_mean, minimum_sigma = model.min_moments(here["mean_one"], here["sigma_one"],
                                                    here["mean_zero"], here["sigma_zero"], here["correlation"])
    # The hold bench takes its one and its zero from two cells, so its margin is the lower of two
    # independent margins. These are the figures to hold against its mismatch samples.
    bench_mean, bench_sigma = model.min_moments(here["mean_one"], here["sigma_one"],
                                                here["mean_zero"], here["sigma_zero"], 0.0)
    table = yield_table(balance, temperatures)

    figures = {
        "bl_signal_model_mv": 1e3 * signal_model,
        "bl_signal_transistor_mv": signal_transistor,
        "bl_signal_err_pct": model.error_pct(1e3 * signal_model, signal_transistor),
        "bl_one_model_mv": -1e3 * one_level,
        "bl_one_transistor_mv": one_transistor,
        "bl_zero_model_mv": -1e3 * zero_level,
        "bl_zero_transistor_mv": zero_transistor,
        "transistor_read_errors": errors,
        "bl_signal_weak_mv": 1e3 * signal_weak,
        "margin_mv": 1e3 * margin,
        "margin_one_mv": 1e3 * margin_one,
        "margin_zero_mv": 1e3 * margin_zero,
        "offset_sigma_mv": 1e3 * offset,
        "offset_nominal_mv": 1e3 * offset_nominal,
        "referral_in": referrals[0],
        "referral_latch_n": referrals[1],
        "referral_latch_p": referrals[2],
        "read_ua": 1e6 * read_nominal,
        "read_sigma_ua": 1e6 * read_sigma,
        "read_weak_ua": 1e6 * weak * read_nominal,
        "column_ff": 1e15 * column,
        "column_leak_na": 1e9 * leakage,
        "storage_ff": 1e15 * storage,
        "coupling_fc": 1e15 * coupling,
        "zero_extra_fc": 1e15 * zero_extra,
        "release_mv": 1e3 * (released - supply),
        "wl_edge_ns": 1e9 * edge,
        "wl_settle_ns": 1e9 * settle,
        "read_window_ns": 1e9 * window,
        "t_signal_ns": 1e9 * time_needed,
        "t_sense_ns": 1e9 * delay,
        "t_access_model_ns": 1e9 * access,
        "t_access_transistor_ns": access_transistor,
        "hold_margin_model_mv": 1e3 * hold_mean,
        "hold_sigma_model_mv": 1e3 * minimum_sigma,
        "hold_margin_3sigma_model_mv": 1e3 * (minimum_mean - 3 * minimum_sigma),
        "hold_margin_one_mv": 1e3 * here["mean_one"],
        "hold_sigma_one_mv": 1e3 * here["sigma_one"],
        "hold_margin_zero_mv": 1e3 * here["mean_zero"],
        "hold_sigma_zero_mv": 1e3 * here["sigma_zero"],
        "hold_trip_mv": 1e3 * here["trip"],
        "hold_mean_mv": 1e3 * bench_mean,
        "hold_sigma_mv": 1e3 * bench_sigma,
        "hold_3sigma_mv": 1e3 * (bench_mean - 3 * bench_sigma),
    }
    for row in table:
        if row["source"] != "simulated":
            continue
        tag = f"m{-row['temp_c']}" if row["temp_c"] < 0 else str(row["temp_c"])
        figures[f"fail_bit_120mv_t{tag}"] = row["fail_bit_120mv"]
        figures[f"yield_macro_120mv_t{tag}"] = row["yield_macro_120mv"]
    worst = max(table, key=lambda row: row["fail_bit_120mv"])
    figures["fail_bit_0mv_worst"] = max(row["fail_bit_0mv"] for row in table)
    figures["fail_bit_120mv_worst"] = worst["fail_bit_120mv"]
    figures["yield_bit_120mv_worst"] = 1 - worst["fail_bit_120mv"]
    figures["yield_macro_0mv_worst"] = min(row["yield_macro_0mv"] for row in table)
    figures["yield_macro_120mv_worst"] = worst["yield_macro_120mv"]
    figures["yield_worst_temp_c"] = worst["temp_c"]
    for name, value in seconds.items():
        figures[f"cpu_{name.removeprefix('model_')}_s"] = value
    figures["cpu_s"] = sum(seconds.values())
    return figures, table


def yield_table(balance, temperatures):
    """Retention yield from -40 to 125 C, from the margins at the simulated temperatures."""
    keys = ("mean_one", "sigma_one", "mean_zero", "sigma_zero", "correlation")
    curves = {key: model.over_temperature(temperatures, [balance[t][key] for t in temperatures],
                                          YIELD_TEMPERATURES) for key in keys}
    table = []
    for index, degrees in enumerate(YIELD_TEMPERATURES):
        values = {key: float(curves[key][index]) for key in keys}
        values["correlation"] = min(max(values["correlation"], -1.0), 1.0)
        row = {"temp_c": degrees, "source": "simulated" if degrees in temperatures else "interpolated"}
        row.update({
            "mean_one_mv": 1e3 * values["mean_one"], "sigma_one_mv": 1e3 * values["sigma_one"],
            "mean_zero_mv": 1e3 * values["mean_zero"], "sigma_zero_mv": 1e3 * values["sigma_zero"],
            "correlation": values["correlation"],
        })
        for limit in HOLD_LIMITS:
            failure = model.bit_failure(values["mean_one"], values["sigma_one"], values["mean_zero"],
                                        values["sigma_zero"], values["correlation"], limit)
            label = f"{round(1e3 * limit)}mv"
            row[f"fail_bit_{label}"] = failure
            row[f"yield_macro_{label}"] = model.macro_yield(failure)
        table.append(row)
    return table


if __name__ == "__main__":
    sys.exit(main())
