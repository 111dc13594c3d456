# Bench figure tests

import cmath
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure.py")
LSB = 10e-6


def ideal_codes(scale=1.0):
    return [scale * LSB * code for code in range(256)]


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


# DNL

def test_dnl_ideal_is_zero():
    figures = measure.dnl(ideal_codes())
    assert abs(figures["dnl_min_lsb"]) < 1e-9
    assert abs(figures["lsb_ua"] - 10) < 1e-9


def test_dnl_short_msb_found_at_code_128():
    currents = [LSB * code - (0.8 * LSB if code >= 128 else 0) for code in range(256)]
    figures = measure.dnl(currents)
    assert figures["dnl_min_code"] == 128
    # end-point LSB shrinks by 0.8/255, so the step is 0.2 LSB of that line
    expected = (LSB - 0.8 * LSB) / (LSB * (1 - 0.8 / 255)) - 1
    assert figures["dnl_min_lsb"] == pytest.approx(expected, abs=1e-9)
    assert figures["msb_error_lsb"] == pytest.approx(expected, abs=1e-9)


def test_dnl_sign_of_current_does_not_matter():
    currents = [LSB * code - (0.5 * LSB if code >= 64 else 0) for code in range(256)]
    positive = measure.dnl(currents)
    negative = measure.dnl([-value for value in currents])
    assert negative["dnl_min_lsb"] == pytest.approx(positive["dnl_min_lsb"])
    assert negative["dnl_min_code"] == 64


def test_dnl_worst_picked_in_both_orders():
    first = [LSB * code - (0.3 * LSB if code >= 32 else 0) - (0.6 * LSB if code >= 200 else 0) for code in range(256)]
    second = [LSB * code - (0.6 * LSB if code >= 32 else 0) - (0.3 * LSB if code >= 200 else 0) for code in range(256)]
    assert measure.dnl(first)["dnl_min_code"] == 200
    assert measure.dnl(second)["dnl_min_code"] == 32


def test_dnl_abs_max_takes_positive_steps():
    currents = [LSB * code + (0.7 * LSB if code >= 100 else 0) for code in range(256)]
    figures = measure.dnl(currents)
    assert figures["dnl_abs_max_lsb"] == pytest.approx(1.7 / (1 + 0.7 / 255) - 1, abs=1e-9)


def test_dnl_needs_256_codes():
    with pytest.raises(measure.MeasureError):
        measure.dnl(ideal_codes()[:255])


def test_dnl_flat_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.dnl([1e-3] * 256)


# branch errors and INL

def weighted_codes(errors):
    """Codes of a DAC whose bit k weighs 2^k LSB times (1 + errors[k])."""
    weights = [LSB * (1 << bit) * (1 + errors.get(bit, 0.0)) for bit in range(8)]
    return [sum(weights[bit] for bit in range(8) if code >> bit & 1) for code in range(256)]


def test_branch_error_known_answer():
    errors = measure.branch_errors(weighted_codes({3: 0.004}))
    # bit 3 is 0.032 LSB heavy, so the end-point LSB grows by 0.032/255
    assert errors[3] == pytest.approx(0.38740, abs=2e-5)
    assert errors[0] == pytest.approx(-0.012548, abs=2e-6)
    assert errors[7] == pytest.approx(errors[0], abs=1e-9)


def test_branch_error_sign_of_current_does_not_matter():
    currents = weighted_codes({5: -0.006})
    positive = measure.branch_errors(currents)
    negative = measure.branch_errors([-value for value in currents])
    assert negative == pytest.approx(positive)
    assert positive[5] < -0.5


def test_branch_error_offset_removed():
    errors = measure.branch_errors([value + 3e-6 for value in weighted_codes({1: 0.01})])
    # an offset at code 0 must not reach the bit weights
    assert errors[1] == pytest.approx(0.99208, abs=2e-5)


