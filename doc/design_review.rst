Design review
=============

This is the table of faults that reviews of the wucml plan found, each with the case that fails,
its severity and the change made to the plan. A row stays in the table after its fix is in place.
The last column names the test or run in this repository that exercises the case, or the part
that will bring that test when it lands.

Review of the plan
------------------

Three reviewers read only the requirements and the plan, before any design work. Each looked for
one kind of fault: ordinary operation (O), limits, errors and mode changes (L), and budgets (B).
The plan was changed for every row, and no requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - ``wucml build cml_latch`` writes a new GDS, then finds the char table older than the
       layout and never writes specify.
     - high
     - Each char table stores a digest of the drawn shapes it was measured on. Build compares
       that digest with the current layout and never looks at file times.
     - ``tests/test_build.py``: a build in a copy of the project's files with no ``build/``
       folder writes specify for ``cml_and2`` (``test_build_from_a_clean_clone_writes_specify``),
       and a moved shape stops the build and writes nothing
       (``test_changed_shape_stops_the_build_and_writes_nothing``). The digests are listed in
       ``lib/wucml.shapes``, written by the Liberty pass (``doc/liberty.md``).
   * - O2
     - A Liberty file made from the spec benches has no setup, hold, transition or pin
       capacitance, so signoff's liberty and arcs checks fail on ``cml_latch``.
     - high
     - A separate Liberty pass drives the declared CML edge over a grid of slew and load, and
       adds setup, hold and pulse width for the latch and the DFF.
     - Partly covered. The Liberty pass (``wucml/char/liberty.py``) drives the declared edge
       over a 5 x 5 grid of slew and load and writes transition tables, pin capacitance, leakage
       and energy. signoff liberty and arcs pass on ``cml_buf`` and ``cml_and2`` at tt and ss in
       the CI run of commit 207bcfd. Setup, hold and pulse width come with ``cml_latch``.
   * - O3
     - klayout-pex writes subcircuit ports in the layout's order, so characterisation on its
       netlist ties VDD to an output.
     - high
     - Sign-off Liberty is made from the ``signoff extract`` netlist, whose ports follow the
       schematic. ``wucml char`` reorders the klayout-pex ports by name to the CDL order.
     - ``tests/test_pex.py`` reorders the ports of a fixture netlist in klayout-pex's order
       (``tests/cases/pex/kpex_tiny_buf.spice``) to the CDL's by name, and a missing or extra port
       fails. ``doc/extraction.md`` compares klayout-pex with ``signoff extract`` per cell, and
       ``make test`` runs ``wucml char cml_buf --corners tt,ss``.
   * - O4
     - When generators write the committed views in place, a ``[[rebuilt]]`` pair compares a file
       with itself and a stale view passes.
     - high
     - Generators write only under ``build/``. ``make views`` copies the small views into the
       committed folders, and every view folder has one ``[[rebuilt]]`` pair.
     - signoff rebuilt, which compares the committed ``cdl/``, ``lef/``, ``verilog/`` and
       ``lib/`` with the copies written under ``build/``. The fault ``liberty_delay_halved``
       (``tests/faults/liberty_delay_halved.patch``) halves one entry of the committed tt library
       and is caught by ``rebuilt:lib/wucml_tt.lib`` in the CI run of commit 207bcfd.
   * - O5
     - The plan allowed CI 120 minutes, while the requirement is 60.
     - medium
     - The budget is 60 minutes and has a column of 2-core targets.
     - ``doc/runtime.md``, with 8-core and 2-core figures, renewed by each issue.
   * - L1
     - At ss the same VBN gives 200 uA in a two-device stack and only 152 uA in a three-device
       stack, so ``and2_tail``, ``latch_tail`` and ``latch_swing`` fail.
     - high
     - The tail device must hold its current within 5% between the two drain voltages (long L
       or a cascode). The bias bench prints the tail current at both.
     - Partly covered. The ``bias`` bench prints ``bias.tail_ua`` with the tail drain at 0.25 V
       and at 0.37 V, and the ``bias_tail`` row holds at tt and ss in the sign-off run of commit
       e915511 (``doc/bias.md``). No tail of a sensible size stays within
       5% between those two voltages, so ``cml_buf`` holds its tail drain at the three-device
       value with a series device, and the project's ``buf_tail_match`` row compares its tail
       with a unit tail at that value. ``and2_tail`` (192.9 to 200.3 uA at ss, 208.6 to 214.4 uA
       at tt) and the project's ``and2_tail_match`` (at most 3.3% from the ``cml_buf`` it drives)
       hold in every input state, extracted, in the sign-off run of commit 19c212d
       (``doc/headroom.md``). ``latch_tail`` is covered when the latch lands.
   * - L2
     - IREF into an rppd swing target gives 0.301 V at tt and 0.337 V at ss, outside
       ``bias_swing``.
     - high
     - The swing target must stay inside the ``bias_swing`` limits over the rppd spread, either
       as a ratio of two like resistors or as a target centred low.
     - Spec row ``bias_swing`` at tt and ss in the sign-off run of commit
       e915511. The target is a ratio of VDD set by an rppd divider (``doc/bias.md``).
   * - L3
     - Inputs on a lower pair never cross a threshold placed at 50% of the upper swing, so the
       arcs from B, CK and S cannot be measured.
     - high
     - Every pin uses one level. A cell shifts the level internally, ahead of each lower pair.
     - Partly covered. ``cml_and2`` shifts B inside the cell, and its ``and2`` bench measures the
       lower arc from B at the pin level (``and2_delay_lower``, sign-off run of commit 19c212d).
       signoff arcs measures the arcs from B of ``cml_and2`` at the pin level and passes in the CI
       run of commit 207bcfd. ``cml_latch`` is covered when it lands.
   * - L4
     - The O1 failure, reached through a fresh CI checkout whose file times carry no build
       order.
     - high
     - As O1.
     - As O1. The copy that test builds in has fresh file times, and the build reads none.
   * - L5
     - A halved delay planted in a file that the build rewrites is overwritten before any check
       sees it. The fault list also lacked the LEF-pin fault.
     - high
     - Four faults are planted in committed files where a check must catch them, and each names
       the check that must fail.
     - signoff faults. ``lef_pin_moved`` must fail ``lef:cml_buf/pins`` on the committed LEF,
       ``bias_tail_cut`` must fail ``lvs:cml_bias``, and ``liberty_delay_halved`` must fail
       ``rebuilt:lib/wucml_tt.lib`` on the committed Liberty, which no build rewrites. All three
       were caught in the CI run of commit 207bcfd. The MUX2 swap lands with ``cml_mux2``.
   * - B1
     - The step targets add up to 38 minutes before ``signoff run`` on 8 cores, and
       characterisation alone reaches 72 minutes on 2 cores.
     - high
     - The ``signoff extract`` netlists are characterised in parallel, and ``signoff run`` is
       timed on 2 cores before step 2.
     - ``doc/runtime.md`` for the steps built so far. The characterisation figures are covered
       when ``wucml char`` lands.
   * - B2
     - Fourteen row cells need 784 abutment junctions.
     - low
     - An ordinary signoff run lays at most 500 junctions and notes the rest, which limits
       coverage but fails nothing. The release run lays all of them.
     - Covered when the fourteen row cells land (the abutment note in an ordinary run, and the
       release run). The five cells built today stay below the cap.
   * - B3
     - The kit's filler fills only the holes of an EdgeSeal, so a bare demonstrator gets no fill
       and fails M3.j, TM1.c, TM2.c and GFil.g.
     - high
     - A sealring or EdgeSeal frame is placed round the block before fill, and the fill cells
       carry Activ and GatPoly dummies.
     - Not covered yet. ``cml_demo1`` is routed and passes signoff drc and routed without
       density (commit 5c02702). The sealring, the kit's filler and ``density = true`` on the
       block are still open (``brief:shuttle:deck`` in ``signoff/pending``).
   * - B4
     - With VBN from the mirror at ss, the quick divider drew 92 uA and swung 0.05 V.
     - high
     - The ss stack budget is stated in numbers, and a headroom bench at ss with the mirror VBN
       runs before any stacked cell is drawn.
     - ``benches/headroom.py`` at tt and ss with the VBN and VBP of ``cml_bias``
       (``doc/headroom.md``). An uncommitted first version of the same bench chose the drive
       before ``cml_and2`` was drawn. The committed study ran at commit d3b8031, after the cell
       was drawn at commit 6f52a62. The chosen drive keeps the tail at 193 to 200 uA and the swing
       at 0.269 V or more at ss on the schematic.
   * - B5
     - Each fault reran whole checks over every cell.
     - medium
     - Each fault names one item and rebuilds only the cell it patches.
     - ``doc/runtime.md`` records the faults step. The LEF-pin fault needs no build, and each
       later fault names a build of its own cell only.

