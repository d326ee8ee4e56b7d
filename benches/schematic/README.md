# Schematic testbenches

These testbenches size the x1 stages of ucml before the template height is fixed. They run hand-written transistor netlists of the buffer, latch, divide-by-two and mux2 with the kit's models at the three locked corners, and judge them against the specification rows. No layout or extraction is involved.

The stages are subcircuits in `cells.inc`. Each bench biases its stages with one `sch_bias` fed by an ideal 50 uA source, and takes its tails and loads from `parts.inc` by name. The decks (`buf_x1.sp`, `latch.sp`, `dff_toggle.sp`, `mux2.sp`, `mux2_rate.sp`) are templates, and `run.py` fills in the corner, the sizes, the input state and the strike.

## Running

You need ngspice on the `PATH` and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. The full suite, with one pass or fail at 30 fC for every struck net, is run with:

    python3 benches/schematic/run.py --jobs 4

To find the critical charge of every struck net instead, you add `--bisect`. To run part of the suite, you name benches and corners:

    python3 benches/schematic/run.py --bench latch dff_toggle --corner slowlowres_1p08V_125C --strikes storage --bisect

Sizes are overridden with `--size`, widths and lengths in um:

    python3 benches/schematic/run.py --size latch_wh=17.5 latch_ngh=4

Every run gets its own folder under `build/schematic` with its deck, its copy of the kit's `.spiceinit`, the ngspice log and the waveform. The driver prints one line per finished run, then one table per bench with a column per corner. It exits with 0 when every judged row passes, with 1 when a row fails, and with 2 when a run fails (an ngspice error, a time-out, a missing or garbled waveform, or a sample outside the simulated time). A run that fails is named in the message, and no figure is printed for it.

## Benches

| bench | stimulus | figures |
|---|---|---|
| buf_x1 | a stage at legal levels, and a chain of driver, stage and fan-out of one | levels, swing, swing ratio, tail current, delay of the worst edge |
| latch | a latch at legal levels that holds against D, and one behind buffers | held differential, levels, swing, swing ratio, tail current, CLK-to-Q |
| dff_toggle | two latches as a divide-by-two, clock at legal levels | highest input clock of 2 to 8 GHz |
| mux2 | static inputs at legal levels, the input not selected opposite | levels, swing, swing ratio, tail current |
| mux2_rate | half-rate clock on `S`, a written 32-bit pattern on `A0` and `A1` | highest data rate of 4 to 10 Gb/s |

Inputs are driven between VDD - 0.35 V and VDD - 0.03 V. The load resistance of a corner is measured on one `sch_load_x1` with 0.45 V across it, and the stated swing is the measured tail current times that resistance. Each latch output carries 10 fF. The buffer and the mux drive one buffer.

A bit or output half-cycle is judged at its centre, which lies half a bit after its launching edge plus the mean lag of the output crossings. It passes when its differential has the right sign and at least 160 mV. A rate is reported only when it and every lower rate of the list pass. The waveform reader and this judging are kept in `benches/bitstream.py`, which the signoff bench of the mux2 uses as well.

## Tail sweep

`tail_sweep.sh` runs `tail_sweep.sp` at mos_ss with res_wcs and with res_bcs, at 1.08 V and at -40, 0, 25, 85 and 125 C, and prints the tail currents of a buffer, a latch holding against D and a mux2 at the chosen sizes. Its folder is the first argument (`build/tail_sweep` by default). It stops at the first run that reports an ngspice error or no result.

## Strikes

A double-exponential current (30 ps rise, 150 ps fall) is drawn out of the struck net into VSS. The outputs, the tail and every common-source node are struck in both output states, and `IREF` of the bias cell is struck under the buffer. The latch is struck while it holds, 20 ps and 0.5 ns after the clock edge that starts the hold phase. It is upset when, 3 ns after the strike, its differential is not at least half the stated swing with the stored sign. The buffer and mux are upset when their differential falls below half the stated swing at any time in the 3 ns after the strike. The driver checks that each strike delivered its charge to within 2%.

Bisection runs on a log scale from 1 to 1000 fC in 8 steps and reports the least charge that upset the net, to about 3%. The strike waveform, the upset judges and the bisection are those of the upset study of the drawn cells in `ucml/upset/`, which the driver imports.

## Tests

The measuring and judging code has its own tests, which use fabricated waveforms and one short run on the kit:

    .venv/bin/python -m pytest -q tests/test_schematic.py
