# Upset study

Every net of the extracted cells that holds an n+ source or drain junction (VSS aside) is struck with a double-exponential current (30 ps rise, 150 ps fall) drawn into VSS, and its critical charge is found by bisection on a log scale from 1 to 1000 fC in 8 steps. Inputs are driven through ucml_buf_x1 at the legal levels, and each output is loaded by one ucml_buf_x1. A storage cell is struck while it holds, 20 ps and 0.5 ns after its closing edge, with `D` turning to the opposite value at the hold of the committed Liberty and again 0.5 ns after the edge. It is upset when, 3 ns after the strike, its stored differential is not at least half the stated swing with the stored sign. Any other cell is upset when its differential output falls below half the stated swing within 1 ns of the strike (10 ns for a strike on the bias cell, judged on a ucml_buf_x1 that it biases). Charges in bold lie at or below the stated 30 fC.

This page was written by `make upset-study` on commit 22dc6e9 with uncommitted changes. The runs are simulations of the extracted netlists with the kit's models. They model no charge collection, funnelling or sharing in the substrate, and no silicon or beam result is claimed.

## Critical charge of each net

The least charge over every input state, stored value, strike time and `D` timing.

| cell | net | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C |
|---|---|---|---|---|
| ucml_buf_x1 | Y | 42.6 fC | 43.7 fC | 42.6 fC |
| ucml_buf_x1 | Y_N | 42.6 fC | 43.7 fC | 42.6 fC |
| ucml_buf_x1 | tail | 410.5 fC | 537.6 fC | 509.4 fC |
| ucml_latch | Q | 40.3 fC | 44.9 fC | 38.2 fC |
| ucml_latch | Q_N | 41.4 fC | 46.1 fC | 39.2 fC |
| ucml_latch | sd | 43.7 fC | 48.7 fC | 43.7 fC |
| ucml_latch | sh | 245.8 fC | 330.8 fC | 281.3 fC |
| ucml_latch | tail | 220.7 fC | 305.1 fC | 245.8 fC |
| ucml_mux2 | Y | 58.8 fC | 60.4 fC | 57.3 fC |
| ucml_mux2 | Y_N | 58.8 fC | 60.4 fC | 57.3 fC |
| ucml_mux2 | s0 | 79.1 fC | 83.5 fC | 73.0 fC |
| ucml_mux2 | s1 | 79.1 fC | 83.5 fC | 73.0 fC |
| ucml_mux2 | tail | 433.2 fC | 495.8 fC | 457.3 fC |
| ucml_bias | IREF | 410.5 fC | 723.4 fC | 482.6 fC |
| ucml_bias | x | 667.1 fC | > 1000 fC | > 1000 fC |

## Nets at or below 30 fC

| corner | struck nets | above the stated charge | storage nets at or below it |
|---|---|---|---|
| typ_1p20V_25C | 15 | 15 (100%) | 0 |
| slow_1p08V_125C | 15 | 15 (100%) | 0 |
| slowlowres_1p08V_125C | 15 | 15 (100%) | 0 |

No net was upset at or below the stated charge.

## Storage nets of ucml_latch

The least charge over both stored values, for each strike time after the closing edge and each `D` timing.

| net | corner | 20 ps, D at the hold | 20 ps, D 0.5 ns late | 0.5 ns, D at the hold | 0.5 ns, D 0.5 ns late |
|---|---|---|---|---|---|
| Q | typ_1p20V_25C | 40.3 fC | 52.8 fC | 52.8 fC | 54.2 fC |
| Q | slow_1p08V_125C | 44.9 fC | 54.2 fC | 52.8 fC | 54.2 fC |
| Q | slowlowres_1p08V_125C | 38.2 fC | 47.4 fC | 44.9 fC | 46.1 fC |
| Q_N | typ_1p20V_25C | 41.4 fC | 52.8 fC | 52.8 fC | 54.2 fC |
| Q_N | slow_1p08V_125C | 46.1 fC | 54.2 fC | 52.8 fC | 54.2 fC |
| Q_N | slowlowres_1p08V_125C | 39.2 fC | 47.4 fC | 44.9 fC | 46.1 fC |

The hold read from the Liberty at the bench's slews ranged from 32.9 to 77.8 ps.

## Spacing and layout variants

The least distance between the n+ diffusions of each pair of struck nets, measured on the GDS with KLayout's layout-to-netlist, for the drawn cells and for variants drawn into `build/` with the ptap1 rings left out or the hardened pair spacing multiplied. Variants are never committed.

