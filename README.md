# ucml

Guard-ringed MOS current-mode logic cells for IHP SG13G2, generated with `klayout.db` from one rule table.

On a fresh machine you build and test with:

    make
    make test

Both create the project venv `.venv` on first use and install the package's requirements from PyPI into it (`klayout` and `numpy`, and `pytest` for the tests). They need `python3` with its `venv` module and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

`make` writes every view into `build/` in two steps. `make cells` draws every cell, writes its LEF and extracts it with `signoff extract`, together with sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_mux2_1 for the kit bench (`make gds` stops after the drawing), and `make lib` characterises the extracted cells into one Liberty file a corner and writes the Verilog delays. `make views` copies the built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`, and the datasheet described below into `doc/`. How the cells are characterised and what the Liberty figures mean is in `doc/characterisation.md`.

The datasheet `doc/datasheet.md` and its plot `doc/delay_load.svg` are made by `make datasheet` from the built Liberty and the spec tables that `signoff run signoff/ucml.toml` leaves in `build/signoff/ucml/spec/`, so you run signoff first. `make datasheet-check` compares both with the committed copies, and fails on any change to the text or on any number that differs at three significant figures. CI runs both after signoff. `make views` copies the last datasheet build into `doc/`, but never makes it, because that needs a signoff run.

Every layout dimension comes from the kit's rule file, layer file and technology LEF under `$PDK_ROOT`, from the hardening rules in `ucml/rules.py`, or from constants of the template in `ucml/template.py`. Device sizes are circuit parameters and are given once for each cell in `ucml/sizing.py`. The hand-written netlists in `cdl/` must carry the same sizes.

The project needs the `signoff` tool. `signoff run signoff/ucml.toml` judges the library, and only a last line of SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`. The specification part, `signoff/ucml.limits.toml`, is a locked copy and is never edited here.

The tests also run ngspice, `signoff extract` and one run of the kit's `run_drc.py` (the rule test), so `ngspice`, `signoff` and `klayout` must be on the `PATH`.

`make check` runs the project's own checks on the built cells: ring continuity, pair drain spacing, and the template against the committed LEF. The checks and the rule test are described in `doc/checks.md`, and ucml_tap in `doc/tap.md`.

The template, the stage sizes and the measurements behind them are in `doc/template.md`. The schematic testbenches that chose the sizes are in `benches/schematic/` (see its README), and the signoff benches of the drawn cells are `benches/*.sp`. While you work on a cell, `signoff sim signoff/ucml.toml BENCH` prints a bench's figures on the extracted netlists. The mux2 bench writes one waveform for each data rate, and its post script `benches/mux2_rate.py` judges them with the legal levels that signoff passes in `SIGNOFF_LEVEL_LOW` and `SIGNOFF_LEVEL_HIGH`.

The `kit` bench (`benches/kit.sp` with `benches/kit.py`) measures each ucml cell beside its kit counterpart, sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_mux2_1, in one deck: delays at 5 fF and 20 fF, supply power at 1, 2 and 4 Gb/s, the serial rates of both muxes, and the toggle rates of ucml_buf_x1 and ucml_latch. How it drives and judges the cells is in `doc/kit.md`, and its figures are in the datasheet.

The `upset` bench (`python -m ucml.upset bench`, run by signoff) strikes every net of the extracted cells that holds an n+ source or drain junction once with the stated 30 fC, in every input state, and a storage cell while it holds, 20 ps and 0.5 ns after its closing edge with `D` turning at the hold of the committed Liberty and again 0.5 ns later. It prints `upset.fraction_pct` and `upset.storage_upsets`. `make upset-study` finds the critical charge of every net by bisection, measures the n+ spacing of every pair of struck nets on the GDS, repeats both for layout variants with the rings left out and the pair spacing doubled and tripled (drawn and extracted under `build/upset/variants/`), and writes `doc/upset.md`. It took 17 minutes with 6 workers (76 core-minutes of ngspice) at commit c13cf1f. `make upset-test` runs the study's own tests, which the planted `charge_extractor` fault must fail.