def test_branch_error_max_picked_in_both_orders(tmp_path):
    first = write(tmp_path / "first.txt", ["index", "current"], list(enumerate(weighted_codes({1: 0.003, 3: -0.005}))))
    second = write(tmp_path / "second.txt", ["index", "current"], list(enumerate(weighted_codes({1: -0.005, 3: 0.003}))))
    code, figures = run_script("dnl", first)
    assert code == 0
    assert figures["branch_error_max_pct"] == pytest.approx(abs(figures["branch_error3_pct"]))
    assert figures["branch_error3_pct"] < -0.4
    code, figures = run_script("dnl", second)
    assert code == 0
    assert figures["branch_error_max_pct"] == pytest.approx(abs(figures["branch_error1_pct"]))
    assert figures["branch_error1_pct"] < -0.4


def test_inl_bow_known_answer():
    currents = [LSB * (code + 0.5 * math.sin(math.pi * code / 255)) for code in range(256)]
    assert measure.inl_max(currents) == pytest.approx(0.5, abs=1e-4)
    assert measure.inl_max([-value for value in currents]) == pytest.approx(0.5, abs=1e-4)


def test_inl_worst_picked_in_both_orders():
    first = [LSB * (code + (0.3 if code == 40 else 0) - (0.6 if code == 200 else 0)) for code in range(256)]
    second = [LSB * (code - (0.6 if code == 40 else 0) + (0.3 if code == 200 else 0)) for code in range(256)]
    assert measure.inl_max(first) == pytest.approx(0.6, abs=1e-9)
    assert measure.inl_max(second) == pytest.approx(0.6, abs=1e-9)


def test_branch_error_and_inl_need_256_codes():
    with pytest.raises(measure.MeasureError):
        measure.branch_errors(ideal_codes()[:255])
    with pytest.raises(measure.MeasureError):
        measure.inl_max(ideal_codes()[:255])


def test_branch_error_and_inl_flat_output_fail():
    with pytest.raises(measure.MeasureError):
        measure.branch_errors([1e-3] * 256)
    with pytest.raises(measure.MeasureError):
        measure.inl_max([1e-3] * 256)


def test_short_code_file_prints_no_branch_error(tmp_path):
    path = write(tmp_path / "codes.txt", ["index", "current"], list(enumerate(ideal_codes()[:200])))
    code, figures = run_script("dnl", path)
    assert code != 0
    assert "branch_error_max_pct" not in figures


# settling

def step_response(tau_on, tau_off, final=2.55e-3, on=1e-6, off=11e-6, end=20e-6, points=20000):
    time, control, current = [], [], []
    for index in range(points + 1):
        t = end * index / points
        time.append(t)
        control.append(1.8 if on <= t < off else 0.0)
        if t < on:
            value = 0.0
        elif t < off:
            value = final * (1 - math.exp(-(t - on) / tau_on))
        else:
            reached = final * (1 - math.exp(-(off - on) / tau_on))
            value = reached * math.exp(-(t - off) / tau_off)
        current.append(value)
    return time, control, current


def test_settle_first_order_known_answer():
    time, control, current = step_response(0.2e-6, 0.05e-6)
    figures = measure.settle(time, control, current)
    assert figures["on_s"] == pytest.approx(0.2e-6 * math.log(20), rel=0.02)
    assert figures["off_s"] == pytest.approx(0.05e-6 * math.log(20), rel=0.05)
    assert figures["final_a"] == pytest.approx(2.55e-3, rel=1e-4)


def test_settle_doubles_with_time_constant():
    slow = measure.settle(*step_response(0.4e-6, 0.05e-6))
    fast = measure.settle(*step_response(0.2e-6, 0.05e-6))
    assert slow["on_s"] / fast["on_s"] == pytest.approx(2, rel=0.03)


def test_settle_edges_not_swapped():
    time, control, current = step_response(0.5e-6, 0.02e-6)
    figures = measure.settle(time, control, current)
    assert figures["on_edge_s"] == pytest.approx(1e-6, abs=2e-9)
    assert figures["off_edge_s"] == pytest.approx(11e-6, abs=2e-9)
    assert figures["on_s"] > figures["off_s"]


def test_settle_sink_current_negative():
    time, control, current = step_response(0.2e-6, 0.05e-6, final=-1.28e-3)
    figures = measure.settle(time, control, current)
    assert figures["on_s"] == pytest.approx(0.2e-6 * math.log(20), rel=0.02)
    assert figures["final_a"] < 0


