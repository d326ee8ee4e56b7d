# ucml_latch and ucml_mux2

The latch and the 2:1 mux are the two-level stages of the library. Each puts a lower pair (clock or select) on the tail and two upper pairs on the lower pair's drains, with the two rppd loads shared by both upper pairs. Both are drawn by `ucml/cells/two_level.py` on the template of `doc/template.md`, with the sizes given there.

| cell | function | lower pair | upper pairs | width | area |
|---|---|---|---|---|---|
| ucml_latch | `Q = D` while `CLK = 1`, holds while `CLK = 0` | clock, 6 x 2.5 um (`CLK`) and 8 x 2.5 um (`CLK_N`) | data 4 x 2.5 um, hold 6 x 2.5 um | 16.8 um (35 sites) | 388.1 um2 |
| ucml_mux2 | `Y = S ? A1 : A0` | select, 10 x 3 um | two data pairs, 10 x 3 um | 26.88 um (56 sites) | 620.9 um2 |

Both cells are 23.10 um high. The areas are the `area_um2` figures of `signoff run signoff/ucml.toml`.

## Pins

| pin | latch | mux2 | layer |
|---|---|---|---|
| data inputs | `D`, `D_N` | `A0`, `A0_N`, `A1`, `A1_N` | Metal2 stub above the pair's gate strap |
| clock or select | `CLK`, `CLK_N` | `S`, `S_N` | Metal2 stub above the lower pair's gate strap |
| outputs | `Q`, `Q_N` | `Y`, `Y_N` | Metal2 column from the drain bar to the load |
| bias, supplies | `VBN`, `VDD`, `VSS` | `VBN`, `VDD`, `VSS` | template track and rails |

Every signal pin lies on the Metal2 track grid, and Metal3 above the cell is free except for the `VBN` track, so you can reach each pin with a Via2 from a Metal3 route.

## Layout

The tail and the lower pair sit in rings that span the cell. The upper band holds two rings side by side, the left one for the data pair (latch) or the A0 pair (mux2) and the right one for the hold pair or the A1 pair. The right pair is mirrored, so the two inner drains are the same output (`Q`, `Y`) and the two outer drains the complement. The inner drains are joined by Metal2 across the gap between the rings, and the output column rises from there to its load above the gap. The complement rises from the outer left drain to its load and is joined to the outer right drain by a Metal2 route above the loads' lower heads, where no other Metal2 runs.

The lower pair's drains rise on Metal2 to the common sources of the upper pairs. In the latch, the hold device on `Q_N` takes its gate from the complement route above the loads, and the hold device on `Q` takes its gate from the output column through a Metal1 jumper that runs between the upper rings and the loads' lower heads. Metal3 and above carry no wiring inside the cells.

Each pair and each tail sits in its own closed ptap1 ring, and the VSS straps at both cell edges tie every ring to the rail. The two halves of every pair are drawn the template's pair gap apart, which keeps their drain diffusions at least the hardened 1.5 um apart. The measured check of that distance comes with the spacing check and is still listed in `signoff/pending`.

### Pairs with unequal halves