Cases from a second review of the plan
--------------------------------------

These rows were added in issue 4. They were found by reading the plan and the specification, and
nothing was simulated for them. The 22 ps figure is 37.5% of a linear 60 ps edge from rail to
rail.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With one Liberty threshold for every pin, the full-swing CMOS output of ``cml2cmos`` is
       timed at the CML threshold (1.05 V at tt, 87.5% of VDD). On a 60 ps edge that is about
       22 ps late for a rising output and 22 ps early for a falling one. Verilog specify copies
       the error, and the ``cml2cmos_delay`` row still passes because its bench measures at 50%.
     - high (timing is wrong and no row fails)
     - Built with ``cml2cmos``. The converter gets a Liberty library of its own per corner, with
       the input threshold at the CML crossing, output thresholds at 50% and slew thresholds for
       a full swing.
     - Covered when ``cml2cmos`` lands. The rule is kept in the ``cml2cmos`` row of
       ``signoff/pending``.
   * - S2
     - The replica bias loop drives VBP to the load gate of every cell in a block, and its
       stability under that load is never checked. With 100 cells the VBP pole can fall below
       the loop crossover, and the loop rings.
     - high (every swing in the block moves)
     - Built with ``cml_bias``. We state the largest number of cells one ``cml_bias`` may feed
       and bench the extracted loop with a current step at the smallest and the largest VBP
       load, at tt and ss. The loop must settle without sustained ringing.
     - The project's spec rows ``bias_overshoot`` and ``bias_settle`` on the extracted ``bias``
       bench, with VBP and VBN loaded by one ``cml_buf`` and by 64, at tt and ss, in the sign-off
       run of commit e915511. The open-loop study in ``doc/bias.md`` gives the
       crossover and phase margin at both loads.

