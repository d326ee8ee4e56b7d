# Latch sizing

This file is written by `python -m ucml.latch_study`, which `make latch-study` runs, at commit 22dc6e9 with uncommitted changes. That run took 22.2 minutes on 4 cores (87 core-minutes).

## Design of the study

Each variant of ucml_latch is drawn by the two-level generator under its own folder in `build/latch_study/`, with a CDL written from the same sizes, and extracted with `signoff extract`, whose match against that CDL must pass. The benches run on the extracted variant beside the main build's ucml_bias, ucml_buf_x1 and sg13g2_dlhq_1, with the kit's models at every locked corner.

| figure | how it is measured |
|---|---|
| divide-by-two | Two latches in a ring, the second one's outputs fed back crossed to the first one's D, clocked in opposite phases from an ideal clock (30 ps ramps at the legal levels) through one ucml_buf_x1 for both latch clocks (shared) or one for each (each). After 12 input periods of settling, 16 output half-cycles are sampled at their centres, which must alternate in sign with at least 160 mV each. The scan starts at 3.5 GHz and climbs in 0.25 GHz steps while it passes, or steps down while it fails. The rate is the highest passing step below the lowest failing one. |
| hardened hold | The characteriser's hardened hold, at the four corners of the hold slew grid (data and clock slews of 10 and 320 ps) and at 30/30 ps, for D rising and falling. The latest of all five points is kept. |
| least CLK to Q | The characteriser's CLK to Q decks at every clock slew of the delay tables (10 to 400 ps) with 5 fF on each output, least over slews, edges and outputs. |
| hold margin | Least CLK to Q less the latest hardened hold, as `latch_hold_margin` takes them from the Liberty of the corner. |
| least charge | The upset study's strike bisected on Q and Q_N in both stored states, 0.5 ns after the closing edge, from 1 to 1000 fC in 8 steps. D turns 0.5 ns after the edge, at the strike. |
| held, tail | `benches/latch.sp` with its header and includes written by the study. The tail current is given as the least and greatest over the bench's four states. |
| kit delay | The latch part of the kit bench: ucml_latch CLK to Q over sg13g2_dlhq_1 GATE to Q, worst edges, 30 ps ramps, 5 and 20 fF on each output. |

Storage at the hardened hold is met when the hardened hold was found at every measured point, where by its definition a 30 fC strike 20 ps after the closing edge does not upset the latch, and the least charge 0.5 ns into the hold phase lies above 30 fC. A latch that is still upset with D turning at the end of the hardened hold's search has its hold beyond that end, which misses both hold rows. The divide-by-two row is judged with one buffer for each latch clock, as ucml_dff is built.

## Variants

| variant | clock pair, CLK and CLK_N halves | data pair | hold pair | note |
|---|---|---|---|---|
| drawn | 15 um (6 x 2.5) and 20 um (8 x 2.5) | 10 um (4 x 2.5) | 15 um (6 x 2.5) | the committed ucml_latch |
| first | 15 um (6 x 2.5) | 15 um (6 x 2.5) | 20 um (8 x 2.5) | ucml_latch as first drawn, before this study |
| d10_h10 | 15 um (6 x 2.5) | 10 um (4 x 2.5) | 10 um (4 x 2.5) | data and hold pairs narrowed to 10 um |
| d10_h12p5 | 15 um (6 x 2.5) | 10 um (4 x 2.5) | 12.5 um (5 x 2.5) | 10 um data pair, 12.5 um hold pair |
| d10_h15 | 15 um (6 x 2.5) | 10 um (4 x 2.5) | 15 um (6 x 2.5) | 10 um data pair, 15 um hold pair |
| d10_h20 | 15 um (6 x 2.5) | 10 um (4 x 2.5) | 20 um (8 x 2.5) | 10 um data pair, hold pair of the first latch |
| clock_asym | 15 um (6 x 2.5) and 20 um (8 x 2.5) | 10 um (4 x 2.5) | 15 um (6 x 2.5) | hold-side clock half wider than the data side |
| clock_wide | 20 um (8 x 2.5) | 10 um (4 x 2.5) | 15 um (6 x 2.5) | 20 um clock pair, meant for a clock buffer of its own |

