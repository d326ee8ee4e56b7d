# ucml datasheet

This file is made by `make datasheet` from the Liberty of `make lib` and the spec tables of `signoff run signoff/ucml.toml`. CI makes it again on every commit and fails when it differs from this file at three significant figures, so you change it only by running that command.

ucml is a library of MOS current-mode logic cells for IHP SG13G2, made for the serializer of a radiation-tolerant serial link. Every signal is a differential pair, a true pin and its `_N` partner. A cell steers a constant tail current from one resistor load to the other, so its supply power hardly depends on the rate, and its outputs swing well below the supply. Every output reaches VDD - 0.35 V or lower for a 0 and VDD - 0.03 V or higher for a 1, and every input needs no more, so any output can drive any input. You feed the bias track `VBN` of a row of cells from one ucml_bias with 50 uA into its `IREF`. Each pair and each tail sits in its own guard ring, and the two halves of a pair are placed apart, to harden the cells against single-event upsets.

## Corners

Every figure is given at each locked corner of the specification.

| corner | MOS | resistors | VDD (V) | temperature (C) |
|---|---|---|---|---|
| typ_1p20V_25C | tt | typ | 1.2 | 25 |
| slow_1p08V_125C | ss | wcs | 1.08 | 125 |
| slowlowres_1p08V_125C | ss | bcs | 1.08 | 125 |

## Cells

The area of a ucml cell is its outline in the LEF, which the Liberty repeats. The kit's areas come from its typical Liberty.

| cell | function | area (um2) | kit counterpart | kit area (um2) | area ratio |
|---|---|---|---|---|---|
| ucml_buf_x1 | Y = A | 299 | sg13g2_buf_1 | 7.26 | 41.2 |
| ucml_latch | Q = D while CLK = 1, held while CLK = 0 | 388 | sg13g2_dlhq_1 | 30.8 | 12.6 |
| ucml_mux2 | Y = S ? A1 : A0 | 621 | sg13g2_mux2_1 | 18.1 | 34.2 |
| ucml_bias | makes VBN from IREF | 954 | none |  |  |
| ucml_tap | substrate ties on the rails and the bias track | 33.3 | none |  |  |

## Figures at each corner

Delays come from the Liberty at the fan-out point of one ucml_buf_x1 driving one ucml_buf_x1, which is also the point of the Verilog `specify` blocks. Each delay is the worst edge of either output of the pair, each latch constraint the greater of its two tables at that slew on both pins, and each input capacitance the greater of the pin and its partner. A figure named after a spec row is signoff's, on the extracted netlists. The buffer bench of the specification drives ucml_buf_x1 from a ucml_buf_x1 and times the crossing of the pair's difference, where the next stage switches, so it reads less than the Liberty's slower pin. The supply power is the greater of the kit bench's two loads. The latch's hold is its hardened hold, the earliest opposite D change after the closing edge at which it survives a 30 fC strike on either output 20 ps after the edge, so a design that meets OpenSTA's hold check is that hard.

| corner | input slew (ps) | load (fF) |
|---|---|---|
| typ_1p20V_25C | 116 | 23.8 |
| slow_1p08V_125C | 137 | 23.9 |
| slowlowres_1p08V_125C | 115 | 22.2 |

### ucml_buf_x1

| figure | unit | from | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C |
|---|---|---|---|---|---|
| single-ended swing, least | mV | buf_x1_swing | 472 | 516 | 428 |
| tail current, least to greatest | uA | buf_x1_tail_current | 316 | 311 | 313 |
| swing over Itail x RL, least |  | buf_x1_swing_ratio | 1.00 | 0.999 | 0.996 |
| delay of the pair's difference, worst edge | ps | buf_x1_delay | 38.4 | 42.1 | 37.3 |
| delay A to Y | ps | Liberty | 45.2 | 50.7 | 42.5 |
| input capacitance A | fF | Liberty | 23.8 | 23.9 | 22.2 |
| toggle rate | Gb/s | buf_x1_toggle | 12.0 | 10.0 | 12.0 |
| supply power | uW | kit_ucml_buf_x1_power | 376 | 334 | 336 |

### ucml_latch

