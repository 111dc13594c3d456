#!/usr/bin/env python3
# Trimmed string netlist writer
lines = []
add = lines.append
add("* Trimmed source reference string, written by scripts/gen_trim_string.py")
add("")
add(".subckt trim_string vh vss tail trim0 trim1 trim2 trim3 trim4 trim5")
add("+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 vref_source")
add("")
add("* The reference sinks 10 uA from tail, so every 50 ohm step is 0.5 mV (0.25% of 200 mV).")
add("* Tap n sits 18.4 kohm + n x 50 ohm below vh. Seven 2.5 kohm units, the sense resistors'")
add("* own unit, make most of the fixed part, so the source reference tracks the sense resistors.")
add("")
add("* fixed part, 17.5 kohm of units")
nodes = ["vh"] + [f"unit{i}" for i in range(1, 7)] + ["fine0"]
for i in range(7):
    add(f"XRunit{i} {nodes[i]} {nodes[i+1]} vss sky130_fd_pr__res_high_po w=2.85 l=20.58")
add("")
add("* fixed part, 900 ohm of steps")
add("* Each step is two 5.73 um wide segments of the kit's minimum length, 0.50 um, in")
add("* parallel, about 101 ohm each and 50.6 ohm a step at tt. A 50 ohm segment of this")
add("* poly would be shorter than the kit allows. Each step is mostly head resistance, about")
add("* 58% in the kit's model, whose temperature coefficient has the opposite sign to the")
add("* body's. The model gives the heads none, so simulation shows the body's drift alone.")
def step(name, a, b):
    add(f"XR{name}a {a} {b} vss sky130_fd_pr__res_high_po w=5.73 l=0.50")
    add(f"XR{name}b {a} {b} vss sky130_fd_pr__res_high_po w=5.73 l=0.50")
chain = [f"fine{i}" for i in range(18)] + [f"tap{i}" for i in range(63)] + ["tail"]
for index in range(81):
    if index == 18:
        add("")
        add("* tap steps, tap63 is tail")
    name = f"fine{index}" if index < 18 else f"step{index - 18}"
    step(name, chain[index], chain[index + 1])
add("")
add("* tap tree, one level per trim bit, bit 0 nearest the string")
add("* PMOS with the gate at 0 V and the channel above 4 V, so every level has over 2 V of drive")
level_nodes = [("tail" if i == 63 else f"tap{i}") for i in range(64)]
for bit in range(6):
    count = len(level_nodes) // 2
    next_nodes = ["vref_source"] if count == 1 else [f"sel{bit}_{i}" for i in range(count)]
    add("")
    add(f"* level {bit}")
    for i in range(count):
        even, odd, out = level_nodes[2 * i], level_nodes[2 * i + 1], next_nodes[i]
        add(f"XMt{bit}_{i}e {out} trim{bit} {even} vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5")
        add(f"XMt{bit}_{i}o {out} trim_b{bit} {odd} vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5")
    level_nodes = next_nodes
add("")
add("* decoupling to vh, 20 pF")
add("* Referenced to vh because vref_source must follow vh. With the tap tree's ~10 kohm it")
add("* settles a 16-code trial in well under a microsecond. The follower after it drives the")
add("* source OTAs, so their input kick does not reach this node.")
for i in range(4):
    add(f"XCdec{i} vref_source vh sky130_fd_pr__cap_mim_m3_1 w=50 l=50")
add("")
add(".ends trim_string")
import sys
path = sys.argv[1] if len(sys.argv) > 1 else "cells/trim_string.spice"
print(f"gen_trim_string: writing {path}")
open(path, "w").write("\n".join(lines) + "\n")
