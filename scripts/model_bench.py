#!/usr/bin/env python3
"""Model bench: fit the real-number model at this corner and compare it with the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model" / "initbalancedac_model.sv"
COMPARE_TB = BENCHES / "model_compare_tb.sv"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Same start-up as signoff's own ngspice runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Output levels of the holds in benches/model_sink.sp and the trim codes of benches/model_source.sp
SINK_COMPARED = {"0v8": (10, 0.8), "2v5": (11, 2.5), "4v5": (12, 4.5)}
SOURCE_COMPARED = {"trim0": (13, 0), "trim32": (14, 32), "trim63": (15, 63)}
V_REF_OUT = 2.25
TRIM_FIT = (16, 48)
SOURCE_FIT_TRIM = 16


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def kit_cell(name):
    """Return one subcircuit of the kit's standard cells."""
    if not KIT_CELLS.is_file():
        fail(f"kit cell library {KIT_CELLS} not found")
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not match:
        fail(f"{name} not in {KIT_CELLS}")
    return match.group(0) + "\n"


def run_deck(name, workdir, header, netlist):
    """Run one bench deck with the corner's header and netlist; return its log."""
    body = (BENCHES / f"{name}.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}", ".include kit_cells.spice"]
    for line in body[1:]:
        include = re.match(r"^\.include\s+(\S+)", line)
        if include and not include.group(1).startswith("/"):
            line = f".include {BENCHES / include.group(1)}"
        lines.append(line)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = workdir / f"{name}.log"
    print(f"model bench: running {name}", flush=True)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", text, re.M):
        fail(f"{name} failed, see {log}")
    return text


def holds(text, count, name):
    values = {}
    for index, value in re.findall(r"^hold (\d+) (\S+)$", text, re.M):
        values[int(index)] = float(value)
    if sorted(values) != list(range(count)):
        fail(f"{name}: expected {count} hold readings, found {sorted(values)}")
    return [values[index] for index in range(count)]


def numbers(text, key, count, name):
    match = re.search(rf"^{key}((?: \S+){{{count}}})$", text, re.M)
    if not match:
        fail(f"{name}: no '{key}' line with {count} values")
    return [float(value) for value in match.group(1).split()]


def fit_sink(text):
    """Unit current, branch errors and output conductance from the single-branch holds."""
    current = holds(text, 16, "model_sink")
    i_unit = sum(current[:8]) / 255.0
    e_sink = [current[k] / (2 ** k * i_unit) - 1.0 for k in range(8)]
    g_out = (current[9] - current[8]) / (2.0 * current[7])
    on_edge, off_edge, on_low, on_high, off_high, off_low = numbers(text, "step", 6, "model_sink")
    tau_on = (on_high - on_low) / math.log(9.0)
    tau_off = (off_low - off_high) / math.log(9.0)
    t_d = on_low - on_edge - tau_on * math.log(1 / 0.9)
    t_d_off = off_high - off_edge - tau_off * math.log(1 / 0.9)
    parameters = {"i_unit": i_unit, "g_out_sink": g_out, "v_ref_out": V_REF_OUT,
                  "tau_on": tau_on, "tau_off": tau_off, "t_d": t_d, "t_d_off": t_d_off}
    compared = {key: current[hold] for key, (hold, _) in SINK_COMPARED.items()}
    return parameters, e_sink, compared


def fit_source(text, i_unit):
    """Source reference against the trim, branch errors, comparator offset and Rcal."""
    current = holds(text, 16, "model_source")
    ratio_low, ratio_high = numbers(text, "ratio", 2, "model_source")
    low, high = TRIM_FIT
    trim_base = 0.92
    trim_step = trim_base * (ratio_high - ratio_low) / (high * ratio_low - low * ratio_high)
    e_ref = ratio_low / (trim_base + low * trim_step) - 1.0
    unit_fit = i_unit * (trim_base + SOURCE_FIT_TRIM * trim_step) * (1.0 + e_ref)
    e_src = [current[k + 2] / (2 ** k * unit_fit) - 1.0 for k in range(8)]
    g_out = (current[11] - current[10]) / (2.0 * current[9])
    v_os, r_cal, i_half = numbers(text, "sensor", 3, "model_source")
    i_half = abs(i_half)
    parameters = {"trim_base": trim_base, "trim_step": trim_step, "e_ref": e_ref, "g_out_src": g_out,
                  "v_os": v_os, "r_cal": r_cal, "i_half": i_half}
    compared = {key: current[hold] for key, (hold, _) in SOURCE_COMPARED.items()}
    return parameters, e_src, compared