def test_settle_ringing_counts_last_exit():
    time, control, current = step_response(0.1e-6, 0.05e-6)
    current = [value * (1 + (0.08 if 3e-6 < t < 3.2e-6 else 0)) for t, value in zip(time, current)]
    figures = measure.settle(time, control, current)
    assert figures["on_s"] == pytest.approx(2.2e-6, abs=0.01e-6)


def test_settle_slow_drift_is_not_settled():
    time, control, current = step_response(20e-6, 0.05e-6)
    figures = measure.settle(time, control, current)
    assert not figures["on_settled"]
    assert figures["on_s"] == pytest.approx(10e-6, abs=1e-9)


def test_settle_without_off_edge_fails():
    time, control, current = step_response(0.2e-6, 0.05e-6, off=30e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle(time, control, current)


# loop margin

def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def sweep():
    return [10 ** (1 + 8 * index / 800) for index in range(801)]


def test_margin_two_pole_known_answer():
    frequency = sweep()
    gain = [two_pole(f, 1000, 1e3, 1e6) for f in frequency]
    phase_margin, unity = measure.margin(frequency, gain)
    # |T| = 1 where f^2 (1 + f^2/1e12) = 1e12, so f = 786 kHz
    assert unity == pytest.approx(786.2e3, rel=0.01)
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    assert phase_margin == pytest.approx(expected, abs=0.5)


def test_margin_swapped_sign_fails():
    frequency = sweep()
    gain = [-two_pole(f, 1000, 1e3, 1e6) for f in frequency]
    with pytest.raises(measure.MeasureError):
        measure.margin(frequency, gain)


def test_margin_below_one_fails():
    frequency = sweep()
    with pytest.raises(measure.MeasureError):
        measure.margin(frequency, [two_pole(f, 0.5, 1e3, 1e6) for f in frequency])


def test_margin_least_branch_in_both_orders(tmp_path):
    frequency = sweep()
    good = [two_pole(f, 1000, 1e3, 10e6) for f in frequency]
    poor = [two_pole(f, 1000, 1e3, 0.5e6) for f in frequency]
    for order, name in ((good, poor), "a"), ((poor, good), "b"):
        rows = [[f, *sum(([branch[i].real, branch[i].imag] for branch in order), [])] for i, f in enumerate(frequency)]
        path = write(tmp_path / f"loop_{name}.txt", ["frequency", "t0r", "t0i", "t1r", "t1i"], rows)
        output = subprocess.run([sys.executable, SCRIPT, "margin", path], capture_output=True, text=True, check=True).stdout
        values = dict(line.split(" = ") for line in output.strip().split("\n"))
        expected = measure.margin(frequency, poor)[0]
        assert float(values["phase_margin_deg"]) == pytest.approx(expected, abs=0.01)


# leakage while a supply is low

def dropout(drop_at, current_until, points=2001, end=20e-6):
    time = [end * index / (points - 1) for index in range(points)]
    dvdd = [0.0 if drop_at <= t < drop_at + 8e-6 else 1.8 for t in time]
    avdd = [3.3] * points
    current = [2.55e-3 if t < current_until else 0.3e-6 for t in time]
    return time, [avdd, dvdd], current


def test_leak_counts_only_low_supply_after_allowance():
    time, supplies, current = dropout(5e-6, 5.4e-6)
    strict, settled = measure.leakage(time, supplies, [3.0, 1.62], [current], 1e-6)
    assert strict == pytest.approx(2.55e-3)
    assert settled == pytest.approx(0.3e-6)


def test_leak_late_turn_off_is_caught():
    time, supplies, current = dropout(5e-6, 7e-6)
    strict, settled = measure.leakage(time, supplies, [3.0, 1.62], [current], 1e-6)
    assert settled == pytest.approx(2.55e-3)


def test_leak_supply_at_its_minimum_is_not_low():
    time = [0, 1e-6, 2e-6, 3e-6]
    strict, settled = measure.leakage(time, [[1.62] * 4], [1.62], [[1e-3] * 4], 1e-6)
    assert strict == 0 and settled == 0


def test_leak_takes_worst_current_in_both_orders():
    time, supplies, current = dropout(5e-6, 0)
    small = [value * 0 + 0.2e-6 for value in current]
    large = [value * 0 + 0.9e-6 for value in current]
    for order in ((small, large), (large, small)):
        _, settled = measure.leakage(time, supplies, [3.0, 1.62], list(order), 1e-6)
        assert settled == pytest.approx(0.9e-6)


def test_leak_needs_minimums(tmp_path):
    path = write(tmp_path / "supplies.txt", ["time", "avdd", "isrc"], [[0, 3.3, 0], [1e-6, 3.3, 0]])
    done = subprocess.run([sys.executable, SCRIPT, "leak", path], capture_output=True, text=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, SCRIPT, "leak", path, "three"], capture_output=True, text=True)
    assert done.returncode != 0