Widths are per half, in um, with fingers x finger width in parentheses.

## Results at typ_1p20V_25C

| variant | divide-by-two shared (GHz) | each (GHz) | latest hardened hold (ps) | hardened hold at 30/30 ps (ps) | least CLK to Q (ps) | hold margin (ps) | least charge | held (mV) | tail (uA) | kit delay 5 fF | kit delay 20 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 4.25 | 4.50 | +124.0 | +27.0 | 85.7 | -38.3 | 54.2 fC | 465 | 307 to 312 | 0.580 | 0.561 |
| first | 4.00 | 4.25 | +89.0 | -2.0 | 91.6 | 2.6 | 67.3 fC | 464 | 310 to 312 | 0.679 | 0.644 |
| d10_h10 | 6.00 | 6.25 | > +192.0 | +115.0 | 27.7 | < -164.3 | 46.1 fC | 457 | 307 to 307 | 0.453 | 0.452 |
| d10_h12p5 | 5.25 | 5.50 | +162.0 | +53.0 | 48.5 | -113.5 | 51.4 fC | 460 | 307 to 309 | 0.513 | 0.504 |
| d10_h15 | 4.75 | 5.00 | +136.0 | +27.0 | 62.4 | -73.6 | 55.7 fC | 462 | 307 to 310 | 0.562 | 0.546 |
| d10_h20 | 4.00 | 4.25 | +90.0 | -2.0 | 87.0 | -3.0 | 63.8 fC | 465 | 307 to 312 | 0.659 | 0.628 |
| clock_asym | 4.25 | 4.50 | +124.0 | +27.0 | 85.7 | -38.3 | 54.2 fC | 465 | 307 to 312 | 0.580 | 0.561 |
| clock_wide | 4.50 | 5.00 | +143.0 | +38.0 | 65.5 | -77.5 | 54.2 fC | 465 | 308 to 312 | 0.604 | 0.580 |

## Results at slow_1p08V_125C

| variant | divide-by-two shared (GHz) | each (GHz) | latest hardened hold (ps) | hardened hold at 30/30 ps (ps) | least CLK to Q (ps) | hold margin (ps) | least charge | held (mV) | tail (uA) | kit delay 5 fF | kit delay 20 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 4.00 | 4.25 | +148.0 | +44.0 | 87.8 | -60.2 | 54.2 fC | 508 | 300 to 307 | 0.396 | 0.381 |
| first | 3.50 | 3.75 | +108.0 | +4.0 | 96.9 | -11.1 | 65.5 fC | 506 | 304 to 307 | 0.461 | 0.435 |
| d10_h10 | 5.50 | 5.75 | > +192.0 | +186.0 | 17.1 | < -174.9 | 44.9 fC | 496 | 300 to 301 | 0.295 | 0.294 |
| d10_h12p5 | 4.75 | 5.00 | +190.0 | +109.0 | 44.9 | -145.1 | 50.0 fC | 500 | 300 to 303 | 0.343 | 0.335 |
| d10_h15 | 4.25 | 4.50 | +161.0 | +52.0 | 62.4 | -98.6 | 54.2 fC | 503 | 300 to 305 | 0.380 | 0.367 |
| d10_h20 | 3.50 | 3.75 | +111.0 | +7.0 | 91.6 | -19.4 | 63.8 fC | 507 | 300 to 307 | 0.451 | 0.428 |
| clock_asym | 4.00 | 4.25 | +148.0 | +44.0 | 87.8 | -60.2 | 54.2 fC | 508 | 300 to 307 | 0.396 | 0.381 |
| clock_wide | 4.25 | 4.50 | +170.0 | +68.0 | 65.0 | -105.0 | 52.8 fC | 507 | 302 to 307 | 0.405 | 0.388 |

## Results at slowlowres_1p08V_125C

