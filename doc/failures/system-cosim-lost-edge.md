# System bench: control edges lost inside d_cosim's delay

## What failed
With back-to-back phases and no interphase gap at ss_cold, the `sink_on` pin fell 0.26 ns after `src_on` rose, because the kit buffer falls slower than it rises. Both events reached the control within d_cosim's 1 ns output delay, the `src_en` change was dropped without a message, and the anodic phase delivered no charge.

## Cause
d_cosim drops an output change when a second input event reaches it sooner than its own delay after the first. The bridges and d_cosim both had 1 ns delays, so any two pin edges closer than 1 ns could lose one output change.

## Fix
The harness (`benches/control_harness.inc`) now gives d_cosim a 0.1 ns delay, well below the bridges' 1 ns, in the system bench. The system bench runs its code-128 pair with no interphase gap, and it counts the control outputs that did not follow their pins 50 ns after every pin edge after done and in the middle of every phase (`harness_errors`, row `harness_edges` at 0). The system run at tt on 2026-12-23 gave `harness_errors = 0` and a no-gap pair balance of 0.010%.
