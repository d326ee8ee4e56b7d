# Cell template and stage sizes

Every ucml cell is drawn on one template, fixed in `ucml/template.py` and recorded in `lef/ucml_site.lef`. A cell is a multiple of the 0.48 um site wide and exactly one template high. It is drawn in horizontal bands from bottom to top: the VSS rail, the tail, the lower pair, the upper pairs, the loads and the VDD rail. Every band has the same height in every cell, so abutted cells line up band by band.

## Template

| item | value |
|---|---|
| site | `ucml_site`, 0.48 um wide (the Metal2 pitch) |
| height | 23.10 um, 55 x 0.42 um (the Metal3 pitch) |
| VDD and VSS | Metal1 rails, 1.62 um wide, along the top and bottom edges |
| `VBN` | Metal3 track 11, centred 4.62 um above the bottom edge |
| differential pins | Metal2, on the tracks at x = 0.24 + j x 0.48 um |
| tallest pair finger | 3.0 um (buffer pair, mux2 data and select pairs) |

The bands come from the floorplan of the two two-level cells at the sizes below, which you can print with `.venv/bin/python -m ucml.floorplan`. The band heights were fixed from its output at commit d8fe347. Since commit 14b3af0 the floorplan takes the cell width from the generator of the drawn cells, and its output there was:

| band | ucml_mux2 holds | ucml_mux2 ring width (um) | from (um) | to (um) |
|---|---|---|---|---|
| tail | 6 bias units | 12.50 | 1.02 | 5.59 |
| lower pair | select | 13.00 | 5.96 | 11.21 |
| upper pairs | both data pairs | 26.37 | 11.57 | 16.82 |
| loads | two rppd 0.8 x 4.4 um | 2.56 | 17.93 | 22.34 |

ucml_mux2 is 26.88 um wide (56 sites), 621 um2. ucml_latch is 16.8 um wide (35 sites), 388 um2, with its data and hold pairs side by side in the upper band and the clock pair in the lower band. The first floorplan counted the gap between the two upper rings twice and gave 27.36 um and 21.12 um. The wiring between the bands runs on Metal2 over the rings and needs no width of its own (see `doc/two_level.md`).

ucml_bias holds the `VBN` filter capacitor in one ring that spans the tail, lower and upper bands on the right of the cell. The reference unit sits in the tail band, its replica device in the lower band and the gate resistor above them on the left. The template height is therefore set by the mux2 and not by the capacitor, which widens only the bias cell (41.3 um, 954 um2).

## Stage sizes

All stages are x1 stages with a 300 uA tail of six bias units and two 1.5 kOhm rppd loads. Lengths are 0.13 um unless stated.

| stage | device | width | fingers |
|---|---|---|---|
| every x1 tail | six bias units | 6 x 4 um, L = 0.5 um | 6 x 2 |
| every x1 load | rppd | 0.8 um wide, 4.4 um long | |
| ucml_buf_x1 | pair | 12 um each half | 4 x 3 um |
| ucml_latch | data pair | 10 um each half | 4 x 2.5 um |
| ucml_latch | hold pair | 15 um each half | 6 x 2.5 um |
| ucml_latch | clock pair | 15 um on the CLK half, 20 um on the CLK_N half | 6 x 2.5 um and 8 x 2.5 um |
| ucml_mux2 | each data pair | 30 um each half | 10 x 3 um |
| ucml_mux2 | select pair | 30 um each half | 10 x 3 um |
| ucml_bias | reference unit | 4 um, L = 0.5 um | 2 x 2 um |
| ucml_bias | replica | 1.2 um | 1 |
| ucml_bias | gate resistor | rppd 0.8 um wide, 4.4 um long | |
| ucml_bias | filter capacitor | 300 um, L = 1 um | 25 x 12 um |

The sizes were chosen with the schematic testbenches in `benches/schematic/` at the legal levels (inputs at VDD - 0.35 V and VDD - 0.03 V) and the three locked corners. `ucml/sizing.py` holds the drawn and planned sizes, and `cdl/` repeats the drawn ones.

### Schematic results

