#!/usr/bin/env python3
# Bench figures from ngspice data

import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    """Return (names, rows) of a wrdata file: an optional header line, then rows of numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    names, rows = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                if rows or names:
                    raise MeasureError(f"{path}:{number}: cannot read '{line.strip()[:60]}'")
                names = words
                continue
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            if rows and len(values) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return names, rows


def end_point_lsb(currents, what):
    """LSB of the end-point line through the 256 code currents of a DAC."""
    if len(currents) != 256:
        raise MeasureError(f"{what}: 256 codes needed, got {len(currents)}")
    lsb = (currents[255] - currents[0]) / 255
    if lsb == 0:
        raise MeasureError("full scale equals zero scale")
    return lsb


def dnl(currents):
    """DNL of a DAC from the output of every code in order, in LSB of the end-point line."""
    lsb = end_point_lsb(currents, "DNL")
    steps = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 256)]
    worst = min(range(255), key=lambda index: steps[index])
    return {
        "dnl_min_lsb": steps[worst],
        "dnl_min_code": worst + 1,
        "dnl_abs_max_lsb": max(abs(step) for step in steps),
        "msb_error_lsb": steps[127],
        "lsb_ua": abs(lsb) * 1e6,
    }


def branch_errors(currents):
    """Error of each bit's current against its binary weight, in percent of the end-point LSB line."""
    lsb = end_point_lsb(currents, "branch errors")
    return [((currents[1 << bit] - currents[0]) / ((1 << bit) * lsb) - 1) * 100 for bit in range(8)]


def inl_max(currents):
    """Largest INL magnitude against the end-point line, in LSB."""
    lsb = end_point_lsb(currents, "INL")
    return max(abs((currents[code] - currents[0]) / lsb - code) for code in range(256))


def crossing(time, values, level, start, rising):
    """First time after index start where values cross level in the given direction, interpolated."""
    for index in range(max(start, 1), len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            fraction = before / (before - after)
            return index, time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasureError("the control never crosses half its swing " + ("upwards" if rising else "downwards"))


def window_mean(time, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    area = span = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            area += 0.5 * (values[index - 1] + values[index]) * (right - left)
            span += right - left
    if span <= 0:
        raise MeasureError("empty averaging window")
    return area / span


def last_exit(time, values, first, last, outside):
    """Time after which values stay inside the band, from the last sample outside it."""
    found = None
    for index in range(first, last + 1):
        if outside(values[index]):
            found = index
    if found is None:
        return time[first]
    if found == last:
        return None
    return time[found + 1]


def settle(time, control, current, band=0.05):
    """On and off settling of a current step, in seconds from the control's edges."""
    if len(time) < 3:
        raise MeasureError("too few samples")
    middle = 0.5 * (min(control) + max(control))
    if max(control) - min(control) <= 0:
        raise MeasureError("the control never moves")
    on_index, on_edge = crossing(time, control, middle, 1, True)
    off_index, off_edge = crossing(time, control, middle, on_index, False)
    final = window_mean(time, current, on_edge + 0.9 * (off_edge - on_edge), off_edge)
    if final == 0:
        raise MeasureError("the current never turns on")
    limit = band * abs(final)
    tail = [value for t, value in zip(time, current) if on_edge + 0.9 * (off_edge - on_edge) <= t <= off_edge]
    inside_on = last_exit(time, current, on_index, off_index - 1, lambda value: abs(value - final) > limit)
    if tail and max(tail) - min(tail) > limit:
        inside_on = None
    inside_off = last_exit(time, current, off_index, len(time) - 1, lambda value: abs(value) > limit)
    during = [value for t, value in zip(time, current) if on_edge <= t <= off_edge]
    peak = max(during) if final > 0 else min(during)
    return {
        "overshoot": max(peak / final - 1, 0.0),
        "on_s": (inside_on if inside_on is not None else off_edge) - on_edge,
        "on_settled": inside_on is not None,
        "off_s": (inside_off if inside_off is not None else time[-1]) - off_edge,
        "off_settled": inside_off is not None,
        "final_a": final,
        "on_edge_s": on_edge,
        "off_edge_s": off_edge,
    }


def unwrap(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 360 * round(step / 360)
        result.append(result[-1] + step)
    return result


def margin(frequency, gain):
    """Phase margin and unity-gain frequency of a loop gain T, positive and real at low frequency."""
    magnitude = [abs(value) for value in gain]
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = unwrap([math.degrees(cmath.phase(value)) for value in gain])
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} deg: the loop is positive feedback or the sign is swapped")
    for index in range(1, len(gain)):
        if magnitude[index] < 1 <= magnitude[index - 1]:
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            fraction = low / (low - high)
            log_f = math.log(frequency[index - 1]) + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1]))
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            return 180 + crossing_phase, math.exp(log_f)
    raise MeasureError("loop gain never falls below one")