# files

def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "dnl", str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    rows = "\n".join(f"{code} {code * LSB:.6e}" for code in range(256)).replace("\n100 ", "\n100 x")
    path.write_text("index current\n" + rows + "\n")
    done = subprocess.run([sys.executable, SCRIPT, "dnl", str(path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_short_row_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("index current\n0 0\n1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_dnl_from_file_prints_figures(tmp_path):
    path = write(tmp_path / "codes.txt", ["index", "current"], [[code, value] for code, value in enumerate(ideal_codes())])
    output = subprocess.run([sys.executable, SCRIPT, "dnl", path], capture_output=True, text=True, check=True).stdout
    assert "dnl_min_lsb = " in output and "lsb_ua = 10" in output


# file paths of the bench scripts

def figures_of(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def run_script(*arguments):
    done = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    return done.returncode, figures_of(done.stdout)


def step_file(path, order, tau_on=0.2e-6, bump=0.0, kick=0.0, final=2.55e-3):
    time, control, current = step_response(tau_on, 0.05e-6, final=final)
    current = [value * (1 + (bump if 1.2e-6 < t < 1.3e-6 else 0)) for t, value in zip(time, current)]
    vref = [0.2 + (kick if 1e-6 < t < 1.5e-6 else 0) for t in time]
    columns = {"time": time, "control": control, "current": current, "vref": vref}
    return write(path, order, [[columns[name][index] for name in order] for index in range(len(time))])


def test_settle_file_known_answer(tmp_path):
    path = step_file(tmp_path / "wave.txt", ["time", "control", "current", "vref"], kick=0.012)
    code, found = run_script("settle", path)
    assert code == 0
    assert found["on_us"] == pytest.approx(0.2 * math.log(20), rel=0.02)
    assert found["off_us"] == pytest.approx(0.05 * math.log(20), rel=0.05)
    assert found["final_ma"] == pytest.approx(2.55, rel=1e-4)
    assert found["vref_kick_mv"] == pytest.approx(12, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_settle_file_doubles_with_time_constant(tmp_path):
    _, fast = run_script("settle", step_file(tmp_path / "fast.txt", ["time", "control", "current", "vref"]))
    _, slow = run_script("settle", step_file(tmp_path / "slow.txt", ["time", "control", "current", "vref"], tau_on=0.4e-6))
    assert slow["on_us"] / fast["on_us"] == pytest.approx(2, rel=0.03)


def test_settle_file_reads_columns_by_name(tmp_path):
    _, straight = run_script("settle", step_file(tmp_path / "a.txt", ["time", "control", "current", "vref"]))
    _, shuffled = run_script("settle", step_file(tmp_path / "b.txt", ["time", "vref", "current", "control"]))
    assert shuffled["on_us"] == pytest.approx(straight["on_us"])
    assert shuffled["final_ma"] == pytest.approx(2.55, rel=1e-4)


def test_settle_file_overshoot_known_answer(tmp_path):
    path = step_file(tmp_path / "wave.txt", ["time", "control", "current", "vref"], tau_on=0.01e-6, bump=0.1)
    _, found = run_script("settle", path)
    assert found["overshoot_pct"] == pytest.approx(10, rel=1e-3)


def test_settle_file_negative_overshoot_known_answer(tmp_path):
    path = step_file(tmp_path / "wave.txt", ["time", "control", "current", "vref"], tau_on=0.01e-6, bump=0.1, final=-1e-3)
    _, found = run_script("settle", path)
    assert found["overshoot_pct"] == pytest.approx(10, rel=1e-3)
    assert found["final_ma"] == pytest.approx(-1, rel=1e-4)


def test_settle_file_without_vref_fails(tmp_path):
    path = write(tmp_path / "wave.txt", ["time", "control", "current"], [[0, 0, 0], [1e-6, 1.8, 1e-3]])
    code, _ = run_script("settle", path)
    assert code != 0


def test_settle_file_nan_row_fails(tmp_path):
    path = step_file(tmp_path / "wave.txt", ["time", "control", "current", "vref"])
    lines = open(path).read().splitlines()
    lines[500] = "5e-7 1.8 nan 0.2"
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    code, _ = run_script("settle", path)
    assert code != 0


SUPPLY_ORDER = ["time", "avdd", "dvdd", "vh", "source_current", "sink_current"]
MINIMUMS = ["avdd=3.0", "dvdd=1.62", "vh=4.5"]


def dropout_file(path, dropped, current_column, current_until, points=2001, end=20e-6):
    nominal = {"avdd": 3.3, "dvdd": 1.8, "vh": 5.0}
    rows = []
    for index in range(points):
        t = end * index / (points - 1)
        low = 5e-6 <= t < 13e-6
        row = {"time": t, "source_current": 0.1e-6, "sink_current": 0.1e-6}
        for name, level in nominal.items():
            row[name] = 0.5 * level if low and name == dropped else level
        row[current_column] = 2.55e-3 if t < current_until else 0.3e-6
        rows.append([row[name] for name in SUPPLY_ORDER])
    return write(path, SUPPLY_ORDER, rows)


@pytest.mark.parametrize("dropped", ["avdd", "dvdd", "vh"])
@pytest.mark.parametrize("current_column", ["source_current", "sink_current"])
def test_leak_file_each_supply_and_current(tmp_path, dropped, current_column):
    late = dropout_file(tmp_path / "late.txt", dropped, current_column, 7e-6)
    code, found = run_script("leak", late, *MINIMUMS)
    assert code == 0
    assert found["leak_ua"] == pytest.approx(2550)
    prompt = dropout_file(tmp_path / "prompt.txt", dropped, current_column, 5.4e-6)
    code, found = run_script("leak", prompt, *MINIMUMS)
    assert code == 0
    assert found["leak_ua"] == pytest.approx(0.3)
    assert found["leak_strict_ua"] == pytest.approx(2550)


def test_leak_file_unknown_supply_fails(tmp_path):
    path = dropout_file(tmp_path / "supplies.txt", "avdd", "sink_current", 5.4e-6)
    code, _ = run_script("leak", path, "avdd=3.0", "vio=1.0")
    assert code != 0


def test_leak_file_nan_row_fails(tmp_path):
    path = dropout_file(tmp_path / "supplies.txt", "vh", "sink_current", 5.4e-6)
    lines = open(path).read().splitlines()
    lines[700] = "7e-6 3.3 1.8 nan 0 0"
    (tmp_path / "supplies.txt").write_text("\n".join(lines) + "\n")
    code, _ = run_script("leak", path, *MINIMUMS)
    assert code != 0


def test_dnl_file_known_answer(tmp_path):
    currents = [LSB * code - (0.8 * LSB if code >= 128 else 0) for code in range(256)]
    path = write(tmp_path / "codes.txt", ["index", "current"], [[code, value] for code, value in enumerate(currents)])
    code, found = run_script("dnl", path)
    expected = (LSB - 0.8 * LSB) / (LSB * (1 - 0.8 / 255)) - 1
    assert code == 0
    assert found["dnl_min_lsb"] == pytest.approx(expected, abs=1e-5)
    assert found["dnl_min_code"] == 128
    assert found["msb_error_lsb"] == pytest.approx(expected, abs=1e-5)
