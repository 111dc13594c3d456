# Sink array layout straps

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "sink_array.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
LINE = re.compile(r"strap (\S+)\s+(met\d) w=([\d.]+) l=([\d.]+) R=([\d.]+) Ohm(?:, budget ([\d.]+) Ohm: (\w+))?")


def strap_report():
    result = subprocess.run([PYTHON, SCRIPT, "--straps"], capture_output=True, text=True, check=False)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    straps = {}
    for line in result.stdout.splitlines():
        if line.startswith("strap "):
            match = LINE.match(line)
            assert match, f"unparsed line: {line}"
            name, metal, width, length, ohms, budget, verdict = match.groups()
            straps[name] = (metal, float(width), float(length), float(ohms), budget and float(budget), verdict)
    return straps


def test_every_strap_resistance_follows_its_geometry():
    sheet = {"met1": 0.125, "met3": 0.047}
    straps = strap_report()
    assert straps, "the script printed no strap"
    for name, (metal, width, length, ohms, _, _) in straps.items():
        assert abs(ohms - sheet[metal] * length / width) < 1e-4, name


def test_msb_sense_straps_meet_the_budget():
    straps = strap_report()
    for name in ("top7", "bottom7"):
        metal, width, length, ohms, budget, verdict = straps[name]
        assert budget == 0.15 and verdict == "within" and ohms <= 0.15, name
    assert straps["bottom7"][0] == "met3"


def test_bottom_straps_hold_resistance_times_weight_equal():
    straps = strap_report()
    weighted = {bit: straps[f"bottom{bit}"][3] * 2 ** bit for bit in range(8)}
    print("R x 2^k per bit:", {bit: round(value, 3) for bit, value in weighted.items()})
    for bit in range(8):
        assert straps[f"bottom{bit}"][0] == "met3", bit
        assert abs(weighted[bit] / weighted[7] - 1) <= 0.2, bit
    assert straps["bottom7"][3] <= 0.15


def test_sheet_resistances_are_the_kit_typical_ones():
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "r+c",
                       "res_typical__cap_typical.spice")
    with open(kit) as handle:
        text = handle.read()
    for metal, key in (("met1", "rm1"), ("met3", "rm3")):
        value = float(re.search(rf"\b{key}\s*=\s*([\d.]+)", text).group(1))
        source = open(SCRIPT).read()
        assert re.search(rf'"{metal}": {value}\b', source), (metal, value)
