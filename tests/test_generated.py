# Generated netlist tests

import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_trim_string_matches_its_generator(tmp_path):
    target = tmp_path / "trim_string.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_trim_string.py"), str(target)], check=True)
    with open(os.path.join(ROOT, "cells", "trim_string.spice")) as committed:
        assert target.read_text() == committed.read()


def test_trim_string_has_a_switch_pair_per_tree_node():
    with open(os.path.join(ROOT, "cells", "trim_string.spice")) as handle:
        switches = [line for line in handle if line.startswith("XMt")]
    assert len(switches) == 2 * 63
