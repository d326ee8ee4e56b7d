Design review
=============

The design reviews of the ucml plan raised the findings R1 to R27, and later
reviews R28 to R39. Each one names a case in which the first plan fails, and
the architecture now carries the fix for every one of them. The table gives,
for each finding, the failing case, its severity, the fix, the test or run
that covers it and where that test stands in CI today. A spec row without a
bench is listed as ``ucml:spec:ROW`` in ``signoff/pending``, so you can match
each open entry against the end of a CI log.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A bias of (VDD - VGS) / Rb drops the buffer tail to 127 to 161 uA at
       slow_1p08V_125C. The low output then leaves the legal window and
       ``logic`` fails.
     - serious
     - ucml_bias mirrors a 50 uA reference current on ``IREF``, fed by an
       ideal source in the signoff fixture. The tail limit is now the 270 to
       330 uA of R21.
     - Signoff ``logic`` of ucml_buf_x1 with the bias fixture, the bias bench,
       and the swing and tail-current rows.
     - partly covered: ``logic``, the bias bench with ``bias_tail_current``
       and the buf_x1, latch and mux2 benches pass at all three corners.
       Open: the swing and tail rows of ucml_buf_x2, ucml_buf_x4, ucml_dff,
       ucml_xor2 and ucml_and2, with those cells.
   * - R2
     - A two-level latch with 6 to 10 um upper pairs and no level shift flips
       or holds only 58 to 130 mV at the slow corner. The mux swing ratio
       falls below 0.95.
     - serious
     - Wide upper pairs over a narrower clock or select pair, with the 450 mV
       swing of R19. Sizes start at 300 uA with 20 um upper pairs, and an
       in-cell clock preamplifier is the fallback.
     - The ``latch_held`` row, the swing-ratio rows of ucml_latch and
       ucml_mux2, and the latch feedback fault.
     - covered: on the extracted cells at all three corners the latch holds
       418.2 to 506.4 mV, the latch swing ratio is 0.989 or more and the mux2
       ratio 0.9956 or more (``latch`` and ``mux2`` benches), and the
       ``latch_feedback_cut`` fault fails ``logic``.
   * - R3
     - Inputs were driven with more swing than an output had to deliver, so a
       latch that held under strong drive collapsed at the levels a real
       driver guarantees.
     - serious
     - Inputs are driven at the levels that outputs must reach, VDD - 0.35 V
       and VDD - 0.03 V (``level_low`` and ``level_high``). R19 moved the low
       level from VDD - 0.25 V.
     - Signoff ``logic`` with these levels, and cell benches with inputs
       driven by a ucml_buf_x1.
     - partly covered: ``logic`` of ucml_buf_x1, ucml_latch and ucml_mux2,
       and the buf_x1, latch and mux2 benches (every input driven by a
       buffer) run at these levels at all three corners. Open: the benches of
       the cells not drawn yet.
   * - R4
     - Widening every pair to fix R2 takes the fan-out-of-one buffer delay to
       47 to 89 ps against 45 ps, and a narrow divide-by-two fails at 5 GHz.
     - serious
     - Only two-level cells get wide pairs, and the buffer keeps a small one.
       The mux rate and toggle rows ask for 4 Gb/s and 4 GHz, with 6 as
       stretch rows.
     - The ``buf_x1_delay``, ``mux2_rate`` and ``dff_toggle`` rows and their
       stretch rows.
     - partly covered: ``buf_x1_delay`` passes at all three corners (38.4 to
       42.1 ps with a 12 um pair), and ``mux2_rate`` on the extracted mux2
       (4 Gb/s at slow_1p08V_125C, 5 Gb/s at the other corners). The mux2
       misses the 6 Gb/s stretch row. Open: the dff bench once ucml_dff is
       drawn.
   * - R5
     - A stated charge of 50 fC was out of reach (latch outputs upset at 14 to
       23 fC). Nets driven by ideal sources counted as never upset, and every
       miss blocked a release.
     - serious
     - The stated charge is 30 fC and only nets that a cell drives through an
       n+ junction are struck. The row is the 80% fraction, and nets below it
       are listed by name without blocking alone.
     - The CI pass or fail at 30 fC, and ``make upset-study``.
     - covered: the ``upset`` bench strikes only nets with an n+ source or
       drain junction, found from the extracted netlist's devices, with inputs
       driven through ucml_buf_x1. ``make upset-study`` lists the nets below
       30 fC by name in ``doc/upset.md``.
   * - R6
     - A strike on the bias path nearly erased a held latch's differential for
       about 4 ns without changing its sign, so a sign test 1 ns later saw no
       upset.
     - serious
     - A storage cell is upset unless its differential is at least half the
       stated swing, with the right sign, 3 ns after the strike. Other cells
       are upset below half swing or on a sign change.
     - A study test with a strike on the bias path, and the slice bench, which
       strikes ``IREF`` once.
     - partly covered: the upset study judges storage 3 ns after the strike
       against half the stated swing, and strikes ``IREF`` and the replica
       node of ucml_bias with the upset of a ucml_buf_x1 that it biases
       judged over 10 ns. Open: the slice bench of the 4:1 serializer slice.
   * - R7
     - Bisection over every net, corner and case costs about 27 minutes of CI
       at Release 1 and 72 at Release 2, far over its share.
     - serious
     - CI runs one pass or fail at the stated charge per case. Bisection in 8
       steps, batched per ngspice process, runs in ``make upset-study``.
     - The stage times printed by ``.ci/run``.
     - covered: the ``upset`` bench runs one strike a case, and the
       bisection runs only in ``make upset-study``. ``.ci/run`` prints the
       wall time and core-minutes of each stage.
   * - R8
     - ``make`` rewrote the committed LEF. ``rebuilt`` then compared a file
       with itself, and a stale LEF could never fail.
     - serious
     - ``make`` writes only into ``build/``, and ``make views`` refreshes the
       committed views. CI never runs ``make views`` and fails when ``make``
       changes the work tree.
     - The clean-tree step of ``.ci/run`` with signoff ``rebuilt``, and the
       template check with its bias-track fault.
     - covered: the clean-tree step and ``rebuilt`` run on every CI run, and
       ``make check`` compares every built GDS with the committed LEF. The
       ``bias_track_moved`` fault, which moves the track in
       ``ucml/template.py``, fails the template check for every cell.
   * - R9
     - A rail-resistance bench for ucml_tap or ucml_end reads 0 Ohm for any
       drawing, because ``signoff extract`` gives a flat netlist with
       capacitance only.
     - serious
     - The tap and end benches judge the DC current between VDD, VSS and
       ``VBN`` and the capacitance added to ``VBN``. Continuity is left to the
       template check and slice LVS.
     - The tap and end benches, the template check, and LVS of the Release 1
       abutment slice.
     - partly covered: the ``tap`` bench holds the current between VDD, VSS
       and ``VBN`` under 1 nA and the capacitance on ``VBN`` between 0.06 and
       1 fF (0.12 fF measured) at every corner, and the template check holds
       the rails and the track of every cell against the committed LEF. Open:
       ucml_end with its bench, with the later cells, and LVS of the Release 1
       abutment slice.
   * - R10
     - Signoff's energy comparison is decided by integration error, because
       the supply current of a CML cell stays at Itail while it switches.
     - serious
     - The switching energy is measured first and, where it is within
       integration error, stated in ``[models] differs`` and listed as not
       compared. Power is given as Itail x VDD per stage.
     - A characterisation test that compares static power with Itail x VDD.
     - open: characterisation.
   * - R11
     - Tails are referred to VSS at the bias cell, and a VSS drop along a
       slice cuts every far tail (a 40 mV offset took 193 uA to 136 uA).
     - serious
     - The rails are sized from a drop budget for the whole slice, and slices
       are extracted with ``parasitics = "rc"``.
     - The slice bench, which reports the tail current of the stage farthest
       from ucml_bias.
     - partly covered: the rails are 1.62 um for a 5 mV drop at the middle of
       a slice fed at both ends, and the ``bias_far_tail`` rows hold a tail
       5 mV up at 291.9 uA or more. Open: the slice bench of the 4:1
       serializer slice.
   * - R12
     - ``run_drc.py`` runs density rules by default, and they flag a small
       rule-test layout everywhere.
     - minor
     - All rule structures share one GDS and one run, and each is judged only
       by its own rule's markers inside its own area.
     - The rule test.
     - covered: one ``run_drc.py`` run with density on checks every
       structure of ``tests/test_kit_rules.py`` in ``make test``, and each
       structure is judged by the markers in its own area. Cnt_b1 is shown at
       its value only, because the kit deck does not flag it one grid step
       below, and stays pending.
   * - R13
     - No corner combined slow transistors with low-resistance loads. There
       the tail holds but RL drops by 18%, and a latch that passes the other
       corners loses its held swing.
     - serious
     - A third locked corner, ``slowlowres_1p08V_125C`` (``mos_ss``,
       ``res_bcs``, 1.08 V, 125 C). The two-level cells are sized for it
       before the template height is fixed.
     - Signoff ``logic`` and every spec row at that corner.
     - partly covered: ``logic`` of ucml_buf_x1, ucml_latch and ucml_mux2
       and the bias, buf_x1, latch and mux2 rows pass at this corner, where
       the latch holds 418.2 mV. Open: the rows of the cells not drawn yet.
   * - R14
     - ucml_dff has no reset, so the divider can start or be upset into the
       other phase and send every word rotated. A bench aligned to its start
       phase still passes.
     - serious
     - The slice brings out the word clock ``WCLK`` and ``WCLK_N``, and the
       datasheet names its launching edge. The bench launches words from
       ``WCLK`` and runs from both divider states.
     - The slice bench, run from each divider state, and the
       ``serializer_errors`` row.
     - open: the slice bench of the 4:1 serializer slice.
   * - R15
     - With the clock held in one phase, a strike on the transparent latch of
       ucml_dff is overwritten before the check and reads as never upset.
     - serious
     - Every strike on ucml_dff runs in both clock phases, and the least
       charge is kept.
     - The upset study's test of a flip-flop strike in each phase.
     - open: the upset study, once ucml_dff is drawn.
   * - R16
     - All six storage nets of the latch and flip-flop could upset at 10 fC
       while the 80% fraction still passed.
     - serious
     - The ``upset_storage`` row requires every storage net of ucml_latch and
       ucml_dff above 30 fC in every state, phase, time and corner. The 80%
       row stays for all struck nets.
     - The ``upset_storage`` row and the upset study.
     - partly covered: the ``upset`` bench counts the storage nets of
       ucml_latch at every corner. The row is pending, because Q and Q_N
       upset at 30 fC with ``D`` at the functional hold (R35). Open: the
       storage nets of ucml_dff.
   * - R17
     - The 30 fC budget ignored that an upset is called at half swing. A 30 fC
       strike on ``IREF`` with no filter left the buffer 52 mV of its 410 mV
       differential.
     - serious
     - The bias path is struck at ``IREF``, the one n+ junction on it, and
       ucml_bias gets a filter capacitor on ``VBN`` (300 um2 of gate). Stage
       currents come from 30 fC schematic strikes.
     - The strike runs of the template step, the ``IREF`` strike of
       ucml_bias, and the ``upset_storage`` row.
     - partly covered: the ``bias_iref_strike`` and ``bias_replica_strike``
       rows hold the buffer's loss under a 30 fC strike at 4.1 to 6.3%, the
       ``bias_filter_small`` fault (the filter cut to one finger, 43 to 51%
       loss) is caught, and every schematic net passed 30 fC in the template
       step. Open: the upset study and the ``upset_storage`` row.
   * - R18
     - The VSS drop budget used a strong-inversion figure taken before the
       tail was drawn, and no slice row measured the farthest tail.
     - serious
     - The budget comes from the simulated gm/Id of the drawn tail at each
       corner. The slice bench reports the tail current and held swing of the
       stage farthest from ucml_bias.
     - The ``serializer_far_tail_current`` and ``serializer_far_swing`` rows.
     - partly covered: the bias bench measures gm/Id of the drawn tail at
       every corner (6.6 to 8.7 per volt, 10.1 at -40 C), the budget is set
       from it, and ``bias_far_tail`` checks a tail 5 mV up. Open: the slice
       bench of the 4:1 serializer slice.
   * - R19
     - At a 300 mV swing and a 220 mV legal drive, no two-level latch held
       within bounds at slowlowres_1p08V_125C or kept its storage nets above
       30 fC.
     - serious
     - A 450 mV swing with legal levels at VDD - 0.35 V and VDD - 0.03 V,
       locked as ``level_low`` and ``level_high``. The swing and hold rows
       rise to 320 mV.
     - Signoff ``logic`` at these levels at every corner, the hold and swing
       rows, and the ``upset_storage`` row.
     - partly covered: ``logic`` of ucml_buf_x1, ucml_latch and ucml_mux2
       and the buf_x1, latch and mux2 rows pass at these levels at all three
       corners, and the extracted latch holds 418.2 to 506.4 mV. The
       schematic storage nets reach 32.5 fC or more. Open: the
       ``upset_storage`` row on the drawn cells.
   * - R20
     - The 450 mV latch at 200 uA has a CLK-to-Q near 150 ps, so a
       divide-by-two clocked at 4 GHz put out little more than 1 GHz. The mux
       missed its static high level at speed.
     - serious
     - Latch and mux sizes are chosen against the hold, swing, storage, toggle
       and rate rows together. The rate and toggle benches judge each bit at
       its centre, and the static levels stay with ``logic``.
     - The ``dff_toggle`` and ``mux2_rate`` rows, and the schematic benches
       of the template step.
     - partly covered: the schematic divide-by-two reaches 4 GHz at all three
       corners, and ``mux2_rate`` passes on the extracted mux2 (4 to 5 Gb/s),
       each bit judged at its centre. Open: the ``dff_toggle`` row on the
       drawn ucml_dff.
   * - R21
     - A resistor-loaded output upsets at about Itail x 112 ps whatever its
       swing. At 200 uA the buffer and mux outputs fall below 30 fC and the
       Release 1 fraction would be 71%.
     - serious
     - The x1 stage current rises to 300 uA with 1.5 kOhm loads, which keeps
       the 450 mV swing. The locked tail rows are 270 to 330 uA per x1 stage.
     - The CI strikes at 30 fC and the ``upset_fraction`` row.
     - covered: the drawn tails have six units and carry 309 to 316 uA,
       and every schematic output passed 30 fC (buffer 37.2 fC, mux2 46.1 fC
       at worst). The ``upset`` bench strikes every drawn net at 30 fC in CI,
       and ``upset_fraction`` is met at 80% at every corner, with Q, Q_N and
       sd of ucml_latch the three nets upset. The buffer and mux outputs
       hold.
   * - R22
     - The bias diode sits near 0.5 V of drain voltage while a tail at 1.08 V
       gets 0.27 to 0.35 V. A plain mirror then loses up to 8% at the slow
       corners and more when cold.
     - serious
     - The reference leg sees the tail's drain voltage: a 1.2 um replica
       device with its gate on VDD sits between ``IREF`` and the reference
       unit. A sweep from -40 C to 125 C at 1.08 V sets the margin left for
       the rails.
     - The bias bench and tail rows at every corner, the temperature sweep of
       the template step, and the farthest-stage slice rows.
     - partly covered: a replica device holds the reference unit's drain near
       the tails', and every tail stays within 303.8 to 313.2 uA from -40 C to
       125 C at 1.08 V (the ``bias_tail_sweep`` row and the schematic sweep).
       Open: the 4:1 serializer slice rows.
   * - R23
     - Once ``make`` characterises, a planted fault that breaks a cell's
       logic also stops the characteriser, so its build fails and signoff
       counts the fault as not caught. Every fault would also rerun the
       characterisation.
     - serious
     - ``make cells`` draws, writes the LEF and extracts, ``make lib``
       characterises, and ``make`` runs both. Faults rebuild with
       ``make cells``.
     - The ``faults`` check of every CI run, with every fault caught after the
       characteriser lands.
     - covered: ``make cells`` and ``make lib`` are split, every
       ``[[fault]]`` builds with ``make cells``, and the ``faults`` check of
       CI catches all six faults with the characteriser in ``make``.
   * - R24
     - One strike run on the extracted latch takes 5 to 8 s, not 1 s, so the
       CI strikes outgrow their budget. A pass or fail at 30 fC measures no
       least charge.
     - serious
     - The ``upset_storage`` row counts the storage nets upset at 30 fC. The
       least charges come from ``make upset-study``. Combinational strikes
       end 1 ns after the pulse, and strikes of one cell and corner share an
       ngspice process.
     - The ``upset`` bench's time in the CI log and the stage table of the
       closing note.
     - covered: the ``upset`` bench batches the strikes of one cell and
       corner, up to eight a process, and ends a combinational strike 1 ns
       after it. It prints its runs and core-minutes in the CI log.
       ``upset_storage`` counts storage nets at 30 fC, and the least charges
       are written by ``make upset-study`` into ``doc/upset.md``.
   * - R25
     - As binding rows, the mux2 select-path ratio (1.04 measured) and the
       serial-rate ratio (about 0.7) against sg13g2_mux2_1 would be pending
       from the start and block Release 1.
     - serious
     - The latch and data-path ratios stay binding at 0.7. The select-path
       and rate ratios are stretch rows, printed on every run.
     - The ``kit`` bench on every CI run.
     - covered: the ``kit`` bench runs in every ``signoff run`` at all three
       corners and both loads. ``kit_latch_delay`` and
       ``kit_mux2_data_delay`` are met, and the select-path and rate rows are
       printed as stretch rows.
   * - R26
     - A CML bit passes at 36% of its amplitude and a kit bit only at 80%, so
       a ucml mux that is no faster reads about twice the kit's rate.
     - serious
     - Both bits are judged by sign and by the same share of their own static
       amplitude at the bit centre.
     - A test that feeds two equal single-pole models through the judge and
       reads 1.0 within 10%, and the ``kit_mux2_rate`` rows.
     - covered: ``benches/kit.py`` judges both muxes with the share of
       160 mV over the ucml mux's static differential, and
       ``tests/test_kit.py`` reads a ratio of 1.0 from two equal single
       poles and about 2.0 from poles of 100 and 200 ps.
   * - R27
     - A datasheet written by hand keeps old figures after a change that
       ``rebuilt`` forces into the Liberty, and CI stays green.
     - serious
     - ``make datasheet`` writes the datasheet from the built Liberty and
       signoff's spec tables of the same run, and CI fails when it differs
       from the committed one at three significant figures.
     - That comparison in ``.ci/run``, with its test of a changed figure.
     - covered: ``make datasheet`` writes ``build/doc/datasheet.md`` and
       its delay plot from ``build/lib`` and the spec tables of the same
       ``signoff run``, the ``datasheet`` stage of ``.ci/run`` compares both
       with ``doc/`` by ``make datasheet-check``, and
       ``tests/test_datasheet.py`` fails on a figure changed at the third
       significant figure in either direction.
   * - R28
     - A structural netlist of the 2:1 stage stops in Yosys because the
       Verilog models lack ``VBN``. OpenSTA takes ucml_bias as a black box
       and extrapolates a 283 ps slew in silence, and a halved ``A1_N``
       capacitance passes every check.
     - serious
     - Every view carries the same pins, the cells without logic are in the
       Liberty, every pin has a limit at the edge of its grid, and every input
       capacitance meets a second simulation (architecture, Views in a
       design).
     - ``tests/test_design.py`` with its must-fail cases, and
       ``tests/test_capacitance.py`` with the ``complement_capacitance_halved``
       fault.
     - covered: the Verilog models of every logic cell have a ``VBN`` input,
       and ucml_bias and ucml_tap have ``dont_use`` Liberty cells with area,
       pins and the capacitance of ``IREF`` and ``VBN``, without timing, at
       every corner. Every output has a ``max_capacitance`` of 120 fF (the top
       of the load index). Inputs with delay tables only have a
       ``max_transition`` of 0.4 ns, and ``D`` and ``CLK`` of the latch one of
       0.32 ns. ``tests/test_design.py`` maps ``tests/cases/ucml_ser2.v`` with
       ``hierarchy -check`` and times it in OpenSTA at all three corners
       with a 2 GHz clock on ``CKI``, with no slew or load violation. It must
       fail on a load just past the limit, a model without ``VBN``, a garbled
       Liberty, an unknown cell and a Liberty without limits.
       ``tests/test_capacitance.py`` compares every input capacitance,
       complement pins included, with a charge integral on the extracted
       netlist at every corner, and catches ``complement_capacitance_halved``
       (one complement pin halved by the characteriser).
   * - R29
     - One ucml_buf_x1 on the mux select and both latch clocks sees about
       117 fF and never settles at 2 GHz, which costs the stage 64 mV of
       margin at the slow corner.
     - minor
     - Each clock load has its own ucml_buf_x1, until a ucml_buf_x4 can take
       their place.
     - The ``ser2`` bench at 4, 5 and 6 Gb/s at every corner.
     - open: the slice netlist ``tests/cases/ucml_ser2.v`` already gives each
       clock load its own ucml_buf_x1. The ``ser2`` bench comes with the
       Release 1 slice.
   * - R30
     - ``bias_track_moved`` moves the track in every cell alike, so abutted
       tracks still join and slice LVS cannot catch it.
     - serious
     - The template check catches a move of the whole template. A second
       fault moves the track in one cell's generator, which splits ``VBN`` in
       the slice and must fail its ``lvs``.
     - Both faults on every CI run.
     - partly covered: the template check catches ``bias_track_moved`` on
       every CI run. Open: the one-cell fault and the slice ``lvs`` that must
       catch it come with the Release 1 slice.
   * - R31
     - On a fresh clone ``make test`` alone gave 30 errors and one failure,
       because the tests read netlists that only ``make cells`` extracts.
     - serious
     - ``make test`` builds what its tests read, and CI runs it on the clean
       checkout before anything else is built.
     - ``.ci/run``.
     - covered: ``make test`` runs ``make cells`` first, and ``.ci/run`` runs
       ``make test`` as its first build step on the clean checkout.
   * - R32
     - A clean CI run of the five Release 1 cells took 92 core-minutes with
       the tests on one core, and scaled to Release 2 it passes the bound of
       240.
     - serious
     - The tests run on a worker pool, the characteriser and the benches
       batch the runs of one cell and corner in one ngspice process, and the
       slice bench keeps its full pattern at 4 Gb/s only.
     - The stage times printed by ``.ci/run`` and given in each closing note.
     - partly covered: the tests run on a pytest-xdist pool sized from the
       usable cores, the characteriser and the ``upset`` bench batch their
       runs in one ngspice process per cell and corner, and ``.ci/run``
       prints the wall time and core-minutes of each stage. Open: the cuts
       made before the Release 2 cells.
   * - R33
     - The drawn latch's Liberty lets ``D`` turn 26 to 47 ps before the
       closing edge. A storage strike with ``D`` turning 0.5 ns after the edge
       misses the upset that OpenSTA allows.
     - serious
     - Every storage strike runs with ``D`` turning opposite at the cell's
       ``hold_falling`` of that corner, read from the committed Liberty at the
       bench's slews, and again 0.5 ns after the edge, and the least is kept.
     - The ``upset`` bench, whose storage row stays pending for the drawn
       latch until the sizing step.
     - covered: ``python -m ucml.upset bench`` times ``D`` at the pins to the
       Liberty hold within 1 ps and also 0.5 ns late, at every corner. With
       the functional hold, a 30 fC strike 20 ps after the edge upset Q and
       Q_N of ucml_latch. With the hardened hold of R35 in the Liberty, the
       same bench reads ``upset.storage_upsets`` 0 at every corner, and the
       ``upset_storage`` row is met.
   * - R34
     - As a divide-by-two the drawn latch reaches only 3.0 to 3.5 GHz, and the
       one narrower variant that reaches 4 GHz flips at 8.2 fC.
     - serious
     - A sizing step ahead of ucml_dff weighs the closing edge against the
       storage, held, toggle and kit-delay rows together.
     - The ``dff`` toggle bench and the ``upset`` bench at every corner.
     - partly covered: ``make latch-study`` runs seven extracted latch
       variants at every corner (``doc/latch_sizing.md``) and chose the clock
       pair with a wider hold-side half (data 10 um, hold 15 um, clock 15 and
       20 um), which meets five of its six rows, the divide-by-two at 4 GHz
       among them. ucml_latch is redrawn with it. No variant meets
       ``latch_hold_margin``. Open: ucml_dff and its ``dff`` toggle bench.
   * - R35
     - At the functional hold limit a latch keeps only about 45 mV of its
       differential at the closing edge, so some 7 fC flips it and no size
       meets the storage row there.
     - serious
     - The hardened hold: ``hold_falling`` is the earliest ``D`` change at
       which the latch survives a 30 fC strike on either storage net 20 ps
       after the edge, declared in ``[models] differs``, with the project's
       hold bench and the ``latch_hold_margin`` row.
     - The hold bench, the ``upset`` bench reading the hold from the
       Liberty, and the hold row.
     - covered: the characteriser bisects the hardened hold at every ``D``
       slew of the hold index and at clock slews of 10, 70 and 320 ps, and
       fills the table on the late side (``doc/characterisation.md``). The
       ``hold`` bench passes its three rows at every corner, and
       ``tests/test_hardened.py`` repeats it on the committed typical library
       at the bench's point and at a filled point. The ``upset`` bench reads
       the new hold without a code change and finds no storage upset. Open:
       ``latch_hold_margin`` reads 1.5, -11.1 and -42.8 ps against 20 ps,
       because the latest hardened hold lies at 320 ps of clock slew, and it
       stays in ``signoff/pending``.
   * - R36
     - A latch output that drives a mux2 data input slews 291 ps at typical
       and 317 ps at slow, past the 280 ps top of the slew index, and ``D``
       slews of the 4:1 slice pass the 160 ps top of the constraint indices.
     - serious
     - The delay indices reach about 400 ps and the constraint indices about
       320 ps, and each input's ``max_transition`` is the lowest top among its
       tables.
     - The Yosys and OpenSTA test of each slice netlist at every corner, and
       ``arcs``.
     - covered: the delay slew index reaches 400 ps and the constraint
       indices 320 ps, each input's ``max_transition`` is the lowest top of
       its tables, and OpenSTA finds no ``max_slew`` violation in
       ``tests/cases/ucml_ser2.v`` at any corner. Signoff ``arcs`` passes at
       the grid points. The check between grid points,
       ``python -m ucml.characterise.between``, is a separate study and does
       not run in CI. Its run at 0495d6b found 18 hold points between the
       160 and 320 ps ``D`` slews outside 5% or 2 ps, all on the safe side
       (a later hold than the cell needs, by up to 4.5 ps).
   * - R37
     - An x2 stage doubles every capacitance with its current, so its time
       constants stay the same, and one ucml_buf_x1 on both latch clocks of
       the flip-flop reaches about a third of its swing at 4 GHz.
     - serious
     - The x2 fallback is withdrawn. ucml_dff buffers each latch clock inside
       the cell, and the toggle rate rests on the sizing study, with the
       hardened hold bounded by the latch's CLK-to-Q delay.
     - The ``dff`` toggle bench with a ucml_buf_x1 on ``CLK``, and the table
       of the sizing study.
     - partly covered: the latch sizing study runs every variant with one
       ucml_buf_x1 for both latch clocks and with one for each, and a buffer
       for each clock gained one or two steps of 0.25 GHz. No x2 stage was
       studied, as the fix withdraws it. Open: ucml_dff with a clock buffer
       for each latch.
   * - R38
     - The kit's LVS deck joins every ptap to one substrate net, so slice LVS
       passes with a cut VSS rail or with a tail ring that has no metal strap
       to VSS.
     - serious
     - A project check traces each cell and slice through contacts, metals
       and vias only, and must find one VDD, one VSS and one ``VBN`` net with
       every ring strapped to VSS. A removed ring strap and a cut VSS rail are
       planted against it.
     - That check and its two faults on every CI run, and the ``ser2``
       far-tail row.
     - open: the metal connectivity check and its two faults come with the
       slices.
   * - R39
     - The Release 2 projection was smaller than its own scaling rule gives,
       priced no stage for a 2-core machine, and started from a run that
       shared the machine.
     - serious
     - The budget is 45 minutes of wall time on 2 cores at every release,
       pools are sized from the cores the process may use, and a step over
       budget cuts its own runs first.
     - The stage table that ``.ci/run`` prints, and each closing note.
     - covered: the budget is 45 minutes on 2 cores, ``.ci/run`` prints the
       wall time and core-minutes of each stage, the tests and the
       characteriser size their pools from ``os.sched_getaffinity``, and every
       closing note gives the table.

Status
------

The status column uses three words:

covered
   Every test or run named for the finding exists in the repository and runs
   in CI through ``.ci/run`` today.

partly covered
   Part of the coverage runs in CI now, and the rest comes with a later part
   of the build. The entry names both.

open
   The covering test or run comes with a later part of the build, which the
   entry names. Its cells, checks, faults and rows are listed in
   ``signoff/pending`` until then, and no release is cut while one remains.

Characterisation, the kit comparison with its datasheet, the upset bench and
the views in a design run in CI today. The rest of the coverage waits for the
parts below, which follow the architecture (Build order).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Brings
   * - Hardened hold and latch sizing
     - The hardened hold with its bench and the ``latch_hold_margin`` row,
       the sizing study, and the cure of ``upset_storage``
   * - Later cells
     - ucml_buf_x2, ucml_buf_x4, ucml_dff, ucml_xor2, ucml_and2 and ucml_end
       with their benches, and the ``dff`` toggle bench
   * - Release 1 slice
     - ``ucml_ser2`` placed, routed and merged, its LVS, the ``ser2`` bench,
       the one-cell bias-track fault and the metal connectivity check
   * - 4:1 serializer slice
     - The slice bench with its error and farthest-stage rows
