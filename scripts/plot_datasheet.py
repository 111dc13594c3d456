#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import cmath
import math
import os
import sys
from functools import partial

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, columns, dnl, margin, named_table, settle, unwrap  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIDES = ("sink", "source")
STEP_CODES = (1, 128, 255)
BRANCHES = 8
SIZE = (8, 4.5)
DPI = 100
CALIBRATION_WINDOW_S = 55e-6


class PlotError(Exception):
    pass


def dnl_per_code(currents):
    """DNL of every code from 1 to 255, in LSB of the end-point line."""
    figures = dnl(currents)
    lsb = (currents[255] - currents[0]) / 255
    steps = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 256)]

    # Check against the sign-off figures so the two definitions cannot drift apart
    if not (math.isclose(min(steps), figures["dnl_min_lsb"], abs_tol=1e-9)
            and math.isclose(max(map(abs, steps)), figures["dnl_abs_max_lsb"], abs_tol=1e-9)
            and math.isclose(steps[127], figures["msb_error_lsb"], abs_tol=1e-9)):
        raise PlotError("per-code DNL disagrees with measure.dnl")
    return steps, figures


# Name of the run that the plots come from, stored in each PNG
source_label = None


def save(figure, path, run, what):
    source = source_label or os.path.abspath(run)
    figure.savefig(path, dpi=DPI, metadata={"Source": source, "Description": what})
    plt.close(figure)
    return os.path.getsize(path)


def plot_dnl(run, out):
    # Read every corner before drawing
    curves = {}
    for side in SIDES:
        for corner in CORNERS:
            path = os.path.join(run, f"{side}_dc", corner, f"{side}_dc_codes.txt")
            code, current = columns(path, ["code", "current"])
            if code != [float(value) for value in range(256)]:
                raise PlotError(f"{path}: {len(code)} rows, expected codes 0 to 255 in order")
            try:
                curves[side, corner] = dnl_per_code(current)
            except MeasureError as error:
                raise PlotError(f"{path}: {error}") from None

    # Draw one panel per array
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, side in zip(axes, SIDES):
        lines = {}

        # Draw the deepest corner first so the shallower ones stay visible on top
        for corner in sorted(CORNERS, key=lambda corner: curves[side, corner][1]["dnl_min_lsb"]):
            steps, figures = curves[side, corner]
            carries = [index for index, step in enumerate(steps) if abs(step) > 0.05]
            lines[corner], = axis.plot(range(1, 256), steps, linewidth=0.9, color=f"C{CORNERS.index(corner)}",
                                       marker="o", markersize=3, markevery=carries,
                                       label=f"{corner} (min {figures['dnl_min_lsb']:.2f} at {figures['dnl_min_code']})")
        axis.set_xlim(0, 256)
        axis.set_xticks(range(0, 257, 64))
        axis.set_xlabel(f"{side} code")
        axis.grid(True, linewidth=0.3)
        axis.legend(handles=[lines[corner] for corner in CORNERS], fontsize=8, loc="lower left")
    axes[0].set_ylabel("DNL (LSB)")

    # Leave room under the deepest step for the legends
    lowest = min(min(steps) for steps, _ in curves.values())
    highest = max(max(steps) for steps, _ in curves.values())
    axes[0].set_ylim(lowest - 0.45 * (highest - lowest), highest + 0.05 * (highest - lowest))
    figure.tight_layout()
    path = os.path.join(out, "dnl.png")
    return path, save(figure, path, run, "DNL of the sink and source arrays at tt, ss_cold and ff_hot")


def plot_step(run, out, side):
    # Read the three codes at tt before drawing
    waves = {}
    for code in STEP_CODES:
        path = os.path.join(run, f"{side}_step", f"tt_code_{code}", f"{side}_step_wave.txt")
        time, control, current, _ = columns(path, ["time", "control", "current", "vref"])
        try:
            figures = settle(time, control, current)
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        waves[code] = time, current, figures

    # Draw the on edge in us and the off edge in ns
    figure, (on_axis, off_axis) = plt.subplots(1, 2, figsize=SIZE, sharey=True,
                                               gridspec_kw={"width_ratios": [3, 2]})
    for code, (time, current, figures) in waves.items():
        final = figures["final_a"]
        normalised = [value / final for value in current]
        label = f"code {code} ({abs(final) * 1e3:.3g} mA)"
        on_axis.plot([(t - figures["on_edge_s"]) * 1e6 for t in time], normalised, linewidth=0.9, label=label)
        off_axis.plot([(t - figures["off_edge_s"]) * 1e9 for t in time], normalised, linewidth=0.9, label=label)
    for level in (0.95, 1.05):
        on_axis.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    off_axis.axhline(0.05, color="grey", linewidth=0.6, linestyle="--")
    on_axis.set_xlim(-0.1, 1.5)
    off_axis.set_xlim(-5, 20)
    on_axis.set_xlabel("time from on edge (us)")
    off_axis.set_xlabel("time from off edge (ns)")
    on_axis.set_ylabel(f"{side} current / final value")
    for axis in (on_axis, off_axis):
        axis.grid(True, linewidth=0.3)
    on_axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    path = os.path.join(out, f"step_{side}.png")
    return path, save(figure, path, run, f"{side} current step at tt, codes 1, 128 and 255")


