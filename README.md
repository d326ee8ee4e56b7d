# ucml

Guard-ringed MOS current-mode logic cells for IHP SG13G2, generated with `klayout.db` from one rule table.

On a fresh machine you build and test with:

    make
    make test

Both create the project venv `.venv` on first use and install the package's requirements from PyPI into it (`klayout` and `numpy`, and `pytest` with `pytest-xdist` for the tests). `make test` draws and extracts the cells first (`make cells`), because the tests read them, and runs the tests on one worker for each core that the process may use. They need `python3` with its `venv` module and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

`make` writes every view into `build/` in two steps. `make cells` draws every cell, writes its LEF and extracts it with `signoff extract`, together with sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_mux2_1 for the kit bench (`make gds` stops after the drawing), and `make lib` characterises the extracted cells into one Liberty file a corner and writes the Verilog delays. `make views` copies the built LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `verilog/`, and the datasheet described below into `doc/`. How the cells are characterised and what the Liberty figures mean is in `doc/characterisation.md`.

The datasheet `doc/datasheet.md` and its plot `doc/delay_load.svg` are made by `make datasheet` from the built Liberty and the spec tables that `signoff run signoff/ucml.toml` leaves in `build/signoff/ucml/spec/`, so you run signoff first. `make datasheet-check` compares both with the committed copies, and fails on any change to the text or on any number that differs at three significant figures. CI runs both after signoff. `make views` copies the last datasheet build into `doc/`, but never makes it, because that needs a signoff run.

Every layout dimension comes from the kit's rule file, layer file and technology LEF under `$PDK_ROOT`, from the hardening rules in `ucml/rules.py`, or from constants of the template in `ucml/template.py`. Device sizes are circuit parameters and are given once for each cell in `ucml/sizing.py`. The hand-written netlists in `cdl/` must carry the same sizes.

