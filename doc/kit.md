# Beside the kit's cells

The `kit` bench (`benches/kit.sp`, with its post script `benches/kit.py`) places each ucml cell beside its kit counterpart in one deck, on the extracted netlists of both, at every locked corner. It measures the figures of the `kit_*` rows of the specification, and the toggle rates and supply powers of the datasheet. The figures of the current build are in `doc/datasheet.md`.

| ucml cell and arc | kit cell and arc |
|---|---|
| ucml_buf_x1 A to Y | sg13g2_buf_1 A to X |
| ucml_latch CLK to Q | sg13g2_dlhq_1 GATE to Q |
| ucml_mux2 A0 to Y | sg13g2_mux2_1 A0 to X |
| ucml_mux2 S to Y | sg13g2_mux2_1 S to X |

You run it on its own with `signoff sim signoff/ucml.toml kit`, or at one corner with `--corner typ_1p20V_25C`.

## Drive and load

Every input of both cells follows one source per logical input, a fraction F of the way from low to high. A ucml pin sits at `lo + F (hi - lo)` between the legal levels and its partner at `hi - F (hi - lo)`, and a kit pin at `F vdd`. Both therefore see the same ramp, 30 ps from 20% to 80% (the deck parameter `tramp`), and both cross the middle of their input range where F crosses 0.5. The ucml cells take `VBN` from one ucml_bias with 50 uA into `IREF`, as in the other benches.

The delay rows sweep the deck parameter `cload` over 5 fF and 20 fF with `at`, and each output gets that capacitance: both pins of a ucml pair and the one output of a kit cell. The rate rows set no `cload`. The deck tests `cload` in a `.if`, so a run with a load measures delays and power, and the run without one measures rates.

## Delays

Edges are 2 ns apart, because the bias filter of the ucml cells has not recovered 1 ns after an edge (see the characterisation guide). Each delay runs from the middle of the input ramp to the output's crossing of the middle of its own swing. For a ucml pair that is the common level of the pair at rest, taken from the operating point, and both pins are timed on every edge. A kit output is timed at half the supply. The mux data path is timed with A1 = 0 and with A1 = 1, and the select path with both data settings, so every side state of the Liberty is covered.

The figure of each cell is its slowest single pin over all its edges and states. The crossing of the pair's difference, where the next CML stage switches, lies between the rising and the falling pin, so timing the slower pin keeps the ratios from favouring the ucml cells, and it matches the Liberty that timing tools read.

## Power

After the delay edges, each cell runs eight bits at 1, 2 and 4 Gb/s, with every output bit toggling. The buffer's input toggles every bit, the mux's S toggles every bit with A0 = 1 and A1 = 0, and the latch is clocked once a bit (1, 2 and 4 GHz) with D toggling in the middle of every hold. The supply current is averaged over three whole cycles, from the middle of the second bit. Before the next run starts, the output must have crossed once for every toggling bit, eight times, or seven for the latch, whose first D change waits for the second clock. Otherwise its cell did not toggle every bit. A kit cell's power at such a rate is left out with a note, and the cross-over takes the other rates, while a ucml cell that misses a bit at 4 Gb/s stops the run. A ucml cell's power is the current of its own VSS source times VDD at the operating point, which is its static tail and leaves out the shared ucml_bias. While it toggles at 1, 2 and 4 Gb/s it must draw within 5% of that, or the run stops. A kit cell's power is the current of its own VDD source times VDD, and the power into its inputs belongs to the driving cell.

The cross-over is the rate at which the least-squares line through the kit cell's three powers reaches the ucml cell's static power. It lies well above the rates at which the kit cells were run, so it is an extrapolation and not a measured point.

## Serial rate and toggle rate

The rate run uses the bit stream of the mux2 bench (`benches/stream.inc`) at each listed rate of the deck, from 2 to 16 Gb/s. Both muxes are driven from the ideal fractions, ucml_mux2 with one ucml_buf_x1 on its output and sg13g2_mux2_1 with one sg13g2_buf_1. Each bit is sampled at its centre by the judge of the mux2 bench (`benches/bitstream.py`), and both muxes are judged alike. The share is 160 mV, half the legal window, over the static differential of ucml_mux2 at the corner, taken from two operating points. A ucml bit must reach that share of its own static amplitude around its own centre, and a kit bit the same share of half its static swing around the middle of it. The serial rate of each mux is where its least bit meets the share, on a log scale between the last passing and the first failing listed rate. `kit_mux2_rate` is the ratio of the two.

The toggle rates of ucml_buf_x1 and ucml_latch come from the same runs. Each is driven through a ucml_buf_x1 at the legal levels and loaded with one ucml_buf_x1, and its difference must keep 160 mV at every bit centre. The latch is clocked once a bit and is transparent in the middle half of each slot, while its data changes at the start of the next. The toggle rate is the highest listed rate below the first failing one, as in the mux2 bench, so a cell that passes every listed rate is given as the highest one, with a note in the run log.

## Second simulations

`tests/test_kit_sim.py` runs the delay part of the deck at 18.6 ps and 23.4 fF, a point of the kit's own tables, at the typical and slow corners:

| check | tolerance | seen at 9aadb1e |
|---|---|---|
| every kit edge against the kit's Liberty, and rise and fall in the same order | 10% | within 7% |
| every ucml pin edge against the project's Liberty, over the mux's side states | 10% | within 2% |
| sg13g2_buf_1 power at 4 Gb/s against its Liberty's internal power plus the load's CV2 | 20% | 90.3 uW against 91.8 uW |

`tests/test_kit.py` feeds single-pole outputs through the rate judge. Two equal time constants read a ratio of 1.0, and time constants of 100 ps and 200 ps read about 2.0.

## Cost

The bench makes nine runs in a full `signoff run`, two delay runs and one rate run at each corner. A delay run simulates 40 ns, and a rate run makes eleven transients of 42 bits. In a run of `signoff sim signoff/ucml.toml kit` at 593a2c6, with nothing else running, the whole bench took 141 s on 8 cores and 7.8 CPU-minutes, with signoff's own set-up, against the 8 core-minutes that the CI budget gives it.