The tables below were printed by `python3 benches/schematic/run.py --jobs 3` (pass or fail at 30 fC) and `python3 benches/schematic/run.py --jobs 3 --bisect` (critical charges), both at commit 9f88d42. Each latch output carries 10 fF, and the buffer and mux2 drive one buffer.

| figure | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C | limit |
|---|---|---|---|---|
| buffer tail (uA) | 313.2 | 309.5 | 310.7 | 270 to 330 |
| buffer swing (mV) | 462.3 | 494.8 | 413.9 | at least 320 |
| buffer swing ratio | 0.987 | 0.963 | 0.970 | at least 0.95 |
| buffer delay, fan-out of one (ps) | 33.6 | 36.2 | 32.2 | at most 45 |
| latch tail (uA) | 307.3 to 310.2 | 302.1 to 305.4 | 303.0 to 306.2 | 270 to 330 |
| latch held, D opposite (mV) | 456.5 | 484.5 | 403.6 | at least 320 |
| latch low level below VDD (mV) | 457.7 | 495.8 | 412.1 | at least 350 |
| latch high level below VDD (mV) | 3.7 | 11.4 | 8.5 | at most 30 |
| latch swing ratio | 0.984 | 0.955 | 0.960 | at least 0.95 |
| latch CLK-to-Q (ps) | 105.8 | 115.6 | 102.0 | |
| divide-by-two, highest input clock (GHz) | 4 | 4 | 4 | at least 4 |
| mux2 tail (uA) | 315.2 | 312.2 | 313.0 | 270 to 330 |
| mux2 swing (mV) | 465.6 | 497.5 | 415.8 | at least 320 |
| mux2 swing ratio | 0.987 | 0.959 | 0.967 | at least 0.95 |
| mux2 highest data rate (Gb/s) | 7 | 7 | 7 | at least 4 |

Every struck net passed at 30 fC at every corner, in both states and, for the latch, at both strike times. The least critical charges were:

| net | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C |
|---|---|---|---|
| latch storage net (`Q` high), 20 ps into hold | 40.3 fC | 36.2 fC | 32.5 fC |
| latch storage net (`Q` high), 0.5 ns into hold | 47.4 fC | 42.6 fC | 39.2 fC |
| latch data-pair common source | 43.7 fC | 39.2 fC | 36.2 fC |
| buffer output | 38.2 fC | 38.2 fC | 37.2 fC |
| mux2 output | 48.7 fC | 47.4 fC | 46.1 fC |
| mux2 select-pair drains | 57.3 fC | 57.3 fC | 54.2 fC |
| bias `IREF`, seen at a buffer output | 469.8 fC | 873.8 fC | 632.1 fC |

The latch was first drawn with 15 um clock and data pairs and a 20 um hold pair, from the schematic runs below. The latch sizing study of `doc/latch_sizing.md`, run on extracted variants with the hardened hold, chose the sizes in the table. The rest of this section is the schematic study that set the first sizes.

The hold and clock pairs trade the storage row against the toggle row. A 15 um hold pair reached 4.5 GHz but fell to 26 fC, and every candidate with a 20 um hold pair failed at 4.25 GHz at the slow corner. The chosen latch therefore meets both rows with little margin: 32.5 fC against 30 fC, and 4 GHz with the next step of the list, 5 GHz, failing. No candidate reaches the 6 GHz toggle stretch row. The mux2 reaches 7 Gb/s, above its 6 Gb/s stretch row.

As a check of the benches, the latch of the architecture's table (20 um data and hold pairs, 10 um clock pair, 300 uA, 1.5 kOhm, 10 fF) was run at slowlowres_1p08V_125C. With the first bias cell (a plain diode mirror) it held 364.9 mV (+1.1%) and its least storage charge was 32.5 fC (-11%). With the drawn bias cell it held 394.2 mV (+9.2%, because the tail carries more current) and reached 35.2 fC (-4.1%). The held figure and the charge are never both within 5%. The early strike lands while D is still turning (D turns from 1.02 to 1.04 ns and the strike is at 1.03 ns), and the architecture's row does not state its D timing, so the gap is left open and listed in `signoff/pending`.