| figure | unit | from | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C |
|---|---|---|---|---|---|
| single-ended swing, least | mV | latch_swing | 459 | 497 | 412 |
| tail current, least to greatest | uA | latch_tail_current | 307 to 312 | 300 to 307 | 302 to 308 |
| swing over Itail x RL, least |  | latch_swing_ratio | 0.996 | 0.994 | 0.989 |
| held differential, D opposite, least | mV | latch_held | 465 | 508 | 419 |
| least CLK to Q less latest hardened hold | ps | latch_hold_margin | -38.3 | -60.2 | -89.4 |
| delay D to Q | ps | Liberty | 89.4 | 101 | 83.7 |
| delay CLK to Q | ps | Liberty | 132 | 145 | 126 |
| setup D to CLK falling | ps | Liberty | 68.0 | 77.5 | 61.7 |
| hardened hold D to CLK falling | ps | Liberty | 63.3 | 93.5 | 103 |
| least CLK pulse width | ps | Liberty | 148 | 170 | 143 |
| latest hardened hold, any slews | ps | Liberty | 124 | 148 | 163 |
| input capacitance D | fF | Liberty | 19.8 | 19.7 | 18.5 |
| input capacitance CLK | fF | Liberty | 29.5 | 28.6 | 28.8 |
| toggle rate | Gb/s | latch_toggle | 4.00 | 3.00 | 4.00 |
| supply power | uW | kit_ucml_latch_power | 366 | 323 | 324 |

### ucml_mux2

| figure | unit | from | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C |
|---|---|---|---|---|---|
| single-ended swing, least | mV | mux2_swing | 475 | 521 | 431 |
| tail current, least to greatest | uA | mux2_tail_current | 318 | 314 | 315 |
| swing over Itail x RL, least |  | mux2_swing_ratio | 1.00 | 0.999 | 0.996 |
| delay A0 to Y | ps | Liberty | 82.0 | 103 | 76.7 |
| delay A1 to Y | ps | Liberty | 82.0 | 103 | 76.7 |
| delay S to Y | ps | Liberty | 144 | 153 | 138 |
| input capacitance A0 | fF | Liberty | 56.9 | 56.7 | 53.2 |
| input capacitance A1 | fF | Liberty | 56.9 | 56.7 | 53.2 |
| input capacitance S | fF | Liberty | 48.3 | 47.0 | 46.7 |
| toggle rate | Gb/s | mux2_rate | 5.00 | 4.00 | 5.00 |
| supply power | uW | kit_ucml_mux2_power | 378 | 337 | 338 |

## Bias cell

ucml_bias has no logic. Its bench feeds 50 uA into `IREF` and measures `VBN` and the current of one mirrored x1 tail.

| figure | unit | from | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C |
|---|---|---|---|---|---|
| VBN | V | bias_vbn | 0.484 | 0.525 | 0.525 |
| mirrored x1 tail current | uA | bias_tail_current | 313 | 309 | 311 |

## Beside the kit's cells

The kit bench places each ucml cell beside its kit counterpart in one deck, on the extracted netlists of both, with the same corner, 30 ps input ramps and the same load on each output. ucml inputs swing between the legal levels and kit inputs from rail to rail. A ratio below 1 means that the ucml cell is the faster.

### Delay

| path | ucml arc | kit arc |
|---|---|---|
| buffer | ucml_buf_x1 A to Y | sg13g2_buf_1 A to X |
| latch | ucml_latch CLK to Q | sg13g2_dlhq_1 GATE to Q |
| mux data | ucml_mux2 A0 to Y | sg13g2_mux2_1 A0 to X |
| mux select | ucml_mux2 S to Y | sg13g2_mux2_1 S to X |