Round 2 of the plan's review
----------------------------

One reviewer read the requirements, the revised plan and the specification, and worked cases at
ss on the schematic, with ideal 200 uA tails and 1.5 kohm loads unless stated and no wiring. The
plan was changed for every row, and no requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The AND2's lower arc at ss into one ``cml_buf`` takes 66 ps with a 24 um lower pair and
       ideal shifted edges, 115 ps through a unit shift stage and 81 ps with a 12 um pair. A 6 um
       pair is fast but leaves 0.238 V of swing. The limit is 60 ps.
     - high
     - The headroom study must meet swing, tail and the lower arc, shift included, together at
       ss, paying in current where it must, before the AND2 is drawn.
     - ``benches/headroom.py`` and ``and2_delay_lower`` in the sign-off run of each commit that
       redraws the AND2. Not met: the cell redrawn for speed takes 64.8 ps at ss and 59.4 ps at
       tt extracted in the sign-off run at commit 35c9a65 (104.3 ps at ss at commit 7eaa705), and
       no drive we could draw meets 60 ps at ss with the swing in bounds. The row stays pending
       with its figures and bound (``doc/speed.md``).
   * - R2
     - 4:1 mirror tails at ss give 147 to 165 uA at 0.15 V and 178 to 192 uA at 0.25 V. The
       AND2's tail node sits near 0.23 to 0.27 V and the buffer's at 0.37 V, so the AND2's tail
       runs about 10% below the buffer's.
     - high
     - Budget the tail at its 5% knee (0.25 V), with shift plus lower-pair VGS at most 0.83 V at
       ss and no cascode. Two-device cells may hold their tail drain at the three-device value.
     - ``bias.tail_ua`` at 0.25 V and 0.37 V (spec row ``bias_tail``), ``buf_tail`` and the
       project's ``buf_tail_match`` at tt and ss, in the sign-off run of commit
       e915511. ``cml_buf`` holds its tail drain with a series device whose gate is on VDD.
       ``cml_and2``'s tail node stays at 0.256 V or more at ss with shift plus lower-pair VGS at
       0.824 V (``benches/headroom.py``, commit d3b8031), and ``and2_tail_match`` holds within
       3.3% extracted (sign-off run of commit 19c212d).
   * - R3
     - A resistive shift with a feed-forward capacitor needs about 250 fF a side (170 um2 of
       cmim on Metal5 and TopMetal1), and its standing current through the driver's load makes
       the pin level depend on fanout.
     - medium
     - The option is dropped.
     - Row ``rc_shift`` of ``benches/headroom.py`` (commit d3b8031), with an ideal 250 fF
       capacitor: 59 ps on the lower arc but 0.243 V of swing at ss. Rejected in
       ``doc/headroom.md``. The cmim's area and the fanout effect were not simulated.
   * - R4
     - A shift stage with PMOS loads on VBP whose source sits 0.15 V below VDD carries about
       90 uA at ss, because the load saturates, not its 200 uA tail.
     - high
     - Shift-stage loads and drop are rppd, so shift and swing are ratios of like resistors
       times the mirrored current.
     - Row ``shift_pmos`` of ``benches/headroom.py`` (commit d3b8031). With the bias cell's own
       VBP (about 0.17 V at ss) the PMOS loads carried 182 uA, not 90 uA, so the case as written
       did not reproduce. The option still fails: its low level of 0.25 V starves both tails and
       leaves 0.21 to 0.25 V of output swing. The rppd shift stage is drawn.
   * - R5
     - IREF is a current, so a ratio of like resistors only divides VDD. Set to 0.300 V at tt,
       it reads 0.270 V at ss, on the floor. IREF times rppd rises about 12% at ss.
     - medium
     - State the form and centre it: a VDD ratio near 0.315 V at tt, or IREF times rppd near
       0.282 V. 12 mV each side is left for offsets.
     - Spec row ``bias_swing`` at tt and ss in the sign-off run of commit
       e915511. ``cml_bias`` uses a VDD ratio (``doc/bias.md``).