The project needs the `signoff` tool. `signoff run signoff/ucml.toml` judges the library, and only a last line of SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`. The specification part, `signoff/ucml.limits.toml`, is a locked copy and is never edited here.

The tests also run ngspice, `signoff extract`, one run of the kit's `run_drc.py` (the rule test), Yosys and OpenSTA, so `ngspice`, `signoff`, `klayout`, `yosys` and `sta` must be on the `PATH`.

`make check` runs the project's own checks on the built cells: ring continuity, pair drain spacing, and the template against the committed LEF. The checks and the rule test are described in `doc/checks.md`, and ucml_tap in `doc/tap.md`.

The template, the stage sizes and the measurements behind them are in `doc/template.md`. The schematic testbenches that chose the sizes are in `benches/schematic/` (see its README), and the signoff benches of the drawn cells are `benches/*.sp`. While you work on a cell, `signoff sim signoff/ucml.toml BENCH` prints a bench's figures on the extracted netlists. The mux2 bench writes one waveform for each data rate, and its post script `benches/mux2_rate.py` judges them with the legal levels that signoff passes in `SIGNOFF_LEVEL_LOW` and `SIGNOFF_LEVEL_HIGH`.

The `kit` bench (`benches/kit.sp` with `benches/kit.py`) measures each ucml cell beside its kit counterpart, sg13g2_buf_1, sg13g2_dlhq_1 and sg13g2_mux2_1, in one deck: delays at 5 fF and 20 fF, supply power at 1, 2 and 4 Gb/s, the serial rates of both muxes, and the toggle rates of ucml_buf_x1 and ucml_latch. How it drives and judges the cells is in `doc/kit.md`, and its figures are in the datasheet.

The `upset` bench (`python -m ucml.upset bench`, run by signoff) strikes every net of the extracted cells that holds an n+ source or drain junction once with the stated 30 fC, in every input state, and a storage cell while it holds, 20 ps and 0.5 ns after its closing edge with `D` turning at the hold of the committed Liberty and again 0.5 ns later. It prints `upset.fraction_pct` and `upset.storage_upsets`. `make upset-study` finds the critical charge of every net by bisection, measures the n+ spacing of every pair of struck nets on the GDS, repeats both for layout variants with the rings left out and the pair spacing doubled and tripled (drawn and extracted under `build/upset/variants/`), and writes `doc/upset.md`. It took 22.5 minutes with 4 workers (86.8 core-minutes) at commit 22dc6e9. `make upset-test` runs the study's own tests, which the planted `charge_extractor` fault must fail.


The `hold_falling` tables of ucml_latch state its hardened hold, the earliest opposite `D` change after the closing edge at which the latch survives a 30 fC strike on either output 20 ps after the edge (see `doc/characterisation.md`). Signoff does not compare it, and the `hold` bench (`python -m ucml.characterise.holdbench bench`) checks it at `D` and clock slews of 70 ps at each corner: the latch stores, survives the strike on either output, and loses its state with `D` 10 ps earlier. The latch bench's post step prints `latch.hold_margin_ps`, the least CLK-to-Q delay of the Liberty less its latest hardened hold.

`make latch-study` draws seven latch variants beside the drawn ucml_latch from the two-level generator, each with its own CDL, extracts them with `signoff extract` under `build/latch_study/`, and runs each at every corner as a divide-by-two with one clock buffer for both latches and with one for each, for its hardened hold, its least storage charge 0.5 ns into the hold phase, its held swing and tail current, and its CLK-to-Q delay beside sg13g2_dlhq_1. It writes `doc/latch_sizing.md`, with the variant that the study chooses. Its run at commit 22dc6e9, with the study not yet committed, took 22.2 minutes on 4 cores (87 core-minutes). It does not run in CI.

## Using the cells in a design

You wire the cells into a structural Verilog netlist, read it into Yosys against the cell models in `verilog/`, and time it in OpenSTA with the Liberty of each corner in `lib/`. Times in the Liberty are in ns and capacitances in pF, so every number you give OpenSTA is in those units. `tests/cases/ucml_ser2.v` is the example. It is the Release 1 slice `ucml_ser2`, the final 2:1 stage of a half-rate serializer, with one ucml_bias, a ucml_tap at both ends of the row and between every two cells, and these cells:

| instance | cell | inputs | output |
|---|---|---|---|
| `clock_latch0`, `clock_latch1`, `clock_mux` | ucml_buf_x1 | `CKI` | one clock load each |
| `latch0` | ucml_latch | `D0`, clock on `CLK` | `Q0` |
| `latch1` | ucml_latch | `D1`, inverted clock on `CLK` | `Q1` |
| `mux` | ucml_mux2 | `A0` = `Q0`, `A1` = `Q1`, `S` = clock | `M` |
| `output_buffer` | ucml_buf_x1 | `M` | `Y` |

Every signal is a pair of nets, `X` and `X_N`. The ports are `D0`, `D1`, `CKI`, `IREF` and `Y`, each with its `_N` partner except `IREF`.

### Reading the netlist into Yosys

The models are read as black boxes, so Yosys keeps every instance as a cell of the library:

    read_verilog -lib verilog/*.v
    read_verilog tests/cases/ucml_ser2.v
    hierarchy -check -top ucml_ser2
    check -assert

`hierarchy -check` stops on a cell that has no model and on a connection to a port that the model does not have. Every logic cell has a `VBN` input, so an instance that leaves it out, or an old model without it, is reported there.

### Timing in OpenSTA

You read one corner's Liberty at a time and give the slice its clock, inputs, drive and loads:

    read_liberty lib/ucml_typ_1p20V_25C.lib
    read_verilog tests/cases/ucml_ser2.v
    link_design ucml_ser2
    create_clock -name CKI -period 0.5 [get_ports CKI]
    set_propagated_clock [all_clocks]
    set_input_delay 0 -clock CKI [get_ports CKI_N]
    set_input_delay 0 -clock CKI -clock_fall -add_delay [get_ports CKI_N]
    set_input_delay 0 -clock CKI [get_ports {D0 D0_N}]
    set_input_delay 0 -clock CKI -clock_fall [get_ports {D1 D1_N}]
    set_case_analysis 0 [get_ports IREF]
    set_driving_cell -lib_cell ucml_buf_x1 -pin Y [get_ports {D0 D1 CKI}]
    set_driving_cell -lib_cell ucml_buf_x1 -pin Y_N [get_ports {D0_N D1_N CKI_N}]
    set_load -pin_load [get_property [get_lib_pins ucml_buf_x1/A] capacitance] [get_ports Y]
    set_load -pin_load [get_property [get_lib_pins ucml_buf_x1/A_N] capacitance] [get_ports Y_N]
    set_load 0.01 [get_nets *]
    check_setup -verbose
    report_checks -path_delay min_max -digits 4
    report_check_types -max_slew -max_capacitance -min_pulse_width -violators -digits 4

The clock runs at 2 GHz. latch0 is transparent while `CK` is high and closes on its falling edge, and latch1 closes on the rising edge, so `D0` changes on the rising edge of `CKI` and `D1` on the falling edge. Each data pair then changes once a period, half a period before the edge that stores it. The clock is propagated, so that the clock buffers' delays and slews are timed. Each input is driven by a ucml_buf_x1, the true port from its `Y` and the complement from its `Y_N`. Each output is loaded with one ucml_buf_x1 input, and every net carries 10 fF of wiring, which is the 5 fF on each side of a net that the trial of the slice used.

`check_setup` warns that `Y` and `Y_N` have no output delay and are unconstrained endpoints. They leave the slice for a receiver that is not part of it, so no capturing edge is defined for them. No other warning is expected.

At a latch `D` pin, OpenSTA measures the setup slack to the edge that opens the latch. Data that arrive later borrow time, up to the closing edge less the setup time, and the report gives that limit as `max time borrow` under `Time Borrowing Information`.

### Arcs, limits and bias nets

Every arc starts at a true pin (`A`, `D`, `CLK`, `S`), and the complement pins carry a capacitance but no arc. OpenSTA therefore follows a signal on the net that drives the true pin. latch1 gets the inverted phase because its `CLK` pin is on the `Y_N` net of its clock buffer and its `CLK_N` pin on the `Y` net.

The limits of the Liberty mark the edge of the characterised tables, and beyond them a timing tool would extrapolate:

| limit | pins | value |
|---|---|---|
| `max_capacitance` | every output with an arc | 0.12 pF, the top of the load index |
| `max_transition` | ucml_buf_x1 and ucml_mux2 inputs and their partners | 0.4 ns, the top of the delay tables' slew index |
| `max_transition` | ucml_latch inputs and their partners | 0.32 ns, the top of the setup, hold and pulse width tables' slew index |

`report_check_types` reports every pin past its limit, and a driving cell also puts its output's `max_capacitance` on the input port it drives.

`VBN` and `IREF` are bias nets and have no timing. ucml_bias takes the reference current on `IREF` and drives `VBN`, which you connect to the `VBN` pin of every other cell and of every ucml_tap. Neither pin has an arc or a limit. `IREF` carries a steady current, so it is set to a constant with `set_case_analysis`, which keeps it off the list of inputs without an input delay. ucml_bias and ucml_tap are marked `dont_use`, so a synthesis tool never picks them, and you place them yourself.

### The proof

`make design` (`python -m ucml.views.design`) runs all of the above at every corner of `signoff/ucml.toml`, with the Tcl and Yosys scripts and logs written to `build/views/CORNER/` and `build/views/yosys/`. It first requires every input that an arc or a constraint names, and its partner, to have a `max_transition`, and every output with an arc to have a `max_capacitance`. It then requires the ports and directions of every model to equal the pins of its Liberty cell. It fails on any Yosys message, any OpenSTA error or unexpected warning, a negative slack, any violator, a missing report and any line of output it cannot read. `--netlist`, `--top`, `--models`, `--lib` (once for each corner), `--out`, and `--load Y=PF` in place of the load on an output, change its inputs. `tests/test_design.py` runs it on the committed views and on broken copies of them.

At commit 22dc6e9, `make design` printed these figures:

| corner | worst setup slack (ns) | worst hold slack (ns) | greatest slew against its limit (ns) | least pulse width slack (ns) |
|---|---|---|---|---|
| typ_1p20V_25C | 0.1125 | 0.0620 | 0.2762 of 0.4 at `output_buffer/A` | 0.0791 at `latch0/CLK` |
| slow_1p08V_125C | 0.1223 | 0.0228 | 0.3189 of 0.4 at `output_buffer/A` | 0.0567 at `latch0/CLK` |
| slowlowres_1p08V_125C | 0.0995 | 0.0422 | 0.2646 of 0.4 at `output_buffer/A` | 0.0961 at `latch0/CLK` |

The hold slacks are small because the latch's hold is its hardened hold, 46 to 85 ps after the closing edge at 70 ps slews, where the functional hold of the first drawn latch lay about 25 ps before the edge.

The paths from the latches through the mux to `Y` are not timed, because `Y` has no output delay. The mux selects `Q0` on the falling edge of its `S` and `Q1` on the rising edge, so you check by hand, with `report_arrival` on `mux/A0`, `mux/A1` and `mux/S`, that the latch outputs reach the mux before those edges whenever ucml_latch, ucml_mux2 or ucml_buf_x1 changes.