| path | corner | load (fF) | ucml (ps) | kit (ps) | ratio |
|---|---|---|---|---|---|
| buffer | typ_1p20V_25C | 5 | 21.7 | 65.6 | 0.331 |
| buffer | typ_1p20V_25C | 20 | 34.9 | 106 | 0.330 |
| buffer | slow_1p08V_125C | 5 | 23.5 | 98.1 | 0.239 |
| buffer | slow_1p08V_125C | 20 | 38.6 | 161 | 0.239 |
| buffer | slowlowres_1p08V_125C | 5 | 21.6 | 98.1 | 0.220 |
| buffer | slowlowres_1p08V_125C | 20 | 33.0 | 161 | 0.205 |
| latch | typ_1p20V_25C | 5 | 110 | 189 | 0.580 |
| latch | typ_1p20V_25C | 20 | 126 | 225 | 0.561 |
| latch | slow_1p08V_125C | 5 | 119 | 300 | 0.396 |
| latch | slow_1p08V_125C | 20 | 137 | 359 | 0.381 |
| latch | slowlowres_1p08V_125C | 5 | 107 | 300 | 0.355 |
| latch | slowlowres_1p08V_125C | 20 | 122 | 359 | 0.340 |
| mux data | typ_1p20V_25C | 5 | 68.7 | 118 | 0.581 |
| mux data | typ_1p20V_25C | 20 | 84.1 | 159 | 0.528 |
| mux data | slow_1p08V_125C | 5 | 85.8 | 184 | 0.468 |
| mux data | slow_1p08V_125C | 20 | 104 | 252 | 0.413 |
| mux data | slowlowres_1p08V_125C | 5 | 65.3 | 184 | 0.356 |
| mux data | slowlowres_1p08V_125C | 20 | 79.4 | 252 | 0.316 |
| mux select | typ_1p20V_25C | 5 | 128 | 159 | 0.805 |
| mux select | typ_1p20V_25C | 20 | 144 | 200 | 0.718 |
| mux select | slow_1p08V_125C | 5 | 135 | 250 | 0.542 |
| mux select | slow_1p08V_125C | 20 | 153 | 316 | 0.482 |
| mux select | slowlowres_1p08V_125C | 5 | 125 | 250 | 0.500 |
| mux select | slowlowres_1p08V_125C | 20 | 139 | 316 | 0.440 |

The plot gives the delay of ucml_buf_x1 and sg13g2_buf_1 against load from the typical Liberty of each library.

![Delay against load of ucml_buf_x1 and sg13g2_buf_1](delay_load.svg)

### Power

A ucml cell draws its tail current at any rate, while the supply power of a kit cell grows with the rate at which its output toggles. The cross-over is the rate at which the straight line through the kit cell's three figures reaches the ucml cell's power.

#### ucml_buf_x1 beside sg13g2_buf_1

| corner | load (fF) | ucml_buf_x1 (uW) | sg13g2_buf_1 at 1 Gb/s (uW) | sg13g2_buf_1 at 2 Gb/s (uW) | sg13g2_buf_1 at 4 Gb/s (uW) | cross-over (Gb/s) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5 | 376 | 9.38 | 18.8 | 37.8 | 39.7 |
| typ_1p20V_25C | 20 | 376 | 20.4 | 40.7 | 81.2 | 18.5 |
| slow_1p08V_125C | 5 | 334 | 7.69 | 15.4 | 30.8 | 43.3 |
| slow_1p08V_125C | 20 | 334 | 16.6 | 33.1 | 59.7 | 23.2 |
| slowlowres_1p08V_125C | 5 | 336 | 7.69 | 15.4 | 30.8 | 43.5 |
| slowlowres_1p08V_125C | 20 | 336 | 16.6 | 33.1 | 59.7 | 23.3 |

#### ucml_latch beside sg13g2_dlhq_1

| corner | load (fF) | ucml_latch (uW) | sg13g2_dlhq_1 at 1 GHz (uW) | sg13g2_dlhq_1 at 2 GHz (uW) | sg13g2_dlhq_1 at 4 GHz (uW) | cross-over (GHz) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5 | 366 | 41.6 | 82.9 | 163 | 8.98 |
| typ_1p20V_25C | 20 | 366 | 52.6 | 105 | 206 | 7.11 |
| slow_1p08V_125C | 5 | 323 | 33.7 | 66.9 | 117 | 11.5 |
| slow_1p08V_125C | 20 | 323 | 42.6 | 84.6 | 137 | 9.98 |
| slowlowres_1p08V_125C | 5 | 324 | 33.7 | 66.9 | 117 | 11.5 |
| slowlowres_1p08V_125C | 20 | 324 | 42.6 | 84.6 | 137 | 10.0 |

