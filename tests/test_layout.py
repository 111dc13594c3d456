# Sink array sense paths from the extracted netlist

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "layout", "sink_array.py")
CONFIG = os.path.join("signoff", "sink_array.toml")
NETLIST = os.path.join(ROOT, "build", "extracted", "sink_array.spice")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
KIT = os.path.join(os.environ.get("PDK_ROOT", "nokit"), "sky130A", "libs.tech", "ngspice", "r+c",
                   "res_typical__cap_typical.spice")
KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "nokit"), "sky130A", "libs.tech", "ngspice",
                          "sky130_fd_pr__model__r+c.model.spice")

# sense unit at its nominal value; only the metal's share of each path is judged
UNIT_OHMS = 2500.0
UNIT_WIDTH = 2.85
KELVIN_WIDTH = 0.69
MSB_BUDGET = 0.15
SPREAD = 0.2
_cache = {}


def kit_metal_values(path, name, suffix=""):
    """One value per metal resistor from a kit file, by a parameter name with {} for the metal."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    for metal in range(1, 6):
        key = name.format(metal)
        match = re.search(rf"\b{key}\s*=\s*(-?[\d.]+){suffix}", text)
        assert match, f"no {key} in {path}"
        values[f"sky130_fd_pr__res_generic_m{metal}"] = float(match.group(1))
    return values


def kit_sheets():
    return kit_metal_values(KIT, "rm{}")


def kit_narrowing():
    """How much narrower each metal resistor is than drawn, um, from the kit's m1_dw to m5_dw."""
    return {device: -value for device, value in kit_metal_values(KIT_MODELS, "m{}_dw", "u").items()}