| variant | divide-by-two shared (GHz) | each (GHz) | latest hardened hold (ps) | hardened hold at 30/30 ps (ps) | least CLK to Q (ps) | hold margin (ps) | least charge | held (mV) | tail (uA) | kit delay 5 fF | kit delay 20 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 4.25 | 4.50 | +163.0 | +66.0 | 73.6 | -89.4 | 46.1 fC | 419 | 302 to 308 | 0.355 | 0.340 |
| first | 3.75 | 4.00 | +122.0 | +21.0 | 79.2 | -42.8 | 57.3 fC | 418 | 305 to 308 | 0.409 | 0.384 |
| d10_h10 | 5.50 | 5.75 | > +192.0 | > +192.0 | 5.0 | < -187.0 | 35.2 fC | 404 | 301 to 302 | 0.267 | 0.264 |
| d10_h12p5 | 5.00 | 5.25 | > +192.0 | +122.0 | 30.6 | < -161.4 | 41.4 fC | 411 | 301 to 304 | 0.308 | 0.300 |
| d10_h15 | 4.50 | 4.75 | +174.0 | +73.0 | 47.3 | -126.7 | 46.1 fC | 415 | 301 to 306 | 0.340 | 0.327 |
| d10_h20 | 3.75 | 4.00 | +125.0 | +23.0 | 74.5 | -50.5 | 54.2 fC | 419 | 301 to 308 | 0.400 | 0.378 |
| clock_asym | 4.25 | 4.50 | +163.0 | +66.0 | 73.6 | -89.4 | 46.1 fC | 419 | 302 to 308 | 0.355 | 0.340 |
| clock_wide | 4.50 | 4.75 | +180.0 | +84.0 | 51.8 | -128.2 | 44.9 fC | 418 | 304 to 308 | 0.365 | 0.348 |

## Rows

A row is met when it holds at every corner of the run. Where it does not, the corners that miss it are named.

| variant | storage at the hardened hold | hold margin of at least 20 ps (`latch_hold_margin`) | divide-by-two at 4 GHz | kit delay ratio of at most 0.7 (`kit_latch_delay`) | held differential of at least 320 mV (`latch.held_mv`) | tail current of 270 to 330 uA | rows met |
|---|---|---|---|---|---|---|---|
| drawn | met | missed at typ, slow, slowlowres | met | met | met | met | 5 |
| first | met | missed at typ, slow, slowlowres | missed at slow | met | met | met | 4 |
| d10_h10 | missed at typ, slow, slowlowres | missed at typ, slow, slowlowres | met | met | met | met | 4 |
| d10_h12p5 | missed at slowlowres | missed at typ, slow, slowlowres | met | met | met | met | 4 |
| d10_h15 | met | missed at typ, slow, slowlowres | met | met | met | met | 5 |
| d10_h20 | met | missed at typ, slow, slowlowres | missed at slow | met | met | met | 4 |
| clock_asym | met | missed at typ, slow, slowlowres | met | met | met | met | 5 |
| clock_wide | met | missed at typ, slow, slowlowres | met | met | met | met | 5 |

## Choice

The variant that meets the most rows at every corner is chosen. On a tie the drawn latch is kept, and between other tied variants the one with the larger least hold margin is taken.

The chosen variant is **drawn**. It meets 5 of the 6 rows at every corner, as d10_h15, clock_asym and clock_wide do, and the drawn latch is kept on a tie. It misses the hold margin of at least 20 ps (`latch_hold_margin`). Its least hold margin is -89.4 ps and its lowest divide-by-two rate with a buffer for each clock is 4.25 GHz.

## Rows that no variant meets

No variant meets the hold margin of at least 20 ps (`latch_hold_margin`) at every corner.

## Notes

A buffer for each latch clock gains between 1 and 2 steps of 0.25 GHz over one shared buffer, the most for clock_wide at typ_1p20V_25C.

Wherever the hardened hold was found at every point, its latest lies at a clock slew of 320 ps. The least CLK to Q lies at a clock slew of 400 ps.

The clock_asym variant has the sizes of the drawn latch, so its figures repeat those of drawn.

The d10_h20 variant, an 8-finger hold pair beside a 4-finger data pair, leaves the data-side lower drain no free track straight up to its upper pair. The two-level generator carries that drain along its row to a track under the data pair's common source.