#### ucml_mux2 beside sg13g2_mux2_1

| corner | load (fF) | ucml_mux2 (uW) | sg13g2_mux2_1 at 1 Gb/s (uW) | sg13g2_mux2_1 at 2 Gb/s (uW) | sg13g2_mux2_1 at 4 Gb/s (uW) | cross-over (Gb/s) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 5 | 378 | 17.2 | 34.3 | 67.5 | 22.6 |
| typ_1p20V_25C | 20 | 378 | 28.2 | 56.4 | 110 | 13.9 |
| slow_1p08V_125C | 5 | 337 | 14.0 | 27.9 | 53.2 | 25.8 |
| slow_1p08V_125C | 20 | 337 | 22.9 | 45.6 | 70.4 | 21.3 |
| slowlowres_1p08V_125C | 5 | 338 | 14.0 | 27.9 | 53.2 | 25.9 |
| slowlowres_1p08V_125C | 20 | 338 | 22.9 | 45.6 | 70.4 | 21.3 |

### Serial rate of the muxes

Both muxes are driven by ideal ramps with one buffer of their own library on the output, and every bit of both is judged alike, by its sign and the same share of its own static amplitude at the bit centre.

| corner | ucml_mux2 (Gb/s) | sg13g2_mux2_1 (Gb/s) | ratio |
|---|---|---|---|
| typ_1p20V_25C | 5.67 | 8.11 | 0.700 |
| slow_1p08V_125C | 5.32 | 5.31 | 1.00 |
| slowlowres_1p08V_125C | 5.72 | 5.24 | 1.09 |

## Rows of the specification

Every figure above that is not from the Liberty comes from one row of `signoff/ucml.toml` or its locked part. A row that holds no value in the run's spec tables is written as not measured.