Risks of the plan, measured on the first block
----------------------------------------------

This row was added in issue 7, from the risks listed in the plan. It was measured on
``cml_demo1`` (``doc/demo.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - OpenROAD routes the two wires of a pair as plain nets, so one wire of a pair can be
       longer or more loaded than the other and arrive late.
     - medium
     - The pairs are measured, not constrained. The ``demo1`` bench splits each pair's lag into
       the part that keeps its sign on both edges (the wires) and the part that changes sign (the
       cell), and ``benches/skew_check.sp`` checks the split against 0.69 R C on one cell.
     - ``demo1`` bench in the ``signoff run`` of commit 5c02702: no pair of ``cml_demo1`` is more
       than 0.9 ps apart at tt or ss, against 35 to 38 ps a stage. No spec row bounds the skew.

Cases from a new user's first steps
-----------------------------------

These rows were added in issue 15. The library was tried on a fresh clone by reading only the
README, and the AND2's bench was read against a chain that holds B low for long.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The README's Python example raised ``AttributeError``, because ``import wucml`` did not
       reach ``wucml.cells``.
     - medium
     - The package loads ``cells``, ``bias``, ``stick`` and ``template`` on first use.
     - ``tests/test_cli.py`` runs the README's marked example in a fresh interpreter.
   * - U2
     - Each ``wucml`` line of the README gave ``command not found`` after ``make``.
     - medium
     - The README says to activate ``.venv`` or to call ``.venv/bin/wucml``.
     - ``tests/test_cli.py`` parses each README line with the command's own parser.
   * - U3
     - A read-only ``build/`` or an ``--out`` that names a file ended in a traceback.
     - low
     - One line naming the path and the cause, and a non-zero exit code.
     - ``tests/test_build.py``, four cases.
   * - U4
     - A failure while the views were moved left a cell's CDL and digest new and its GDS, LEF and
       Verilog old, and stopped builds left scratch folders behind.
     - high
     - The old views are kept aside and put back on any failure or signal. Scratch folders carry
       the process number, and a build removes those of ended builds.
     - ``tests/test_build.py``: the third view's write fails and every view is as before.
   * - U5
     - ``wucml demo --threads 0`` was accepted, and OpenROAD then took every core.
     - medium
     - ``--threads`` and ``--jobs`` take whole numbers of at least 1.
     - ``tests/test_cli.py``, with 0, -3, 1.5, a word and nothing.
   * - U6
     - A kit without its technology LEF gave "run wucml build all first". Only the Makefile
       applied the README's default for PDK_ROOT.
     - medium
     - The message names the kit file. ``wucml`` and the Makefile share the default ``/opt/pdk``.
     - ``tests/test_demo.py`` and ``tests/test_build.py``.
   * - U7
     - No command listed the cells, ``build`` did not say where it wrote, and several arguments
       had no help.
     - low
     - ``wucml cells``, the folder printed after a build, and help on every argument.
     - ``tests/test_cli.py`` walks every argument of every command.
   * - U8
     - The README did not say which expected calls are not built yet.
     - low
     - A README section names them and points at ``signoff/pending``.
     - The README.
   * - U9
     - The Makefile named its interpreters by paths of one machine.
     - medium
     - ``python3.11`` and ``python3.12`` from PATH when they start with an empty HOME, the old
       paths as the fallback, ``PY311`` and ``PY312`` to override.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - U10
     - ``wucml/stick.py`` and ``wucml/draw.py`` imported each other.
     - low
     - The kit's loading moved to ``wucml/kit.py``, and the cell description to
       ``wucml/cells/spec.py``.
     - ``tests/test_imports.py`` fails on any import circle in the package.
   * - U11
     - The ``and2`` bench held B low for about 1 ns before the lower arc's rising edge, drove
       each input from one ``cml_buf`` and left its load unloaded. The node between the pairs
       keeps rising for tens of ns while B is low, so the bench read 90.2 and 100.5 ps at tt and
       ss where a chain that holds B low for long sees 94.4 and 104.3 ps.
     - high
     - Each edge of the ``and2`` bench starts from the DC operating point of the state before it,
       on a chain of its own. Every bench that times an arc and the headroom study drive the
       inputs through two ``cml_buf`` and load the load. The glitch when B switches with A low is
       printed.
     - Sign-off run of commit 7eaa705, ``benches/and2_hold_tt.sp`` and ``benches/and2_hold_ss.sp``
       (``doc/headroom.md``), and ``tests/test_glitch.py``.

Round 3 of the plan's review
----------------------------

One reviewer read the requirements, the revised plan and the specification, and worked cases at
ss on the schematic, with the built ``cml_bias`` and 5 fF on every output net. The rows are about
speed at the slow corner, the latch's clock drive and the divider. The plan was changed for every
row, and no requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A latch sized for a shifted clock (6 um hold pair) gets a pin-level clock in the block.
       Held against an opposite D it flips 647 ps after D moves, an 8 um hold pair holds 0.138 V,
       and a divider built from it gives at most 0.45 mV of output at 0.5 to 2 GHz.
     - high
     - Every clock input stays at the pin level. Any shift sits inside the latch, as a stage of
       200 to 400 uA with the AND2's levers.
     - The issue that draws ``cml_latch`` (held swing against an opposite D at ss in the latch
       bench) and the issue that builds the divider in ``cml_demo1``. Until then,
       ``benches/latch_study.py`` at commit 35c9a65 shows the effect on the schematic: with the
       clock at the pin level an 8 um hold pair holds 0.172 V and its divider loses the state at
       ss (``doc/speed.md``).
   * - S2
     - With a 300 uA clock buffer the shifted clock's top is 0.905 V and latch Q's bottom 0.82 V at
       ss, so no library threshold lies within 35% of the swing of both crossings, an error of
       about 20 ps whose sign changes with the edge.
     - high
     - One pin level for every cell. A second level is dropped for the first release.
     - Sign-off's liberty and arcs checks on ``cml_latch`` when it is drawn. The cells drawn so
       far keep the one level: ``cml_and2`` shifts B inside the cell, and liberty and arcs pass on
       it in the sign-off run at commit 35c9a65.
   * - S3
     - A wider clock driver and a clock buffer cell in ``cml_demo1`` would be drawn before the four
       first-release cells pass.
     - medium
     - The clock driver is built from first-release cells (two ``cml_buf`` with their outputs
       joined). Wider drives come before ``cml_div24``.
     - The issue that builds the divider in ``cml_demo1``, whose table may name only
       first-release cells. Not built yet (``brief:demo:first``).
   * - S4
     - 200 fF of cmim a side is about 121 um2 and needs Via3 to TopMetal1 in a 282 um2 cell whose
       Metal4 is routing and strap space. A strap group lies over a 24 um cell at every placement,
       and the lever reached 59.9 ps with ideal capacitors, with no margin.
     - medium
     - The capacitor lever only with a template exception stated first (a Metal4 keep-out in the
       LEF, strap positions kept off it by the tiler, the routed check). Otherwise it is listed as
       rejected with its numbers.
     - ``doc/speed.md`` (Levers rejected) from ``benches/headroom.py`` at commit 35c9a65. Ideal
       200 fF capacitors take the redrawn cell to 59/56 ps at ss on the schematic, and a drawn
       cell reads up to 2.1 ps slower extracted, so no capacitor was drawn and the template has no
       exception.
   * - S5
     - With no initial condition a divider stays balanced, and its 0.24 uV of noise crosses zero
       every 2 ns at a 1 GHz clock, so a check of the period alone passes.
     - medium
     - Every divider bench starts from a set state (``.ic`` or ``start``) and judges the swing as
       well as the period. ``cml_latch`` and ``cml_dff`` declare ``start``.
     - The divider runs of ``benches/latch_study.py`` start from ``.ic`` and need 0.1 V of
       swing each way, and ``tests/test_latch_study.py`` holds a case with the right period and
       too little swing. The demo1 divider bench and the DFF's toggle bench come with their
       issues.

Round 4 of the plan's review
----------------------------

One reviewer read the requirements, the plan with its bullets on paths, a measurement of six
``cml_buf`` in OpenSTA against ngspice, and sign-off's pages on models and the specification. The
rows are about the timing views of a pair. The plan was changed for every row, and no
requirement or limit was eased. P3 comes with the latch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - With arcs from A_N taken under the mirror-image drive, the rising path of six buffers reads
       350 ps in OpenSTA against 190 ps at the crossing (+84% at tt, +62% at ss), because the
       falling pin of each pair passes its 50% point 36 ps after its partner and STA keeps the
       later route.
     - high
     - Complement arcs come with a load that makes the two edges of an output alike, and every
       path is judged as the worst arrival over both start pins. The load was tried first.
     - ``doc/edges.md``: the rppd load beside a narrow PMOS in every cell and the replica, then
       the arcs from A_N and B_N. The ``paths`` bench takes the later of both start pins
       (``tests/test_paths.py``, unequal arrivals in both orders). Complement arcs on the old load,
       tried on a scratch library of the work tree at commit 1d52f4f, read buf6 rising +86.7% at
       tt. With the new load every path reads +0.5% to +26.0% in the sign-off run at commit
       605d58a, and -6.1% to +16.0% at commit f618857 with the driver waveform measured again.
       ``path_error`` stays pending.
   * - P2
     - A library that gave every pin's real 50% time exactly still reads -6.1% and +8.5% from y1
       to y7 of a chain at tt (y1, after an ideal source, crosses at 0.55 of its swing, y7 at
       0.63), and -10.3% and +12.8% to y7_N. The figure had only a max, so a signed worst of -21%
       passed.
     - high
     - Paths start and end on ``cml_buf`` outputs in a steady chain (two lead-in buffers, one
       trailing), end on the pin of the start's sense, and the bench prints the largest
       magnitude. The stretch row names a comparison at 50%.
     - The ``paths`` bench (``benches/paths.sp``, ``wucml/char/paths.py``, ``doc/paths.md``).
       ``tests/test_paths.py`` fails errors of +10.5% and -10.5% and picks the worst from unequal
       errors in both orders. In the sign-off run at commit 4bc4a06 ``error_pct`` is 153.6% at tt
       and 125.9% at ss, and ``path_error`` is pending.
   * - P5
     - The specify delays (centre entries, 30.6 ps rising and 55.2 ps falling for ``cml_buf`` A to
       Y at tt) narrow every low pulse by 24.6 ps a stage. In Icarus a 5 GHz clock is gone after
       three buffers, and 2.5 GHz after eight. A timescale of 1ps/1ps also rounded 30.6 ps to 31.
     - medium
     - The Verilog timescale is 1ps/100fs. The specify delays are taken at the chain's operating
       point, and the paths bench runs the same chain in Icarus and prints the rise less the
       fall for each stage.
     - ``tests/test_verilog.py`` (the timescale, and a delay 0.1 ps either side of an edge in
       Icarus). The ``paths`` bench prints -24.6 ps a stage at tt and -22.2 ps at ss in the
       sign-off run at commit 4bc4a06, because the delays are still the table's centre entries.
       At commit 605d58a they are taken at the operating point of a steady chain, and the chain
       reads -5.9 ps a stage at tt and -8.9 ps at ss, and -4.1 and -6.4 ps at commit f618857
       (``doc/edges.md``).
   * - P3
     - Setup, hold and CK to Q taken under the mirror-image drive are about 36 ps off for D and CK
       fed by ``cml_buf`` (the latch's setup 35.8 ps optimistic, the DFF's hold for a falling D
       likewise), against a 100 ps half period at 5 GHz.
     - high
     - The ``paths`` bench takes a register case for every sequential cell as it lands, fed and
       clocked through ``cml_buf``, with OpenSTA's setup and hold against the ngspice edge where
       Q first fails, at tt and ss.
     - Not built: no sequential cell is drawn yet. The register case of ``cml_latch`` comes with
       the latch (``brief:liberty``).
   * - P4
     - Tables taken with a real partner edge, with 'tool:' rows on the arcs items, would leave
       nearly every delay and slew item of every CML cell ungated, though sign-off's mirror-image
       drive is its documented convention for legal pairs, not a fault.
     - high
     - That remedy is dropped. If the load and the convention both miss, ``path_error`` stays
       pending with its figures.
     - Sign-off's arcs check on every CML cell: 125 of 125 items pass with the complement arcs in
       the sign-off run at commit 605d58a. ``signoff/pending`` holds ``path_error`` with its
       figures and no 'tool:' row.