## Bias

The 50 uA reference enters `IREF`, passes through a replica device and reaches the reference unit, whose gate is `VBN`. The replica is a 1.2 um device with its gate on VDD, like a pair half that is fully on, and it drops the reference unit's drain to 0.29 V at slow_1p08V_125C (0.26 V at -40 C), where a plain diode would sit at 0.52 V (the `VBN` that the bias bench prints at that corner). The tails under the schematic stages sit at 0.28 to 0.38 V (the latch lowest, the mux2 highest), so the mirror ratio holds where they work. Both voltages were printed by `benches/schematic/tail_sweep.sh` at commit d60fa8c. The replica width was chosen by trying 0.7, 1.0, 1.2 and 1.5 um, in runs that were not kept, for the least tail nearest 300 uA with the greatest below 330 uA. `IREF` reaches `VBN` through the gate resistor, and the filter capacitor (gate on `VBN`, source, drain and bulk on VSS) holds `VBN` through a strike on `IREF`.

When you feed `IREF` from an ideal current source in your own testbench, set `.nodeset v(VBN)=0.5 v(IREF)=0.5`. The reference loop has no other DC path, and without a starting point the operating-point search can diverge (it did at slow_1p08V_125C).

### Temperature sweep

The tail currents of the three schematic stages at 1.08 V were printed by `benches/schematic/tail_sweep.sh` at commit 6134929. The latch is holding against D.

| corner | temperature | buffer (uA) | latch (uA) | mux2 (uA) |
|---|---|---|---|---|
| mos_ss, res_wcs | -40 C | 307.5 | 303.8 | 310.1 |
| mos_ss, res_wcs | 0 C | 307.6 | 303.9 | 310.2 |
| mos_ss, res_wcs | 25 C | 307.8 | 304.1 | 310.4 |
| mos_ss, res_wcs | 85 C | 308.6 | 304.7 | 311.2 |
| mos_ss, res_wcs | 125 C | 309.6 | 305.4 | 312.3 |
| mos_ss, res_bcs | -40 C | 308.3 | 304.2 | 310.6 |
| mos_ss, res_bcs | 0 C | 308.5 | 304.4 | 310.7 |
| mos_ss, res_bcs | 25 C | 308.7 | 304.6 | 310.9 |
| mos_ss, res_bcs | 85 C | 309.7 | 305.4 | 312.0 |
| mos_ss, res_bcs | 125 C | 310.8 | 306.3 | 313.2 |

Every tail stays between 303.8 and 313.2 uA, so at least 33.8 uA (11%) is left above the 270 uA limit for the rail drop and for mismatch. On the extracted ucml_bias and ucml_buf_x1, the bias bench gives the same picture (the `bias_tail_sweep` row):

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| slow_1p08V_125C | 307.4 uA | 307.6 uA | 309.5 uA |
| slowlowres_1p08V_125C | 308.2 uA | 308.5 uA | 310.7 uA |

### Filter

A 30 fC strike on `IREF` or on the replica node takes charge from the filter capacitor, and every tail follows `VBN` down until the reference current recharges it. The loss is close to `gm/Id x Q / C`, so the capacitor was sized at 300 um2 of gate for a loss under 10% with margin at every corner and when cold. Its fingers are 1 um long to keep the channel resistance low against the 150 ps strike. The extracted bias bench prints the loss of a ucml_buf_x1 differential output (rows `bias_iref_strike` and `bias_replica_strike`, at most 10%):

| corner | strike on `IREF` | strike on the replica node |
|---|---|---|
| typ_1p20V_25C | 6.3% | 6.1% |
| slow_1p08V_125C | 4.7% | 4.1% |
| slowlowres_1p08V_125C | 4.9% | 4.3% |
| slow_1p08V_125C at -40 C | 7.5% | 6.9% |
| slowlowres_1p08V_125C at -40 C | 7.5% | 6.9% |

These figures and those of the next two sections were printed by `signoff sim signoff/ucml.toml bias` and `signoff sim signoff/ucml.toml buf_x1` at commit d8fe347.

