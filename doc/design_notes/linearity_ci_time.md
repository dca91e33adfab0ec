# Linearity benches: CI over its time

## Failure

A clean-clone CI run took 3014 s on 8 cores, against 30 minutes. Most of it was the linearity bench: 63 runs (3 corners, each nominal and 20 mismatch samples), each a DC sweep of all 512 codes with ramped latch presets. At typical the 21 runs of one corner took 55.6 CPU minutes (`signoff sim signoff/runlad.toml linearity --corner tt`, schematic), 2.6 minutes each.

## Cause

Two things. Every code step of the sweep needs its own ramped preset, so a full sweep of 512 codes can't be cheap (design note dc_convergence). And the bench meant to take eight points a step above 0 C and twelve below it, but it read the temperature with `@rref[temp]` before any analysis had run, which returns -273.15 C. Every corner therefore took twelve points a step, half as many again as intended at typical and fast.

## Fix

The linearity bench now takes its figure from segment weights. It visits 56 codes: each thermometer segment's base code 64 J and each of the six bits alone on it, in an order in which a step flips one or two legs (`vorder` at 1 in benches/code_sweep.spice). The measurement builds V(k) of all 512 codes by superposition within each segment (`runlad_meas.tcl weights`) and prints DNL and INL from them. Every measured point must have each leg end within 5 mV of its rail, or the bench writes no record, so a latch left half-way can't pass as a small weight error. The largest distance seen was 1.93 mV at typical and 2.75 mV over every run of both benches in the clean-clone CI run (the fast full sweep), all on the schematic.

The full sweep stays as its own bench, `linearity_sweep`, at each corner without mismatch. In the same run it takes the 56 weights as well and compares the endpoint-fitted DNL(k) and INL(k) of the two at every code (`runlad_meas.tcl compare`). Both benches take twelve points a step at every corner, and the temperature test is gone.

| Corner | Sweep DNL | Sweep INL | DNL(k) apart | INL(k) apart | Weights DNL | Weights INL |
|---|---|---|---|---|---|---|
| tt | 0.0037 | 0.0096 | 0.0095 | 0.011 | 0.0126 | 0.0149 |
| slow | 0.0154 | 0.0457 | 0.0147 | 0.0164 | 0.0301 | 0.0478 |
| fast | 0.0202 | 0.0425 | 0.0211 | 0.0235 | 0.0246 | 0.0546 |

All figures are in LSB, on the schematic: the sweep columns and the tt and slow weights from `signoff sim signoff/runlad.toml linearity_sweep --corner C` and `signoff sim signoff/runlad.toml linearity --corner C`, and the fast weights from the sign-off run of the clean-clone CI; the CI run gave the same figures at tt and slow. What superposition leaves out is the change of a leg's resistance with its own state and the reference's load regulation, and it stays within the rows of 0.05 LSB (DNL) and 0.1 LSB (INL). A linearity run now takes 24 s at typical and 57 s at slow against 2.6 and 4.5 to 8 minutes before. At slow the 21 runs took 19.9 CPU minutes in all. The clean-clone `.ci/run` that followed took 1005 s on 8 cores, of which the spec step of `signoff run` took 923 s; its 63 linearity runs took 29.4 minutes summed over their run folders and the longest single run was the slow full sweep of `linearity_sweep`, 7.2 minutes.

## A second failure on the way

The first cut of the shared check (`benches/measured_points.inc`) held VLAD within 4 LSB of its code's level at every measured point. The planted ladder slip (thermometer leg T3 built from one unit) then read as dead, so it printed no DNL and the fault check of `signoff run` failed: a dead record is not a failing DNL. The slip moves VLAD by some 28 LSB at code 256, which is a linearity error for the figures to judge, not a dead converter. The check now holds VLAD only at the fit's end points, codes 16 and 511, as the earlier bench did; where the sweep does not visit code 511, it is built from segment 7's weights, as the measurement builds it. With it the slip reads DNL 56.2 LSB and INL 29.0 LSB at tt, slow and fast (`signoff run signoff/runlad.toml --only faults`, schematic), and the clean ladder is alive at every point of the tt runs.