def run_model(workdir, parameter_file):
    """Run the model in Icarus at the compared conditions; return its currents."""
    print("model bench: running the model in Icarus", flush=True)
    binary = workdir / "model_compare.vvp"
    compile_log = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(MODEL), str(COMPARE_TB)],
                                 capture_output=True, text=True)
    if compile_log.returncode != 0:
        fail("model compile failed:\n" + compile_log.stdout + compile_log.stderr)
    supplies = [f"+{name}={os.environ[f'SIGNOFF_{name.upper()}']}" for name in ("vdd", "dvdd", "vh")]
    result = subprocess.run(["vvp", "-n", str(binary), f"+initbalancedac_params={parameter_file}", *supplies],
                            capture_output=True, text=True, cwd=workdir)
    (workdir / "model_compare.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|VVP ERROR|ERROR:", result.stdout + result.stderr):
        fail("model run failed:\n" + result.stdout + result.stderr)
    values = dict(re.findall(r"^model (\S+) (\S+)$", result.stdout, re.M))
    expected = list(SINK_COMPARED) + list(SOURCE_COMPARED)
    missing = [key for key in expected if key not in values]
    if missing:
        fail(f"model printed no current for {missing}")
    return {key: float(values[key]) for key in expected}


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_VH"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "kit_cells.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_4"))

    # Fit runs and compared runs of both arrays
    sink_parameters, e_sink, sink_transistor = fit_sink(run_deck("model_sink", workdir, header, netlist))
    source_parameters, e_src, source_transistor = fit_source(
        run_deck("model_source", workdir, header, netlist), sink_parameters["i_unit"])

    # Parameter file of this corner
    parameters = {**sink_parameters, **source_parameters}
    parameter_file = workdir / "initbalancedac_params.txt"
    with open(parameter_file, "w") as out:
        for name, value in parameters.items():
            out.write(f"{name} {value:.9g}\n")
        out.write("e_sink " + " ".join(f"{value:.9g}" for value in e_sink) + "\n")
        out.write("e_src " + " ".join(f"{value:.9g}" for value in e_src) + "\n")
    print(f"model bench: parameters in {parameter_file}", flush=True)

    # Model against transistors on full scale
    model = run_model(workdir, parameter_file)
    transistor = {**sink_transistor, **source_transistor}
    worst = 0.0
    for key in model:
        error = 100.0 * (model[key] - transistor[key]) / transistor[key]
        side = "sink" if key in SINK_COMPARED else "source"
        print(f"{side}_fs_{key}_transistor_ma = {1e3 * transistor[key]:.6f}")
        print(f"{side}_fs_{key}_model_ma = {1e3 * model[key]:.6f}")
        print(f"{side}_fs_{key}_error_pct = {error:.4f}")
        worst = max(worst, abs(error))

    # Parameters beside the figure
    print(f"i_unit_ua = {1e6 * parameters['i_unit']:.5f}")
    print(f"e_ref_pct = {100 * parameters['e_ref']:.4f}")
    print(f"trim_step_pct = {100 * parameters['trim_step']:.5f}")
    print(f"g_out_sink_ppm_per_v = {1e6 * parameters['g_out_sink']:.3f}")
    print(f"g_out_src_ppm_per_v = {1e6 * parameters['g_out_src']:.3f}")
    print(f"tau_on_ns = {1e9 * parameters['tau_on']:.2f}")
    print(f"tau_off_ns = {1e9 * parameters['tau_off']:.2f}")
    print(f"t_d_ns = {1e9 * parameters['t_d']:.2f}")
    print(f"t_d_off_ns = {1e9 * parameters['t_d_off']:.2f}")
    print(f"v_os_mv = {1e3 * parameters['v_os']:.4f}")
    print(f"i_half_ua = {1e6 * parameters['i_half']:.4f}")
    print(f"e_sink_max_pct = {100 * max(abs(value) for value in e_sink):.4f}")
    print(f"e_src_max_pct = {100 * max(abs(value) for value in e_src):.4f}")
    print(f"fs_error_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