## Rail budget

`VBN` is referred to VSS at the bias cell, so a tail whose VSS sits higher loses `gm/Id x dV` of its current. The bias bench measures `gm/Id` of the drawn x1 tail directly, from the current of a ucml_buf_x1 tail with its VSS raised by 5 mV:

| corner | gm/Id (1/V) | tail (uA) | tail 5 mV up (uA) |
|---|---|---|---|
| typ_1p20V_25C | 8.71 | 313.2 | 299.6 |
| slow_1p08V_125C | 6.62 | 309.5 | 299.2 |
| slowlowres_1p08V_125C | 6.68 | 310.7 | 300.3 |
| slow_1p08V_125C at -40 C | 10.04 | 307.4 | 291.9 |
| slowlowres_1p08V_125C at -40 C | 10.08 | 308.2 | 292.6 |

The least tail of the sweep (303.8 uA) leaves 11% above the limit. At the largest `gm/Id` (10.1 per volt, cold) that allows 11 mV, and half of it, 5 mV, is given to the rails, which keeps the other half for mismatch and the rppd spread. The farthest tail then carries at least 291.9 uA on the extracted cells (rows `bias_far_tail` and `bias_far_tail_sweep`).

The 4:1 serializer slice draws about 4 mA along 120 um and is fed at both ends of its rails. With the current spread evenly along the rail, the drop peaks at the middle at `I x R / 8`, where R is the resistance of the whole rail. The rail width w for a drop dV on Metal1 (0.135 Ohm per square) is

    w = I x Rs x L / (8 x dV) = 4 mA x 0.135 Ohm x 120 um / (8 x 5 mV) = 1.62 um

A slice fed from one end only would drop `I x R / 2`, four times as much, and would need 6.48 um rails. The slice generator must therefore tie the VDD and VSS rails to the supply at both ends of every slice, and put ucml_bias at one of the ends.

## ucml_buf_x1 after extraction

The `buf_x1` bench drives a ucml_buf_x1 from a ucml_buf_x1 and loads it with a third, all extracted, with the bias cell's 50 uA reference. RL is measured at each corner on an rppd of the drawn size.

| figure | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C | limit |
|---|---|---|---|---|
| swing (mV) | 472.1 | 516.3 | 428.1 | at least 320 |
| RL (Ohm) | 1496 | 1661 | 1373 | |
| swing ratio | 0.9997 | 0.9992 | 0.9963 | at least 0.95 |
| tail (uA) | 315.6 | 311.1 | 312.9 | 270 to 330 |
| delay, both edges (ps) | 38.4 | 42.1 | 37.3 | at most 45 |

The swing ratio is higher than in the schematic table because the driving buffer delivers its full swing, while the schematic bench drives the pair at the weakest legal levels. The delay at the slow corner leaves 2.9 ps of margin.

### Delay by hand

At the typical corner the output node of the stage carries the capacitances below. The device figures are the operating-point capacitances of the kit's model for a 12 um pair half, printed by `benches/handcalc/run.sh`, which runs `benches/handcalc/buf_x1_caps.sp`. The wiring is the sum of the extracted capacitors on `Y` of the driving cell and on `A` of the loaded cell, with a capacitor to the opposite-moving net counted twice.

| part | fF |
|---|---|
| drain junctions of the stage, mean of on and off | 2.04 |
| gate-drain overlap of the stage, twice for the opposite-moving input | 10.93 |
| gate of the loaded pair: channel, mean of on and off | 2.39 |
| gate of the loaded pair: gate-source overlap | 5.76 |
| gate of the loaded pair: gate-drain overlap, twice | 10.93 |
| gate of the loaded pair: gate to bulk | 0.53 |
| wiring on `Y` (2.14 of it to the tail net) | 3.37 |
| wiring on `A` of the loaded cell | 1.73 |
| total C | 37.7 |

With RL = 1496 Ohm the time constant is 56.4 ps, and `0.69 x RL x C` = 38.9 ps against the 38.4 ps measured. A factor of 2 in the bench, or a delay taken to the wrong edge, would differ by far more.