A pair size gives `fingers`, `finger_width` and `length` for both halves. To size the right half apart (the `CLK_N` half of the latch's clock pair, the hold side), add `"right": {"fingers": N, "finger_width": W}` to the pair. The key takes these two entries only, because the length is the pair's. The ring, the centring of the pair in it, the tracks of the gate vias and drain columns, and the cell width then follow the span of each half, so a clock pair can have 6 x 2.5 um on `CLK` and 8 x 2.5 um on `CLK_N`. A pair without the key is drawn as before.

A half with an odd number of fingers ends in a drain on one side. The left half of such a pair is drawn with its source and drain stripes exchanged, so that both halves face the pair gap with a source and the drains stay the hardened 1.5 um apart.

A half must fit its band, which holds fingers up to the widest and longest pair of the drawn cells (3.0 um at L = 0.13 um). A half of two fingers can fall between the Metal2 tracks. In that case its single drain stripe has no track for a column, or its gate strap has none for the via, and the generator stops. Each of these limits is reported with the part, the half and its size.

### Lower drain jog

Each lower drain rises on one Metal2 column to the common source of its upper pair, on a track that both the drain bar and the common source cover and that lies at least two sites from the lower gate via. The lower pair is centred in the cell, while each upper pair sits at its end of the upper band. When the upper pairs differ in width, one lower half can therefore reach mostly past the inner end of the narrower upper pair, whose common source then covers no such track. This happens, for example, in a latch with a 4 x 2.5 um data pair and an 8 x 2.5 um hold pair over the 6 x 2.5 um clock pair, or with a 4 x 2.5 um clock pair under the drawn data and hold pairs. The lower drain bar is then extended outward on Metal2 along its row to the nearest track under the common source, and the column rises from there. Outside the gate via the drain row carries no other Metal2, so the jog needs no clearance of its own. The drawn latch and mux2 need no jog. If the common source holds no track outside the gate via, the generator stops and prints the sizes of both pairs and the span of the common source.

## Sign-off

Both cells pass drc, lvs, pex, lef, original, rebuilt and logic at all three corners in `signoff run signoff/ucml.toml`. `logic` drives the inputs at `vdd - level_low` and `vdd - level_high` with `legal` tying each input to its partner, feeds `VBN` from a ucml_bias with 50 uA into `IREF`, and checks the outputs against the Verilog model: 48 steps of the latch and 96 of the mux2 agree at each corner.

Two planted faults show that `logic` sees a wrong cell that still matches its own netlist. Each is a patch in `tests/faults/` applied to a copy, with generator and CDL changed alike, so drc and lvs still pass.

| fault | change | caught by |
|---|---|---|
| `mux2_inputs_swapped` | `A0` and `A1` exchanged on the data pairs | `logic` of ucml_mux2: 48 of 96 steps differ |
| `latch_feedback_cut` | the hold gate fed from `Q` tied to the VSS ring | `logic` of ucml_latch: 12 of 48 steps differ, a held 1 falls to 0.74 V |

## Benches

Both benches run on the extracted cells with the ucml_bias fixture. Every input is driven by a ucml_buf_x1 from ideal sources at the legal levels, every output drives one ucml_buf_x1, and the cell under test has its own VSS source, which gives the tail current. RL is measured at each corner on an rppd of the drawn size.

`benches/latch.sp` makes the latch transparent with `D = 1`, holds while `D` falls, makes it transparent with `D = 0` and holds while `D` rises, and samples each state at the end of its 2 ns. `held_mv` is the held differential with the stored sign, so a lost state reads negative.

`benches/mux2.sp` takes the four static states from operating points, with the unselected input opposite to the selected one. It then runs a stream at 2, 3, 4, 5, 6, 7 and 8 Gb/s. `S` is a half-rate clock, bit k sits in slot k with `S = k mod 2`, `A0` carries the even bits and `A1` the odd ones, and each data input changes in the middle of a slot in which the other one is selected. The stream is the 32-bit pattern of `benches/bitstream.py` with a lead of 8 bits. `benches/mux2_rate.py` judges each bit at its centre, which must have the right sign and at least half the legal window (160 mV), and prints the highest rate at which that rate and every lower one pass.

The figures below were printed by `signoff sim signoff/ucml.toml latch` and `signoff sim signoff/ucml.toml mux2` at commit 762ba53. Each figure is the least over the states.

| figure | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C | limit |
|---|---|---|---|---|
| RL (Ohm) | 1496.1 | 1661.0 | 1373.4 | |
| latch held (mV) | 464.2 | 506.4 | 418.2 | at least 320 |
| latch swing (mV) | 463.5 | 504.6 | 418.2 | at least 320 |
| latch swing ratio | 0.995 | 0.993 | 0.989 | at least 0.95 |
| latch tail (uA) | 309.8 to 311.8 | 304.0 to 307.0 | 305.4 to 308.0 | 270 to 330 |
| mux2 swing (mV) | 475.2 | 520.8 | 431.2 | at least 320 |
| mux2 swing ratio | 0.9997 | 0.9991 | 0.9956 | at least 0.95 |
| mux2 tail (uA) | 317.7 | 313.8 | 315.3 | 270 to 330 |
| mux2 rate (Gb/s) | 5 | 4 | 5 | at least 4, 6 as a stretch row |

The least bit of the mux2 stream, against the 160 mV it needs:

| rate (Gb/s) | typ_1p20V_25C (mV) | slow_1p08V_125C (mV) | slowlowres_1p08V_125C (mV) |
|---|---|---|---|
| 4 | 236.6 | 229.4 | 242.8 |
| 5 | 170.4 | 144.5 | 171.9 |
| 6 | 104.7 | 73.7 | 110.9 |

The mux2 meets the 4 Gb/s row at every corner with about 70 mV to spare at the bit centre, and misses the 6 Gb/s stretch row. At the slow corner 5 Gb/s fails by 15.5 mV.

### Checks by hand and by a second simulation

The held latch at the typical corner draws 311.8 uA, and `Itail x RL` is 466.5 mV. The high output sits 1.5 mV below VDD, so a held differential of 465.0 mV is expected against the 464.2 mV printed. At slowlowres_1p08V_125C the mux2 draws 315.3 uA, and `Itail x RL` is 433.1 mV against a swing of 431.2 mV. A factor of 2 in either bench, or a swing taken between the wrong states, would differ by far more.

The rate was run a second time on the hand-written netlists with `signoff sim signoff/ucml.toml mux2 --schematic` at the same commit, where it reached 6 Gb/s at every corner. The extracted cell is one step slower (5, 4 and 5 Gb/s). It differs from the hand-written netlist by its wiring, about 14 fF on each output, most of it between the drain and source stripes of the 30 um data pairs. The schematic driver in `benches/schematic/` reached 7 Gb/s at every corner with ideal inputs. In a trial at the typical corner that was not kept, the schematic mux2 with ideal inputs on every pin passed 7 Gb/s and failed it again once the data came through buffers, so the ucml_buf_x1 drivers of the bench cost the other step.