| row | unit | measures |
|---|---|---|
| buf_x1_swing | mV | single-ended output swing of ucml_buf_x1, least over its states |
| buf_x1_tail_current | uA | tail current of each stage of ucml_buf_x1 |
| buf_x1_toggle | Gb/s | highest listed rate at which ucml_buf_x1, driven by and loaded with ucml_buf_x1, keeps half the legal window at every bit centre |
| kit_ucml_buf_x1_power | uW | static supply power of ucml_buf_x1, its own tail at the operating point |
| buf_x1_swing_ratio |  | swing of ucml_buf_x1 over Itail x RL of the same corner, least over its states |
| buf_x1_delay | ps | ucml_buf_x1 delay, driven by ucml_buf_x1, fan-out of one ucml_buf_x1, worst edge |
| latch_swing | mV | single-ended output swing of ucml_latch, least over its states |
| latch_tail_current | uA | tail current of each stage of ucml_latch |
| latch_toggle | Gb/s | highest listed rate at which ucml_latch, clocked once a bit and driven by and loaded with ucml_buf_x1, keeps half the legal window at every bit centre |
| kit_ucml_latch_power | uW | static supply power of ucml_latch, its own tail at the operating point |
| latch_swing_ratio |  | swing of ucml_latch over Itail x RL of the same corner, least over its states |
| latch_held | mV | ucml_latch holding with D opposite, inputs at the weakest legal levels |
| latch_hold_margin | ps | least CLK-to-Q delay of ucml_latch less its latest hardened hold, both from the Liberty of the corner |
| mux2_swing | mV | single-ended output swing of ucml_mux2, least over its states |
| mux2_tail_current | uA | tail current of each stage of ucml_mux2 |
| mux2_rate | Gb/s | ucml_mux2 data rate with a half-rate clock on S selecting on both edges |
| kit_ucml_mux2_power | uW | static supply power of ucml_mux2, its own tail at the operating point |
| mux2_swing_ratio |  | swing of ucml_mux2 over Itail x RL of the same corner, least over its states |
| kit_ucml_buf_x1_delay | ps | ucml_buf_x1 A to Y, worst edge, 30 ps ramps, cload on each output |
| kit_sg13g2_buf_1_delay | ps | sg13g2_buf_1 A to X, worst edge, 30 ps ramps, cload on the output |
| kit_buf_x1_delay |  | ucml_buf_x1 A to Y over sg13g2_buf_1 A to X, worst edges, 30 ps ramps |
| kit_ucml_latch_delay | ps | ucml_latch CLK to Q, worst edge, 30 ps ramps, cload on each output |
| kit_sg13g2_dlhq_1_delay | ps | sg13g2_dlhq_1 GATE to Q, worst edge, 30 ps ramps, cload on the output |
| kit_latch_delay |  | ucml_latch CLK to Q over sg13g2_dlhq_1 GATE to Q, worst edges, 30 ps ramps |
| kit_ucml_mux2_data_delay | ps | ucml_mux2 A0 to Y, worst edge, 30 ps ramps, cload on each output |
| kit_sg13g2_mux2_1_data_delay | ps | sg13g2_mux2_1 A0 to X, worst edge, 30 ps ramps, cload on the output |
| kit_mux2_data_delay |  | ucml_mux2 A0 to Y over sg13g2_mux2_1 A0 to X, worst edges, 30 ps ramps |
| kit_ucml_mux2_select_delay | ps | ucml_mux2 S to Y, worst edge, 30 ps ramps, cload on each output |
| kit_sg13g2_mux2_1_select_delay | ps | sg13g2_mux2_1 S to X, worst edge, 30 ps ramps, cload on the output |
| kit_mux2_select_delay |  | ucml_mux2 S to Y over sg13g2_mux2_1 S to X, worst edges, 30 ps ramps |
| kit_ucml_mux2_rate | Gb/s | ucml_mux2 serial rate, ideal ramps, one ucml_buf_x1 on the output, the kit comparison's judge |
| kit_sg13g2_mux2_1_rate | Gb/s | sg13g2_mux2_1 serial rate, ideal ramps, one sg13g2_buf_1 on the output, the kit comparison's judge |
| kit_mux2_rate |  | ucml_mux2 serial rate over sg13g2_mux2_1 serial rate, ideal ramps, one own buffer on each output, each bit judged by sign and the same share of its static amplitude |
| kit_sg13g2_buf_1_power_1 | uW | supply power of sg13g2_buf_1 with every output bit toggling at 1 Gb/s |
| kit_sg13g2_buf_1_power_2 | uW | supply power of sg13g2_buf_1 with every output bit toggling at 2 Gb/s |
| kit_sg13g2_buf_1_power_4 | uW | supply power of sg13g2_buf_1 with every output bit toggling at 4 Gb/s |
| kit_buf_x1_crossover | Gb/s | rate at which the straight line through the supply power of sg13g2_buf_1 at 1, 2 and 4 Gb/s reaches that of ucml_buf_x1 |
| kit_sg13g2_dlhq_1_power_1 | uW | supply power of sg13g2_dlhq_1 with every output bit toggling at 1 GHz |
| kit_sg13g2_dlhq_1_power_2 | uW | supply power of sg13g2_dlhq_1 with every output bit toggling at 2 GHz |
| kit_sg13g2_dlhq_1_power_4 | uW | supply power of sg13g2_dlhq_1 with every output bit toggling at 4 GHz |
| kit_latch_crossover | GHz | rate at which the straight line through the supply power of sg13g2_dlhq_1 at 1, 2 and 4 GHz reaches that of ucml_latch |
| kit_sg13g2_mux2_1_power_1 | uW | supply power of sg13g2_mux2_1 with every output bit toggling at 1 Gb/s |
| kit_sg13g2_mux2_1_power_2 | uW | supply power of sg13g2_mux2_1 with every output bit toggling at 2 Gb/s |
| kit_sg13g2_mux2_1_power_4 | uW | supply power of sg13g2_mux2_1 with every output bit toggling at 4 Gb/s |
| kit_mux2_crossover | Gb/s | rate at which the straight line through the supply power of sg13g2_mux2_1 at 1, 2 and 4 Gb/s reaches that of ucml_mux2 |
| bias_vbn | V | VBN with 50 uA into IREF |
| bias_tail_current | uA | current of a mirrored x1 tail with 50 uA into IREF |