def extracted_netlist():
    """Draw the array, extract it and return the netlist's lines, continuations joined."""
    if "lines" in _cache:
        return _cache["lines"]
    print("drawing the sink array")
    result = subprocess.run([PYTHON, SCRIPT, "--out", os.path.join(ROOT, "build", "gds")], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    if os.path.exists(NETLIST):
        os.remove(NETLIST)
    print("extracting it with signoff extract")
    result = subprocess.run(["signoff", "extract", CONFIG], cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert os.path.exists(NETLIST), f"signoff extract wrote no {NETLIST}"
    lines = []
    with open(NETLIST) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
    _cache["lines"] = lines
    return lines


def resistors():
    """Metal resistors (a, b, ohms at the electrical width, model, w, l), sense units (a, b) and Kelvin resistors (a, b, l) of the array."""
    if "resistors" in _cache:
        return _cache["resistors"]
    sheets, narrow = kit_sheets(), kit_narrowing()
    metal, units, kelvin = [], [], []
    for line in extracted_netlist():
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("r") and len(fields) == 4 and float(fields[3]) >= 1e12:
            # the extraction ties each resistor body, a floating net, to ground through this
            continue
        if name.startswith("r"):
            assert len(fields) >= 6, f"unparsed resistor line: {line}"
            model = fields[3]
            assert model in sheets, f"resistor of an unknown model: {line}"
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            assert "w" in values and "l" in values, f"resistor without w and l: {line}"
            width, length = float(values["w"]), float(values["l"])
            metal.append((fields[1], fields[2], sheets[model] * length / (width - narrow[model]), model, width, length))
        elif name.startswith("x") and any(field.startswith("sky130_fd_pr__res_high_po") for field in fields):
            model = next(field for field in fields if field.startswith("sky130_fd_pr__res_high_po"))
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            match = re.search(r"_(\d)p(\d+)$", model)
            width = float(f"{match.group(1)}.{match.group(2)}") if match else float(values.get("w", "nan"))
            if width == UNIT_WIDTH:
                units.append((fields[1], fields[2]))
            elif width == KELVIN_WIDTH:
                kelvin.append((fields[1], fields[2], float(values["l"])))
    _cache["resistors"] = (metal, units, kelvin)
    return metal, units, kelvin


def force_node(bit):
    """The node that a bit's units share at their tops: topK itself, or the far end of its Kelvin resistors."""
    _, _, kelvin = resistors()
    ends = {b if a == f"top{bit}" else a for a, b, _ in kelvin if f"top{bit}" in (a, b)}
    assert len(ends) <= 1, f"bit {bit}: Kelvin resistors reach {sorted(ends)}"
    return ends.pop() if ends else f"top{bit}"


def path_resistance(metal, units, start, end, metal_scale):
    """Resistance from start to end through metal resistors and sense units, by nodal analysis."""
    # join the ends of every metal resistor when the metal is left out
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    if metal_scale == 0:
        for a, b, *_ in metal:
            parent[root(a)] = root(b)
        edges = [(root(a), root(b), UNIT_OHMS) for a, b in units]
        start, end = root(start), root(end)
        if start == end:
            return 0.0
    else:
        edges = [(a, b, ohms * metal_scale) for a, b, ohms, *_ in metal] + [(a, b, UNIT_OHMS) for a, b in units]

    # keep only the part connected to start
    reach = reachable([(a, b) for a, b, _ in edges], start)
    assert end in reach, f"no resistive path from {start} to {end} in the extracted netlist"
    nodes = sorted(reach - {end})
    index = {node: i for i, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for a, b, ohms in edges:
        if a not in reach or a == b:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here]][index[here]] += 1 / ohms
                if there in index:
                    matrix[index[here]][index[there]] -= 1 / ohms
    matrix[index[start]][size] = 1.0
    return solve(matrix)[index[start]]


def solve(matrix):
    """Gaussian elimination with partial pivoting on an augmented matrix."""
    size = len(matrix)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        assert abs(matrix[column][column]) > 1e-30, "singular nodal matrix"
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for k in range(column, size + 1):
                    matrix[row][k] -= factor * matrix[column][k]
    values = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = matrix[row][size] - sum(matrix[row][k] * values[k] for k in range(row + 1, size))
        values[row] = total / matrix[row][row]
    return values


def sense_paths():
    """Metal resistance of each branch from its units' tops to the sense ground."""
    if "paths" in _cache:
        return _cache["paths"]
    metal, units, _ = resistors()
    assert metal, "the extracted netlist holds no metal resistor"
    paths = {}
    for bit in range(8):
        whole = path_resistance(metal, units, force_node(bit), "vss_sense", 1.0)
        bare = path_resistance(metal, units, force_node(bit), "vss_sense", 0.0)
        paths[bit] = (whole - bare, bare)
    _cache["paths"] = paths
    return paths


def test_units_of_each_branch_are_found():
    for bit, (_, bare) in sense_paths().items():
        expected = 20000.0 / 2 ** bit
        print(f"bit {bit}: units {bare:.1f} Ohm, {expected:.1f} Ohm expected")
        assert abs(bare / expected - 1) < 1e-3, bit


def test_every_branch_has_metal_in_its_sense_path():
    for bit in range(8):
        print(f"bit {bit}: {sense_paths()[bit][0]:.4f} Ohm of metal from {force_node(bit)} to vss_sense")
        assert sense_paths()[bit][0] > 0.01 * 2 ** (7 - bit), f"bit {bit}: no metal in the sense path"


def test_every_unit_returns_through_a_lane_of_its_own():
    """Each unit that ends a branch reaches vss_sense through one metal resistor that no other unit shares."""
    metal, units, _ = resistors()
    lanes = {}
    for a, b, ohms, *_ in metal:
        for here, there in ((a, b), (b, a)):
            if there == "vss_sense":
                lanes.setdefault(here, []).append(ohms)
    for a, b in units:
        assert "vss_sense" not in (a, b), f"a sense unit ({a}, {b}) sits on vss_sense with no metal between"
    misses = []
    for bit in range(8):
        start = force_node(bit)
        nodes = branch_nodes(metal, units, start)
        ends = [node for node in nodes if node in lanes]
        parallel = sum(1 for a, b in units if start in (a, b))
        expected = parallel if bit >= 3 else 1
        shared = [node for node in ends if sum(node in unit for unit in units) != 1 or len(lanes[node]) != 1]
        ohms = sorted({round(lanes[node][0], 3) for node in ends})
        print(f"bit {bit}: {len(ends)} lanes for {parallel} units at {start}, {ohms} Ohm")
        if len(ends) != expected or shared:
            misses.append(bit)
    assert not misses, f"bits without a lane of their own for each unit: {misses}"


def test_kelvin_point_of_every_parallel_bit_averages_its_units():
    """Where several units share a top, each feeds topK through a Kelvin resistor of its own, all alike."""
    _, units, kelvin = resistors()
    misses = []
    for bit in range(8):
        start = force_node(bit)
        parallel = sum(1 for a, b in units if start in (a, b))
        lengths = [length for a, b, length in kelvin if f"top{bit}" in (a, b)]
        print(f"bit {bit}: {parallel} units at {start}, {len(lengths)} Kelvin resistors to top{bit}")
        if parallel > 1 and (len(lengths) != parallel or len(set(lengths)) != 1):
            misses.append(bit)
    assert not misses, f"bits whose Kelvin point does not average their units: {misses}"


def reachable(edges, start, stops=()):
    """Nodes joined to start through the edges (a, b), not passing through the stop nodes."""
    reach, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reach and there not in stops:
                    reach.add(there)
                    frontier.append(there)
    return reach


def branch_nodes(metal, units, start):
    """Nodes reached from start through sense units and metal, short of vss_sense and vss."""
    return reachable([(a, b) for a, b, *_ in metal] + list(units), start, ("vss_sense", "vss"))


def test_sense_paths_hold_resistance_times_weight_equal():
    paths = sense_paths()
    weighted = {bit: ohms * 2 ** bit for bit, (ohms, _) in paths.items()}
    middle = sorted(weighted.values())[len(weighted) // 2]
    misses = []
    for bit in range(8):
        ohms = paths[bit][0]
        budget = MSB_BUDGET * 2 ** (7 - bit)
        share = weighted[bit] / middle - 1
        verdict = "within" if ohms <= budget + 1e-9 and abs(share) <= SPREAD else "OVER"
        print(f"bit {bit}: sense path metal {ohms:.4f} Ohm, R x 2^k {weighted[bit]:.3f} Ohm "
              f"({100 * share:+.1f}% from the median), budget {budget:.3f} Ohm: {verdict}")
        if verdict != "within":
            misses.append(bit)
    assert not misses, f"sense paths OVER their budget or off R x 2^k: bits {misses}"


def test_sheet_resistances_are_the_kit_typical_ones():
    sheets, narrow = kit_sheets(), kit_narrowing()
    with open(SCRIPT) as handle:
        lines = handle.readlines()
    for name, kit in (("SHEET", sheets), ("NARROW", narrow)):
        line = next(line for line in lines if line.startswith(f"{name} = "))
        entries = re.findall(r'"met(\d)": ([\d.]+)', line)
        assert entries, f"unparsed line: {line}"
        for metal, value in entries:
            print(f"met{metal}: {name.lower()} {value} in the script")
            assert float(value) == kit[f"sky130_fd_pr__res_generic_m{metal}"], (name, metal)