| cell | nets | ring, x1 (drawn) (um) | ring, x2 (um) | ring, x3 (um) |
|---|---|---|---|---|
| ucml_buf_x1 | Y, Y_N | 1.500 | 3.000 | 4.500 |
| ucml_buf_x1 | Y, tail | 0.130 | 0.130 | 0.130 |
| ucml_buf_x1 | Y_N, tail | 0.130 | 0.130 | 0.130 |
| ucml_latch | Q, Q_N | 1.500 | 3.000 | 4.500 |
| ucml_latch | Q, sd | 0.130 | 0.130 | 0.130 |
| ucml_latch | Q, sh | 0.130 | 0.130 | 0.130 |
| ucml_latch | Q, tail | 3.115 | 3.115 | 3.115 |
| ucml_latch | Q_N, sd | 0.130 | 0.130 | 0.130 |
| ucml_latch | Q_N, sh | 0.130 | 0.130 | 0.130 |
| ucml_latch | Q_N, tail | 3.123 | 3.264 | 3.561 |
| ucml_latch | sd, sh | 1.500 | 2.010 | 2.010 |
| ucml_latch | sd, tail | 0.130 | 0.130 | 0.130 |
| ucml_latch | sh, tail | 0.130 | 0.130 | 0.130 |
| ucml_mux2 | Y, Y_N | 1.500 | 3.000 | 4.500 |
| ucml_mux2 | Y, s0 | 0.130 | 0.130 | 0.130 |
| ucml_mux2 | Y, s1 | 0.130 | 0.130 | 0.130 |
| ucml_mux2 | Y, tail | 2.615 | 2.617 | 2.615 |
| ucml_mux2 | Y_N, s0 | 0.130 | 0.130 | 0.130 |
| ucml_mux2 | Y_N, s1 | 0.130 | 0.130 | 0.130 |
| ucml_mux2 | Y_N, tail | 3.149 | 3.621 | 4.175 |
| ucml_mux2 | s0, s1 | 1.500 | 2.010 | 2.010 |
| ucml_mux2 | s0, tail | 0.130 | 0.130 | 0.130 |
| ucml_mux2 | s1, tail | 0.130 | 0.130 | 0.130 |
| ucml_bias | IREF, x | 0.130 | 0.130 | 0.130 |

The least critical charge of each net over every corner, state and time:

| cell | net | ring, x1 (drawn) | ring, x2 | ring, x3 |
|---|---|---|---|---|
| ucml_buf_x1 | Y | 42.6 fC | 42.6 fC | 42.6 fC |
| ucml_buf_x1 | Y_N | 42.6 fC | 42.6 fC | 42.6 fC |
| ucml_buf_x1 | tail | 410.5 fC | 421.7 fC | 410.5 fC |
| ucml_latch | Q | 38.2 fC | 38.2 fC | 38.2 fC |
| ucml_latch | Q_N | 39.2 fC | 39.2 fC | 39.2 fC |
| ucml_latch | sd | 43.7 fC | 43.7 fC | 43.7 fC |
| ucml_latch | sh | 245.8 fC | 245.8 fC | 245.8 fC |
| ucml_latch | tail | 220.7 fC | 220.7 fC | 220.7 fC |
| ucml_mux2 | Y | 57.3 fC | 57.3 fC | 57.3 fC |
| ucml_mux2 | Y_N | 57.3 fC | 57.3 fC | 57.3 fC |
| ucml_mux2 | s0 | 73.0 fC | 73.0 fC | 73.0 fC |
| ucml_mux2 | s1 | 73.0 fC | 73.0 fC | 73.0 fC |
| ucml_mux2 | tail | 433.2 fC | 433.2 fC | 433.2 fC |
| ucml_bias | IREF | 410.5 fC | 410.5 fC | 410.5 fC |
| ucml_bias | x | 667.1 fC | 667.1 fC | 667.1 fC |

The simulations have no substrate model, so a variant moves a critical charge only through the extracted capacitance and wiring of its nets. What a wider spacing or a ring buys against charge shared between neighbouring junctions shows in the spacing table alone.

The variant no ring, x1 could not be simulated, because `signoff extract` refused it:

```
variant noring_x1: signoff extract failed (exit 1):
FAIL  ucml_buf_x1: the layout does not match the schematic: 9 nets in the layout, 8 in the schematic; in the layout, port VSS lacks 3 sg13_lv_nmos body; unmatched nets of the layout: untied_substrate (3 sg13_lv_nmos body)
FAIL  ucml_latch: the layout does not match the schematic: 13 nets in the layout, 12 in the schematic; in the layout, port VSS lacks 7 sg13_lv_nmos body; unmatched nets of the layout: untied_substrate (7 sg13_lv_nmos body)
FAIL  ucml_mux2: the layout does not match the schematic: 15 nets in the layout, 14 in the schematic; in the layout, port VSS lacks 7 sg13_lv_nmos body; unmatched nets of the layout: untied_substrate (7 sg13_lv_nmos body)
FAIL  ucml_bias: the layout does not match the schematic: 6 nets in the layout, 5 in the schematic; in the layout, port VSS lacks 3 sg13_lv_nmos body; unmatched nets of the layout: untied_substrate (3 sg13_lv_nmos body)
wrote build/extracted/ucml_tap.spice
```

Its n+ diffusion (Activ outside pSD) is the same as with the rings drawn in every cell, by XOR, so its spacing equals that of the drawn cells.

The study took 1349 s and 86.8 core-minutes of ngspice.
