# Model fit and model tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_sink_fit_splits_full_scale_into_unit_and_branch_errors():
    parameters, e_sink, compared = model_bench.fit_sink(read_case("model_sink_tt.txt"))
    holds = model_bench.holds(read_case("model_sink_tt.txt"), 16, "case")
    rebuilt = sum(2 ** k * parameters["i_unit"] * (1 + e_sink[k]) for k in range(8))
    assert rebuilt == pytest.approx(sum(holds[:8]), rel=1e-12)
    assert 9.5e-6 < parameters["i_unit"] < 10.5e-6
    assert 0 < parameters["t_d"] < 1e-6 and 0 < parameters["tau_on"] < 1e-6
    assert set(compared) == {"0v8", "2v5", "4v5"}


def test_source_fit_recovers_a_known_trim_step_and_reference_error():
    step, error = 0.0026, 0.013
    ratio_low = (0.92 + 16 * step) * (1 + error)
    ratio_high = (0.92 + 48 * step) * (1 + error)
    text = read_case("model_source_tt.txt")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("ratio "))
    text += f"\nratio {ratio_low} {ratio_high}\n"
    parameters, _, _ = model_bench.fit_source(text, 10e-6)
    assert parameters["trim_step"] == pytest.approx(step, rel=1e-9)
    assert parameters["e_ref"] == pytest.approx(error, rel=1e-9)


def test_a_missing_hold_fails_the_bench():
    text = "\n".join(line for line in read_case("model_sink_tt.txt").splitlines() if not line.startswith("hold 5 "))
    with pytest.raises(SystemExit):
        model_bench.fit_sink(text)


def test_model_scales_the_source_with_the_trim(tmp_path):
    binary = tmp_path / "compare.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "model", "initbalancedac_model.sv"),
                    os.path.join(ROOT, "benches", "model_compare_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+vdd=3.3", "+dvdd=1.8", "+vh=5.0"],
                            capture_output=True, text=True, check=True)
    currents = {}
    for line in result.stdout.splitlines():
        if line.startswith("model "):
            _, name, value = line.split()
            currents[name] = float(value)
    assert currents["trim0"] / currents["trim32"] == pytest.approx(0.92, rel=1e-6)
    assert currents["trim63"] / currents["trim32"] == pytest.approx(1.0775, rel=1e-6)
    assert currents["4v5"] > currents["0v8"]


def test_model_refuses_an_unknown_parameter(tmp_path):
    binary = tmp_path / "compare.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "model", "initbalancedac_model.sv"),
                    os.path.join(ROOT, "benches", "model_compare_tb.sv")], check=True)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("i_unit 1e-5\nloop_gain 2\n")
    result = subprocess.run(["vvp", "-n", str(binary), "+vdd=3.3", "+dvdd=1.8", "+vh=5.0",
                             f"+initbalancedac_params={parameters}"], capture_output=True, text=True)
    assert "unknown parameter" in result.stdout + result.stderr
