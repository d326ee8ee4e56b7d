| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current of a mirrored x1 tail with 50 uA into IREF | at least 270, at most 330 | 301.2 | uA | typ_1p20V_25C | 301.2 | 301.2 | met |
| single-ended output swing of ucml_buf_x1, least over its states | at least 320 | 452.1 | mV | typ_1p20V_25C | 452.1 | 455.3 | met |
| swing of ucml_buf_x1 over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_buf_x1 | at least 270, at most 330 | 296.4 | uA | typ_1p20V_25C | 296.4 | 302.8 | met |
| single-ended output swing of ucml_buf_x2, least over its states | at least 320 |  | mV |  |  |  | not measured |
| swing of ucml_buf_x2 over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_buf_x2 | at least 540, at most 660 |  | uA |  |  |  | not measured |
| single-ended output swing of ucml_buf_x4, least over its states | at least 320 |  | mV |  |  |  | not measured |
| swing of ucml_buf_x4 over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_buf_x4 | at least 1080, at most 1320 |  | uA |  |  |  | not measured |
| single-ended output swing of ucml_latch, least over its states | at least 320 | 447.6 | mV | typ_1p20V_25C | 447.6 | 450.2 | met |
| swing of ucml_latch over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_latch | at least 270, at most 330 | 297.1 | uA | typ_1p20V_25C | 297.1 | 301.9 | met |
| single-ended output swing of ucml_dff, least over its states | at least 320 |  | mV |  |  |  | not measured |
| swing of ucml_dff over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_dff | at least 270, at most 330 |  | uA |  |  |  | not measured |
| single-ended output swing of ucml_mux2, least over its states | at least 320 | 449.9 | mV | typ_1p20V_25C | 449.9 | 451.4 | met |
| swing of ucml_mux2 over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_mux2 | at least 270, at most 330 | 303.6 | uA | typ_1p20V_25C | 298.3 | 303.6 | met |
| single-ended output swing of ucml_xor2, least over its states | at least 320 |  | mV |  |  |  | not measured |
| swing of ucml_xor2 over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_xor2 | at least 270, at most 330 |  | uA |  |  |  | not measured |
| single-ended output swing of ucml_and2, least over its states | at least 320 |  | mV |  |  |  | not measured |
| swing of ucml_and2 over Itail x RL of the same corner, least over its states | at least 0.95 |  |  |  |  |  | not measured |
| tail current of each stage of ucml_and2 | at least 270, at most 330 |  | uA |  |  |  | not measured |
| ucml_buf_x1 delay, driven by ucml_buf_x1, fan-out of one ucml_buf_x1, worst edge | at most 45 |  | ps |  |  |  | not measured |
| ucml_latch holding with D opposite, inputs at the weakest legal levels | at least 320 |  | mV |  |  |  | not measured |
| ucml_mux2 data rate with a half-rate clock on S selecting on both edges | at least 4 | 6.4 | Gb/s | slow_1p08V_125C | 6.4 | 8 | met |
| ucml_mux2 data rate, stretch | at least 6 |  | Gb/s |  |  |  | not measured (stretch) |
| highest input clock of a ucml_dff divide-by-two | at least 4 |  | GHz |  |  |  | not measured |
| highest input clock of a ucml_dff divide-by-two, stretch | at least 6 |  | GHz |  |  |  | not measured (stretch) |
| ucml_latch CLK to Q over sg13g2_dlhq_1 GATE to Q, worst edges, 30 ps ramps | at most 0.7 | 0.62832 |  | typ_1p20V_25C cload=5f | 0.62832 | 0.62832 | met |
| ucml_mux2 A0 to Y over sg13g2_mux2_1 A0 to X, worst edges, 30 ps ramps | at most 0.7 | 0.51584 |  | typ_1p20V_25C cload=5f | 0.51584 | 0.51584 | met |
| ucml_mux2 S to Y over sg13g2_mux2_1 S to X, worst edges, 30 ps ramps | at most 1 | 1.0444 |  | typ_1p20V_25C cload=5f | 1.0444 | 1.0444 | missed (stretch) |
| ucml_mux2 serial rate over sg13g2_mux2_1 serial rate, ideal ramps, one own buffer on each output, each bit judged by sign and the same share of its static amplitude | at least 1 | 1.3333 |  | typ_1p20V_25C | 1.3333 | 1.3333 | met (stretch) |
| ucml_latch CLK to Q over sg13g2_dlhq_1 GATE to Q, stretch | at most 0.5 |  |  |  |  |  | not measured (stretch) |
| ucml_mux2 S to Y over sg13g2_mux2_1 S to X, stretch | at most 0.7 |  |  |  |  |  | not measured (stretch) |
| ucml_mux2 serial rate over sg13g2_mux2_1 serial rate, stretch | at least 1.5 |  |  |  |  |  | not measured (stretch) |
| struck nets of the library's cells whose critical charge lies above 30 fC | at least 80 |  | % |  |  |  | not measured |
| storage nets of ucml_latch and ucml_dff upset by a 30 fC strike in any state, clock phase or strike time | at most 0 |  |  |  |  |  | not measured |
| serial bits that differ from the written word pattern, from either divider state | at most 0 |  |  |  |  |  | not measured |
| tail current of the stage farthest from ucml_bias | at least 270, at most 330 |  | uA |  |  |  | not measured |
| output swing of the stage farthest from ucml_bias | at least 320 |  | mV |  |  |  | not measured |
| VBN with 50 uA into IREF | at least 0.3, at most 0.7 | 0.523 | V | typ_1p20V_25C | 0.523 | 0.523 | met |
| mirrored x1 tail from -40 C to 125 C at 1.08 V | at least 270, at most 330 |  | uA |  |  |  | not measured |
| mirrored x1 tail with its VSS 5 mV above the bias cell's, the rail drop budget of a 4:1 slice | at least 270, at most 330 |  | uA |  |  |  | not measured |
| mirrored x1 tail 5 mV above the bias cell's VSS, from -40 C to 125 C at 1.08 V | at least 270, at most 330 |  | uA |  |  |  | not measured |
| loss of a ucml_buf_x1 differential output under a 30 fC strike on IREF | at most 10 |  | % |  |  |  | not measured |
| loss of a ucml_buf_x1 differential output under a 30 fC strike on the replica node of ucml_bias | at most 10 |  | % |  |  |  | not measured |
| current of the VDD source on a ucml_tap, with VBN at 0.5 V, at VDD and at 0 | at most 1 |  | nA |  |  |  | not measured |
| current of the VSS source on a ucml_tap, with VBN at 0.5 V, at VDD and at 0 | at most 1 |  | nA |  |  |  | not measured |
| current of the VBN source on a ucml_tap, with VBN at 0.5 V, at VDD and at 0 | at most 1 |  | nA |  |  |  | not measured |
| capacitance that a ucml_tap adds to VBN, at most 1% of the 111 fF that one x1 tail puts there (extracted ucml_buf_x1, least over the corners), and at least half of the 0.121 fF that the kit's extraction rules give for the full track | at least 0.06, at most 1 |  | fF |  |  |  | not measured |
| least CLK-to-Q delay of ucml_latch less its latest hardened hold, both from the Liberty of the corner | at least 20 |  | ps |  |  |  | not measured |
| ucml_latch keeps its state with D turning opposite at the stated hold, data and clock slews of 70 ps | at least 1 |  |  |  |  |  | not measured |
| ucml_latch keeps its state with D at the stated hold and a 30 fC strike on either output 20 ps after the closing edge | at least 1 |  |  |  |  |  | not measured |
| ucml_latch loses its state with D turning 10 ps before the stated hold, struck or not | at least 1 |  |  |  |  |  | not measured |
| ucml_buf_x1 A to Y over sg13g2_buf_1 A to X, worst edges, 30 ps ramps | no limit | 0.31602 |  | typ_1p20V_25C cload=5f | 0.31602 | 0.31602 | measured (stretch) |
| ucml_buf_x1 A to Y, worst edge, 30 ps ramps, cload on each output | no limit | 21.3 | ps | typ_1p20V_25C cload=5f | 21.3 | 39.938 | measured (stretch) |
| sg13g2_buf_1 A to X, worst edge, 30 ps ramps, cload on the output | no limit | 67.4 | ps | typ_1p20V_25C cload=5f | 67.4 | 126.38 | measured (stretch) |
| ucml_latch CLK to Q, worst edge, 30 ps ramps, cload on each output | no limit | 85.2 | ps | typ_1p20V_25C cload=5f | 85.2 | 159.75 | measured (stretch) |
| sg13g2_dlhq_1 GATE to Q, worst edge, 30 ps ramps, cload on the output | no limit | 135.6 | ps | typ_1p20V_25C cload=5f | 135.6 | 254.25 | measured (stretch) |
| ucml_mux2 A0 to Y, worst edge, 30 ps ramps, cload on each output | no limit | 40.7 | ps | typ_1p20V_25C cload=5f | 40.7 | 76.312 | measured (stretch) |
| sg13g2_mux2_1 A0 to X, worst edge, 30 ps ramps, cload on the output | no limit | 78.9 | ps | typ_1p20V_25C cload=5f | 78.9 | 147.94 | measured (stretch) |
| ucml_mux2 S to Y, worst edge, 30 ps ramps, cload on each output | no limit | 75.3 | ps | typ_1p20V_25C cload=5f | 75.3 | 141.19 | measured (stretch) |
| sg13g2_mux2_1 S to X, worst edge, 30 ps ramps, cload on the output | no limit | 72.1 | ps | typ_1p20V_25C cload=5f | 72.1 | 135.19 | measured (stretch) |
| static supply power of ucml_buf_x1, its own tail at the operating point | no limit | 372.5 | uW | typ_1p20V_25C cload=5f | 335.25 | 372.5 | measured (stretch) |
| supply power of sg13g2_buf_1 with every output bit toggling at 1 Gb/s | no limit | 3.12 | uW | typ_1p20V_25C cload=5f | 3.12 | 4.68 | measured (stretch) |
| supply power of sg13g2_buf_1 with every output bit toggling at 2 Gb/s | no limit | 6.27 | uW | typ_1p20V_25C cload=5f | 6.27 | 9.405 | measured (stretch) |
| supply power of sg13g2_buf_1 with every output bit toggling at 4 Gb/s | no limit | 12.6 | uW | typ_1p20V_25C cload=5f | 12.6 | 18.9 | measured (stretch) |
| rate at which the straight line through the supply power of sg13g2_buf_1 at 1, 2 and 4 Gb/s reaches that of ucml_buf_x1 | no limit | 118 | Gb/s | typ_1p20V_25C cload=5f | 94.4 | 118 | measured (stretch) |
| static supply power of ucml_latch, its own tail at the operating point | no limit | 371.8 | uW | typ_1p20V_25C cload=5f | 334.62 | 371.8 | measured (stretch) |
| supply power of sg13g2_dlhq_1 with every output bit toggling at 1 GHz | no limit | 8.41 | uW | typ_1p20V_25C cload=5f | 8.41 | 12.615 | measured (stretch) |
| supply power of sg13g2_dlhq_1 with every output bit toggling at 2 GHz | no limit | 16.9 | uW | typ_1p20V_25C cload=5f | 16.9 | 25.35 | measured (stretch) |
| supply power of sg13g2_dlhq_1 with every output bit toggling at 4 GHz | no limit | 33.7 | uW | typ_1p20V_25C cload=5f | 33.7 | 50.55 | measured (stretch) |
| rate at which the straight line through the supply power of sg13g2_dlhq_1 at 1, 2 and 4 GHz reaches that of ucml_latch | no limit | 44.2 | GHz | typ_1p20V_25C cload=5f | 35.36 | 44.2 | measured (stretch) |
| static supply power of ucml_mux2, its own tail at the operating point | no limit | 373.1 | uW | typ_1p20V_25C cload=5f | 335.79 | 373.1 | measured (stretch) |
| supply power of sg13g2_mux2_1 with every output bit toggling at 1 Gb/s | no limit | 5.05 | uW | typ_1p20V_25C cload=5f | 5.05 | 7.575 | measured (stretch) |
| supply power of sg13g2_mux2_1 with every output bit toggling at 2 Gb/s | no limit | 10.2 | uW | typ_1p20V_25C cload=5f | 10.2 | 15.3 | measured (stretch) |
| supply power of sg13g2_mux2_1 with every output bit toggling at 4 Gb/s | no limit | 20.3 | uW | typ_1p20V_25C cload=5f | 20.3 | 30.45 | measured (stretch) |
| rate at which the straight line through the supply power of sg13g2_mux2_1 at 1, 2 and 4 Gb/s reaches that of ucml_mux2 | no limit |  | Gb/s |  |  |  | not measured (stretch) |
| ucml_mux2 serial rate, ideal ramps, one ucml_buf_x1 on the output, the kit comparison's judge | no limit | 8 | Gb/s | typ_1p20V_25C | 6.4 | 8 | measured (stretch) |
| sg13g2_mux2_1 serial rate, ideal ramps, one sg13g2_buf_1 on the output, the kit comparison's judge | no limit | 6 | Gb/s | typ_1p20V_25C | 4.8 | 6 | measured (stretch) |
| highest listed rate at which ucml_buf_x1, driven by and loaded with ucml_buf_x1, keeps half the legal window at every bit centre | no limit | 10 | Gb/s | typ_1p20V_25C | 8 | 10 | measured (stretch) |
| highest listed rate at which ucml_latch, clocked once a bit and driven by and loaded with ucml_buf_x1, keeps half the legal window at every bit centre | no limit | 6 | Gb/s | typ_1p20V_25C | 4.8 | 6 | measured (stretch) |