def leakage(time, supplies, minimums, currents, allowance):
    """Largest output current while any supply is below its minimum, strictly and from allowance seconds after it fell."""
    strict = settled = 0.0
    episode = None
    for index, moment in enumerate(time):
        low = any(levels[index] < minimum * (1 - 1e-3) for levels, minimum in zip(supplies, minimums))
        if not low:
            episode = None
            continue
        if episode is None:
            episode = moment
        largest = max(abs(values[index]) for values in currents)
        strict = max(strict, largest)
        if moment - episode >= allowance:
            settled = max(settled, largest)
    return strict, settled


def show(name, value):
    print(f"{name} = {value:.6g}")


def run_dnl(path):
    _, rows = read_table(path)
    currents = [row[-1] for row in rows]
    figures = dnl(currents)
    for name in ("dnl_min_lsb", "dnl_min_code", "dnl_abs_max_lsb", "msb_error_lsb", "lsb_ua"):
        show(name, figures[name])

    # print the error of every bit and the INL
    errors = branch_errors(currents)
    for bit, error in enumerate(errors):
        show(f"branch_error{bit}_pct", error)
    show("branch_error_max_pct", max(abs(error) for error in errors))
    show("inl_max_lsb", inl_max(currents))


def kick(time, reference, edge, stop):
    """Largest move of a reference level between an edge and stop, from its value at the edge."""
    before = None
    largest = 0.0
    for t, value in zip(time, reference):
        if t <= edge:
            before = value
        elif t <= stop and before is not None:
            largest = max(largest, abs(value - before))
    if before is None:
        raise MeasureError("no reference sample before the on edge")
    return largest


def named_table(path):
    """Names and rows of a wrdata file whose header names every column."""
    names, rows = read_table(path)
    if len(names) != len(rows[0]):
        raise MeasureError(f"{path}: {len(names)} names for {len(rows[0])} columns")
    return names, rows


def columns(path, wanted):
    """Columns of a wrdata file by their header names."""
    names, rows = named_table(path)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(names) or '(none)'}")
    return [[row[names.index(name)] for row in rows] for name in wanted]


def run_settle(path):
    time, control, current, reference = columns(path, ["time", "control", "current", "vref"])
    figures = settle(time, control, current)
    show("on_us", figures["on_s"] * 1e6)
    show("off_us", figures["off_s"] * 1e6)
    show("final_ma", figures["final_a"] * 1e3)
    show("overshoot_pct", figures["overshoot"] * 100)
    show("vref_kick_mv", kick(time, reference, figures["on_edge_s"], figures["off_edge_s"]) * 1e3)
    show("on_settled", int(figures["on_settled"]))
    show("off_settled", int(figures["off_settled"]))


def run_leak(path, *minimums):
    names, rows = named_table(path)
    if not minimums:
        raise MeasureError("leak needs the minimum of each supply as NAME=VOLTS")
    supplies, levels = [], []
    for word in minimums:
        name, _, value = word.partition("=")
        found = [index for index, column in enumerate(names) if column in (name, f"v({name})")]
        if not value or not found:
            raise MeasureError(f"{path}: no supply column for '{word}'")
        supplies.append([row[found[0]] for row in rows])
        levels.append(float(value))
    currents = [[row[index] for row in rows] for index, column in enumerate(names) if column.endswith("_current")]
    if not currents:
        raise MeasureError(f"{path}: no column named *_current")
    strict, settled = leakage([row[0] for row in rows], supplies, levels, currents, 1e-6)
    show("leak_ua", settled * 1e6)
    show("leak_strict_ua", strict * 1e6)


def run_margin(path):
    names, rows = read_table(path)
    if len(rows[0]) < 3 or len(rows[0]) % 2 != 1:
        raise MeasureError(f"{path}: margin needs frequency and (real, imaginary) pairs")
    frequency = [row[0] for row in rows]
    worst = None
    for branch in range((len(rows[0]) - 1) // 2):
        gain = [complex(row[1 + 2 * branch], row[2 + 2 * branch]) for row in rows]
        phase_margin, unity = margin(frequency, gain)
        label = f"b{branch}"
        if len(names) == len(rows[0]) and names[1 + 2 * branch].startswith("real_"):
            label = names[1 + 2 * branch][len("real_"):]
        show(f"pm_{label}_deg", phase_margin)
        show(f"ugf_{label}_mhz", unity / 1e6)
        worst = phase_margin if worst is None else min(worst, phase_margin)
    show("phase_margin_deg", worst)


COMMANDS = {"dnl": run_dnl, "settle": run_settle, "margin": run_margin, "leak": run_leak}


def main(argv):
    if len(argv) < 3 or argv[1] not in COMMANDS or argv[1] != "leak" and len(argv) != 3:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} FILE [supply minimums for leak]", file=sys.stderr)
        return 2
    path = argv[2]
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        COMMANDS[argv[1]](path, *argv[3:])
    except (MeasureError, ValueError) as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