def plot_loop(run, out, side):
    # Read the output-path loop gains before drawing
    path = os.path.join(run, f"{side}_loop", "tt", f"{side}_loop_gain.txt")
    names, rows = named_table(path)
    if not names or names[0] != "frequency":
        raise PlotError(f"{path}: first column is not frequency")
    frequency = [row[0] for row in rows]
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise PlotError(f"{path}: frequency does not rise")
    loops = []
    for branch in range(BRANCHES):
        real, imaginary = f"real_out{branch}", f"imag_out{branch}"
        if real not in names or imaginary not in names:
            raise PlotError(f"{path}: no column {real} or {imaginary}")
        gain = [complex(row[names.index(real)], row[names.index(imaginary)]) for row in rows]
        try:
            phase_margin, unity = margin(frequency, gain)
        except MeasureError as error:
            raise PlotError(f"{path}: out{branch}: {error}") from None
        loops.append((branch, gain, phase_margin, unity))

    # Draw magnitude over phase of T, so the margin is the distance from -180 deg at 0 dB
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for branch, gain, phase_margin, unity in loops:
        label = f"out{branch}, PM {phase_margin:.1f} deg at {unity / 1e6:.2f} MHz"
        magnitude_axis.semilogx(frequency, [20 * math.log10(abs(value)) for value in gain], linewidth=0.9, label=label)
        phase_axis.semilogx(frequency, unwrap([math.degrees(cmath.phase(value)) for value in gain]), linewidth=0.9)
    magnitude_axis.axhline(0, color="grey", linewidth=0.6, linestyle="--")
    phase_axis.axhline(-180, color="grey", linewidth=0.6, linestyle="--")
    magnitude_axis.set_ylabel(f"{side} |T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(frequency[0], frequency[-1])
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, linewidth=0.3)
    magnitude_axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.tight_layout()
    path = os.path.join(out, f"loop_{side}.png")
    return path, save(figure, path, run, f"{side} branch loop gains out0 to out7 at tt")


def plot_calibration(run, out):
    # Read the whole trace before drawing
    path = os.path.join(run, "system", "tt", "system_calibration.txt")
    time, cal, pin, trim, done = columns(path, ["time", "cal", "vcal_pin", "trim", "done_level"])
    middle = 0.5 * (min(done) + max(done))
    rises = [index for index in range(1, len(time)) if done[index - 1] < middle <= done[index]]
    if max(done) - min(done) <= 0 or not rises:
        raise PlotError(f"{path}: done never rises")
    index = rises[0]
    fraction = (middle - done[index - 1]) / (done[index] - done[index - 1])
    done_s = time[index - 1] + fraction * (time[index] - time[index - 1])
    stop = max(CALIBRATION_WINDOW_S, done_s + 5e-6)
    if time[-1] < stop:
        raise PlotError(f"{path}: trace ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.1f} us")
    if any(value != round(value) or not 0 <= value <= 63 for value in trim):
        raise PlotError(f"{path}: trim is not a code from 0 to 63")

    # Draw trim code over V(cal) - V(vcal)
    figure, (trim_axis, error_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    window = [index for index, t in enumerate(time) if t <= stop]
    microseconds = [time[index] * 1e6 for index in window]
    trim_axis.step(microseconds, [trim[index] for index in window], where="post", linewidth=0.9, label="trim code")
    error_axis.plot(microseconds, [(cal[index] - pin[index]) * 1e3 for index in window], linewidth=0.9,
                    label="V(cal) - V(vcal)")
    final_trim = int(trim[min(range(len(time)), key=lambda index: abs(time[index] - done_s))])
    for axis in (trim_axis, error_axis):
        axis.axvline(done_s * 1e6, color="grey", linewidth=0.8, linestyle="--",
                     label=f"done at {done_s * 1e6:.1f} us, trim {final_trim}")
        axis.grid(True, linewidth=0.3)
    trim_axis.legend(fontsize=8, loc="best")
    trim_axis.set_ylim(-2, 65)
    trim_axis.set_yticks(range(0, 64, 16))
    trim_axis.set_ylabel("trim code")
    error_axis.set_ylabel("V(cal) - V(vcal) (mV)")
    error_axis.set_xlabel("time (us)")
    error_axis.set_xlim(0, stop * 1e6)
    figure.tight_layout()
    path = os.path.join(out, "calibration.png")
    return path, save(figure, path, run, "trim code and calibration-node error at tt from power-up")


PLOTS = {
    "dnl": [("dnl", plot_dnl)],
    "step": [(f"step_{side}", partial(plot_step, side=side)) for side in SIDES],
    "loop": [(f"loop_{side}", partial(plot_loop, side=side)) for side in SIDES],
    "calibration": [("calibration", plot_calibration)],
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/initbalancedac/spec")
    parser.add_argument("out", nargs="?", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    parser.add_argument("--label", help="name of the run for the PNG metadata, default the folder")
    arguments = parser.parse_args(argv[1:])
    global source_label
    source_label = arguments.label
    if not os.path.isdir(arguments.run):
        print(f"plot_datasheet.py: {arguments.run}: no such run folder", file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)

    # Draw each plot, keeping on after a failure so every missing file is named
    failed = []
    for group in arguments.only:
        for name, draw in PLOTS[group]:
            try:
                path, size = draw(arguments.run, arguments.out)
            except (MeasureError, PlotError, ValueError, OSError) as error:
                print(f"plot_datasheet.py: {name}: FAILED: {error}", file=sys.stderr)
                failed.append(name)
                continue
            print(f"{name}: wrote {path} ({size / 1000:.0f} kB) from {source_label or os.path.abspath(arguments.run)}")
    if failed:
        print(f"plot_datasheet.py: {len(failed)} plot(s) not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
