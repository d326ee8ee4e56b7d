# ucml_tap

ucml_tap fills a gap in a slice. It ties the substrate to VSS and carries the VDD and VSS rails and the `VBN` bias track across the gap, so that the cells on either side stay joined. It holds no device and has no logic. The generator is `ucml/cells/ucml_tap.py`, and it draws on the template of `doc/template.md`.

## Layout

The cell is 1.44 um wide (3 sites) and 23.10 um high, 33.26 um2. The width is the least whole number of sites that holds a tie as wide as a guard ring (0.60 um of Activ) with the template's side clearance of 0.185 um on both sides. That clearance is the one that every cell keeps from its side edges, so you can abut ucml_tap to any cell of the library, and to itself, in either order.

The tie is one ptap1 strip centred in the cell, 0.42 um from each side edge. Its Activ runs from the bottom of the tail band's ring (1.02 um) to the top of the upper band's ring (16.82 um), which is the span of the guard rings in the logic cells. pSD encloses it by 0.03 um. One column of 46 contacts joins it to a Metal1 strip of the same width, which runs down into the VSS rail. The load band above it is empty. The rails and the track come from the template and reach both side edges.

The generator stops with an error when a template puts the top of the upper band closer than the Metal1 space (0.18 um) to the VDD rail, because the tie's Metal1 would then touch the rail.

## Pins

| pin | layer | shape | direction |
|---|---|---|---|
| `VBN` | Metal3 | track 0.20 um wide, centred 4.62 um above the bottom edge, full width | input, analog |
| `VDD` | Metal1 | rail 1.62 um wide along the top edge, full width | power |
| `VSS` | Metal1 | rail 1.62 um wide along the bottom edge, full width | ground |

The CDL `cdl/ucml_tap.cdl` is a subcircuit `ucml_tap VBN VDD VSS` with no device. signoff's lvs matches it with 0 devices and 3 ports, since a ptap1 counts as a wire. The Verilog model `verilog/ucml_tap.v` is an empty module with the `VBN` port.

## Bench

ucml_tap has no logic, so the `tap` bench stands in for signoff's `logic`. `benches/ucml_tap.sp` runs on the extracted ucml_tap, with VDD at the corner's supply and VSS at 0. It sets `VBN` to 0.5 V, which is about the bias voltage, then to VDD and then to 0, and prints the magnitude of the current of each source at each level in nA. All three values of a figure are printed under one name, so signoff judges every one of them. It then measures the capacitance on `VBN` from the AC current at 1 MHz, with `VBN` back at 0.5 V.

| row | figure | limit |
|---|---|---|
| `tap_vdd_current` | `tap.ivdd_na` | at most 1 nA |
| `tap_vss_current` | `tap.ivss_na` | at most 1 nA |
| `tap_vbn_current` | `tap.ivbn_na` | at most 1 nA |
| `tap_vbn_cap` | `tap.cvbn_ff` | 0.06 to 1 fF |

The upper bound on the capacitance is 1% of the gate capacitance that one x1 tail puts on `VBN`. The same AC measurement on the extracted ucml_buf_x1 of commit 8943b69, with `VBN` at 0.5 V and its inputs at the legal levels, in a deck that was not kept, gave 121.3 fF at typ_1p20V_25C, 112.4 fF at slow_1p08V_125C and 111.3 fF at slowlowres_1p08V_125C. The lower bound is half of what the kit's extraction rules give for the full track, so a track that is missing or cut short fails the row.

Note that the extracted netlist holds capacitors only, and so the current rows catch a device or a resistor that the layout adds between the three nets. A metal short between them merges two ports, which lvs reports.

## Results

The figures below were printed by `signoff sim signoff/ucml.toml tap` at commit a1c1626. The capacitance rules of the kit do not depend on the corner.

| figure | typ_1p20V_25C | slow_1p08V_125C | slowlowres_1p08V_125C | limit |
|---|---|---|---|---|
| VDD current, each `VBN` level (nA) | 0 | 0 | 0 | at most 1 |
| VSS current, each `VBN` level (nA) | 0 | 0 | 0 | at most 1 |
| `VBN` current, each `VBN` level (nA) | 0 | 0 | 0 | at most 1 |
| `VBN` capacitance (fF) | 0.12038 | 0.12038 | 0.12038 | 0.06 to 1 |

The cell passes drc, lvs, pex, lef, original and rebuilt in `signoff run signoff/ucml.toml --only drc,lvs,lef,pex,original,rebuilt`.

### Checks by hand and by planted faults

The capacitance was checked against the nominal Magic extraction rules of the kit. The track covers 0.12 um2 of the tie's Metal1 (23.1 aF/um2) and 0.168 um2 of bare substrate (12.0 aF/um2). Its edges run 1.2 um over the Metal1 (37.0 aF/um) and 2.08 um over the substrate (31.4 aF/um), and the two Metal1 edges under it add 0.4 um at 17.3 aF/um. That sums to 0.1214 fF, 0.8% above the extracted 0.1204 fF. The kit's technology LEF gives 12 aF/um2 and 44.8 aF/um of edge for Metal3, which over the track's area and its two long edges makes 0.133 fF, 10% above the extraction. `tests/test_tap.py` repeats the first calculation from the kit's file and the drawn shapes, and requires agreement within 5%.

The same test runs the bench with faults planted in the deck. A 1 kOhm resistor from `VBN` to VSS reads 0.5, 1.2 and 0 mA at the three `VBN` levels with VDD at 1.2 V and fails `tap_vss_current` and `tap_vbn_current`. A 1 kOhm resistor from `VBN` to VDD fails `tap_vdd_current` and `tap_vbn_current`. Leaks that draw 2% more than 1 nA at one `VBN` level fail their rows, and leaks 2% below pass them. A capacitor 1% past either bound of `tap_vbn_cap` fails it, and a netlist with no capacitance on `VBN` fails the lower bound.
