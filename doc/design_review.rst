Design review
=============

This page records the reviews of the iccarry architecture and of the parts
built on it, and the cases found while they were built, with the fix for each
and the test or run that covers it. Where that test is not built yet, you will
find the row of the sign-off pending list that stands in for it.

Review of the plan
------------------

The findings below are taken from Design review of the plan, sections 1 to 13,
whose reviewers were given only the specification and the plan. Each finding
comes with a failing case worked through the plan, and the plan was corrected
afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One, two and three stacked lv devices swept from 0.15 V to 1.2 V at
       ``mos_tt`` cannot be fitted within 10%, because with VT fixed the log
       of equation 2 is a quadratic in VDD whose best worst point is 37% to
       42%. A least-squares fit in log current misses at about 90 of 106
       points, by up to 52.9% for the NMOS 2-stack at W = 1 um.
     - serious
     - The model is fitted in a near-threshold window that contains the
       chosen near-threshold supply and in a strong-inversion window from
       0.7 V to 1.2 V, each in log current with its misses printed. Windows
       of 0.15 V to 0.40 V and 0.7 V to 1.2 V fit within 3.4% and 4.3%. The
       whole-sweep fit is printed as a result and is not held to a limit.
     - Pending row ``study:sizing/fit_windows``, because the sizing step is
       not built.
   * - 2
     - With the carry precharge PMOS of ``icc_fa_dmla`` gated from ``A`` in
       static mode and A=0, B=1, CI=1, the carry-bar node sits at 0.16 V to
       0.33 V while ``CO`` stays at 1.1997 V (tt) and 1.080 V (ss). Every
       output stays within 10% of a rail, so ``logic`` passes, although the
       supply current rises from 18 pA to 45 uA at tt and from 0.14 nA to
       22.5 uA at ss.
     - serious
     - An ``iddq`` testbench runs every input state of each DML cell and
       array in static mode against a maximum written in the specification,
       and the fault entry names that row. The design is not weakened for
       the sake of ``logic``.
     - Spec rows ``iddq_dmla`` and ``iddq_add8_dmla``, and the planted
       fault ``data_gated_precharge``, which ``iddq_dmla`` catches at
       63.7 uA (``tt``) and 35.3 uA (``ss``) against a bound of 20 nA.
   * - 3
     - When the clock of a dynamic array is stopped low and ``DYN`` is then
       lowered, the latch (open only while ``CK`` is high) holds
       ``DYNq = 1``, so ``KA`` stays at 0 and ``KB`` at 1. A Type B majority
       stage held in discharge with A=0, B=0, CI=1 then drives ``CO`` to
       1.20 V, and each contending Type A gate draws 22 uA to 45 uA. Power-up
       with ``CK`` low and the latch set fails in the same way.
     - serious
     - The driver computes ``KA = CK | !(DYN & DYNq)`` and ``KSA`` in the same
       form, so leaving dynamic mode takes effect at once. The mode driver
       testbench gains a stopped-clock case and a power-up case with the
       latch set by ``.ic``.
     - Pending row ``bench:modedrv``, because the mode driver and its
       testbench are not built.
   * - 4
     - The platform's power grid has only Metal1 followpins and top-metal
       stripes, and its rows are cut 40 um around each macro, so nothing
       reaches the Metal1 rails of the arrays. Each array's NWell floats and
       the block fails LVS, and a macro grid alone cannot land because the
       slices fill Metal2 over their rails.
     - serious
     - The template reserves two Metal2 supply tracks per slice, strapped to
       the rails through Via1. The block has its own grid script with a
       macro grid, and the pin-access checker keeps the supply tracks free.
     - Pending row ``block:routed``.
   * - 5
     - The planned 22 minutes on 8 cores before ``signoff`` amount to 176
       core-minutes. Arcs, side states, a 7 by 7 grid and two corners come to
       12,800 to 25,200 ngspice points (86 to 155 core-minutes at 0.4 s a
       point), which with the 18 testbench runs and DRC of ``signoff`` gives
       about 95 to 100 minutes on 2 cores.
     - serious
     - The budget is set at 110 core-minutes. Each arc grid runs in one
       ngspice process, side states are screened at the grid corners, and
       the testbenches run only inside ``signoff``.
     - ``.ci/run``, which prints the run count, wall time and CPU time of
       every step. The characterisation budget stays open as pending row
       ``char:budget``.
   * - 6
     - On a static 8-bit array with 64 seeded vectors the testbench gives
       235 fJ per addition against about 127 fJ of Liberty internal energy
       (ratio 1.85, from glitches and load), and a Liberty with doubled
       energy gives 0.93, so no tolerance separates the right view from the
       wrong one. Area against pitch times height compares the template with
       itself, and a mean of rise and fall delay passes a Liberty whose edges
       are swapped.
     - serious
     - Energy is compared on one glitch-free event with Liberty internal
       energy plus load CV² within 25%. Area is compared with a hand count
       of poly columns, and rising and falling delay are compared apart.
     - Pending row ``bench:second_sources``.
   * - 7
     - The kit's 8-bit all-propagate ripple takes 1.60 ns rising and 2.35 ns
       falling at ss, so even an array twice as fast needs a ``CKd`` delay of
       at least 1.56 ns. That delay needs about 38 ``sg13g2_inv_1`` stages or
       four long-channel stages (60 or more devices with the latch, against
       20 planned), and four long-channel stages cost 174 fJ a cycle at tt,
       about 74% of a static addition. A symmetric chain also forces a clock
       period of at least twice its delay.
     - serious
     - The delay chain resets promptly when ``CK`` falls and is sized from
       the measured slow-corner ripple plus 30%. The mode driver has its own
       width and its energy is reported apart from the slices, and
       ``min_period_ps`` is reported beside delay per bit.
     - Pending rows ``bench:add8/sum_margin_ps`` and
       ``bench:add8/min_period_ps``.
   * - 8
     - A cell LEF whose pin ``A`` names ``LAYER Metal9`` raises only warning
       ODB-0176 in OpenROAD, and ``read_lef`` returns with pin ``A`` present
       but without shapes, so every shape rule passes it. A pin left out of
       the LEF passes as well.
     - serious
     - The checker fails on any OpenDB warning or error while reading. It
       requires every pin that the template lists, with a shape on its
       layer, and fails any signal pin without a shape.
     - Pending row ``check:pinaccess``.
   * - 9
     - A patch that swaps ``KA`` and ``A`` in the ``.subckt`` line of
       ``icc_fa_domino`` leaves the layout unchanged. The array testbenches
       simulate the netlist extracted from that layout, so they pass.
     - minor
     - The fault names LVS of ``icc_add8_domino``, whose schematic places the
       slices by position and is written once by hand.
     - Pending row ``fault:clock_a_swap``, which is covered by LVS
       of ``icc_add8_domino`` once that array is built.
   * - 10
     - ``CI``, ``CO`` and the four clocks are Metal1 edge stubs and
       feed-throughs without a Metal2 track, so a Metal2 reach rule fails
       every slice and invites a quiet exemption.
     - minor
     - Abutment pins have a rule of their own. Each must be on Metal1, touch
       its edge at the template's ``carry_y`` or ``clock_y`` and be free of
       obstruction.
     - Pending row ``check:pinaccess``.
   * - 11
     - Bit 0 of the mirror array takes true operands and returns ``SN0``,
       while bit 1 takes ``AN1``, ``BN1`` and the complemented carry and
       returns true ``S1``, so the sums run ``SN0 S1 SN2 … S7``, the opposite
       of the operands. A structural model agrees with the netlist whichever
       way the ports are named.
     - minor
     - The array ports are stated explicitly in the iccarry architecture,
       section Cells. Every array testbench takes its expected values from a
       behavioural 8-bit adder written apart from the slice models.
     - Pending row ``array:icc_add8_mirror``. The array is built and its
       ports are those above, but its testbench is not written.
   * - 12
     - The kit centres its rails on the row boundary (VSS at -0.22 um to
       0.22 um), while the template keeps them inside it (0 to 0.44 um), so
       the plan's claim that the rails equal two kit rows was false.
     - minor
     - The claim is dropped. The template keeps its rails inside the
       boundary, and the template check compares the drawn rails and well
       with the numbers in the template.
     - The template check (``layout/template_check.tcl``), which
       ``make test`` runs on ``icc_fa_mirror`` and ``icc_add8_mirror`` in
       CI, and its unit tests in ``tests/test_template_check.tcl``.
   * - 13
     - The planned 7.56 um slice leaves each row a Metal1 band of about
       2.76 um, which with two clock tracks between the diffusions was
       expected to leave 1.28 um for NMOS and PMOS against 1.86 um in the
       kit's x1 cells. The first slice (``icc_fa_mirror``) needs six Metal1
       levels in that gap at a 0.40 um pitch with 0.22 um lines, for three
       input links or pads and the ``CON`` pad in the sum row, the carry
       stubs in the carry row and two clock feed-throughs in each row, which
       would leave only about 0.66 um.
     - minor
     - The first slice layout raised the height to 9.24 um with six levels
       per row gap. The template was then set again from a column budget
       (third review, T1). It now has three levels per gap, 0.74 um and
       1.12 um device bands and a height of 8.16 um, because Metal2
       jumpers, Metal2 verticals and poly that runs through both rows
       replace most Metal1 links. The NWell band (2.25 um to 5.91 um)
       still does not match two kit rows.
     - DRC and LVS of ``icc_fa_mirror`` and ``icc_add8_mirror`` in
       ``signoff run``, and the template check, all passing.

Second review
-------------

The two cases below were found later by reading the iccarry architecture.
Neither was simulated, and neither fix is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Entering dynamic mode can start a precharge in mid-phase and cut it
       short. With ``DYN`` from a rising-edge flip-flop rising 0.2 ns after
       ``CK`` rises, the open latch gives ``DYNq = 1`` while ``CKd`` is still
       low, so ``KSA`` falls for about 2 ns in the middle of a static
       addition. With ``CK`` stopped low, lowering and raising ``DYN`` sets
       ``KA`` low at once, and the next rising ``CK`` finds the carry nodes
       not precharged.
     - serious
     - Planned. The latch of the iccarry architecture, section Mode driver,
       is replaced by a flip-flop clocked on the falling edge of ``CK`` and
       cleared asynchronously while ``DYN`` is low. Both sequences are added
       to the mode driver testbench.
     - Pending row ``bench:modedrv``, because the mode driver is not
       built.
   * - B
     - The Verilog models of the arrays are never compared with the
       extracted arrays. The iccarry architecture, section Modes as condition
       sets, lets testbench rows stand in for ``logic`` and ``arcs`` of all
       six arrays, although every one of them has logic, so a model with the
       sum polarity reversed (``S0 SN1 …`` in place of ``SN0 S1 …``) would
       pass.
     - serious
     - ``logic`` is enabled for every array on a bounded vector set that
       includes full ripples. The reduced-grid Liberty was dropped for its
       cost (fourth review, finding F1), so an array has no ``arcs``.
     - ``logic`` of ``signoff run`` on ``icc_add8_mirror`` and
       ``icc_add8_dmla``, and the pending rows of the arrays not built.

Third review
------------

The findings below are taken from Design review of the plan, section Third
review, whose reviewer was given the specification and the changed plan. It
covers two clock levels, the mode driver's polarity input, the width floor
and the area reference.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The DML and domino sum rows have nine gate columns at the
       generator's contacted pitch of 0.51 um and need five Metal1 levels,
       so with trunks and straps beside the chains a DML slice needs 17
       tracks and 9.76 um (79.6 um²), and the mirror slice 70.3 um². A
       59.9 um² bound as a goal would fail all six slices and block every
       release.
     - serious
     - The kit-cell full adder's 59.9 um² is a stretch ``[[spec]]`` row on
       each adder slice's area, printed and gating nothing. The column
       budget in ``doc/template.md`` uses poly that runs through both rows,
       Metal2 jumpers over the diffusion and Metal2 verticals in the gaps,
       which bring every slice to three levels per gap and the template to
       13 by 17 tracks (6.24 um by 8.16 um, 50.9 um²).
     - Row ``mirror_area`` in ``signoff run`` (50.918 um² for the redrawn
       ``icc_fa_mirror``). The budget of the five undrawn slices is a
       draft on paper, so their pending rows stand in until each is drawn.
   * - T2
     - With ``DYN`` on both the data and the clear of the driver's
       falling-edge flip-flop, lowering ``DYN`` 200 ps or 20 ps before or
       after the falling edge of ``CK`` always gives ``DYNq = 0``. A setup
       or hold value for a falling ``DYN`` has no observable effect, so the
       ``arcs`` and ``liberty`` checks cannot both pass.
     - serious
     - The flip-flop's data is tied high and ``DYN`` is its clear only. Its
       Liberty gives recovery and removal of ``DYN`` against the falling
       edge of ``CK``.
     - Pending rows ``library:icc_modedrv`` and ``bench:modedrv``, because
       the mode driver is not built.
   * - T3
     - With ``DYN`` raised during a high phase, ``K`` fell 642 ps after the
       next falling edge of ``CK``, against 234 ps one cycle later, so the
       first precharge is 0.41 ns shorter at the slow corner.
     - minor
     - The plan's claim that the first precharge is never cut short is
       withdrawn. The ``modedrv`` testbench prints the first low time of
       ``K`` and ``KS`` against a stated minimum, and the low phase of
       ``CK`` is sized to cover it.
     - Pending row ``bench:modedrv``.
   * - T4
     - With the polarity input high the driver's ``KS`` output is ``KSB``,
       so ``sum_margin_ps``, defined up to ``KSA`` rising, has no net to
       measure in ``icc_add8_dmlb``.
     - minor
     - ``sum_margin_ps`` is measured to the evaluating edge of ``KS``
       (``KSA`` rising or ``KSB`` falling).
     - Pending row ``bench:add8/sum_margin_ps``.
   * - T5
     - A template row naming ``K`` and ``KS`` makes the rule "a pin that the
       template lists but the LEF lacks" fail the redrawn mirror slice,
       which has no clock pins, and every slice whose pins are ``KA``,
       ``KSA``, ``KB`` or ``KSB``. The template reader also still demanded
       exactly ``KA KB KSA KSB``.
     - minor
     - The template has two clock levels (``K`` and ``KS``) and a
       ``clocks`` map of pin names per slice type. The reader refuses a
       third or a missing level and a map entry that names an unknown
       level. The template check tests each cell against its own entry, so
       a clock that a cell carries is never skipped and one that it lacks
       is never demanded.
     - Unit tests ``template.clock_y.*`` and ``template.clocks.*``, and the
       template check's tests ``template_check.clock_y.*`` of a missing
       and an unexpected clock track.
       The pin-access side stands in pending row ``check:pinaccess``.

Found while drafting the column budget
--------------------------------------

The cases below were found while the five undrawn slices were drafted and
placed on paper for the column budget in ``doc/template.md``. Each was
shown by a Magic probe of the kit's device generator, by the bounded
search over Euler paths and levels, or by an ngspice run of a drafted
netlist at the typical corner, as the row says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 0.30 um PMOS chain abutting a 1.12 um PMOS at one shared contact
       fails Gat.d by 0.03 um (Magic probe), so every DML row needs a
       diffusion break before its inverter and the DML sum rows need ten
       gate columns. Their diffusion then ends at 5.97 um, where the taps
       of the 13-track template sit.
     - serious
     - Ten columns fit between the straps when the last contact column
       carries no Metal2. The taps of such rows move where the row leaves
       room, or the bit pitch grows to 14 tracks, on which the mirror
       slice, array and pair were rebuilt unchanged and passed DRC, LVS
       and the template check in a scratch run.
     - DRC of ``icc_fa_dmla`` in ``signoff run`` and its template check,
       cases D1 and D2 below. Pending row ``template:taps_full_rows`` for
       ``icc_fa_dmlb`` and the domino.
   * - C2
     - In the drafted domino sum row the foot node and ``m3`` alternate
       along the diffusion, and the bounded search (one jumper per band)
       found no plan on three levels. It routed 80 of 90 row pairs with
       two more levels, which would make the template 10.08 um tall and
       every slice 62.9 um².
     - serious
     - Not fixed. Two jumpers at different heights across the NMOS band
       and links inside the domino's empty PMOS band were not searched
       and may avoid the extra levels. The template is kept at three
       levels for the five slices whose fit is shown.
     - Pending row ``template:domino_fit``.
   * - C3
     - With the inputs held through precharge, the 0.30 um precharge or
       discharge device of a drafted DML slice loses to its sized network.
       The carry-bar node of ``icc_fa_dmlb`` reached 0.92 V and 1.05 V
       instead of 0 V in two of eight states. Every evaluation still gave
       the right outputs in that run.
     - serious
     - Not fixed. The contention current and the evaluation after it must
       be measured in the dynamic condition set and the dynamic array
       testbench before the DML sizing is settled.
     - Pending row ``dml:precharge_contention``.

Review of the new template
--------------------------

The template of ``layout/template.tcl``, its budget in ``doc/template.md``
and the redrawn mirror slice were read by a reviewer who had no part in
them and was given the specification, the plan and these files. The
reviewer ran the kit's DRC and LVS on probe layouts and OpenROAD's pin
access on the slice and the array in a scratch copy, but no ngspice run,
and did not check the mode driver, the routed block's TopMetal grid or the
domino's fit. Each case below was shown by the kit's DRC on a probe layout,
except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A row whose diffusion runs to contact column c9 (5.46 um), as the
       drafted DML carry rows and majority slices do, met the substrate
       taps at x = 5.42 um: 8 errors (Act.b 0.14 um, pSD.d 0.11 um, pSD.j
       0.27 um, because Magic draws the pSD 0.03 um wider than the tap).
       The height table also gave a wrong reason for the space between the
       PMOS diffusion and the VDD rail.
     - serious
     - The substrate taps move to x = 5.67 um to 6.05 um, 0.21 um from
       such a row, and grow to 0.52 um tall beside the chains with their
       contacts under the rail. The height table is corrected.
     - DRC of the three built cells in ``signoff run``; the probe row was
       clean after the fix in the review's scratch run. Ten-column rows
       stay in pending row ``template:taps_full_rows``.
   * - R2
     - Two ``icc_add8_mirror`` stacked with their VSS rails together, and
       two ``icc_fa_mirror`` placed as instances side by side with the
       second flipped, failed pSD.b (0.22 um against 0.31 um), because the
       tap pSD came 0.11 um from the edge. ``icc_flip2_mirror`` passed only
       because Magic redraws the implants when it flattens the pair.
     - minor
     - The substrate taps keep ``tap_edge`` (0.19 um) from the top and
       bottom edges, so their pSD stays 0.16 um from every edge. Both
       compositions were clean after the fix in the review's scratch run.
     - Pending row ``check:instance_abutment``, because no
       instance-level composition runs in CI.
   * - R3
     - Level N1 at 1.10 um leaves a 0.19 um window above the VSS rail
       where a Via1 landing on a 0.30 um contact needs 0.21 um. The
       drafted ``icc_fa_dmlb`` sum row runs N1 over such a contact (node
       ``m3``, which carries a jumper); the probe failed M1.b at 0.14 um.
     - minor
     - N1 moves to 1.14 um with a 0.40 um by 0.23 um pad at such
       contacts, which the probe passed. ``doc/template.md`` says so.
     - Pending row ``library:icc_fa_dmlb`` until that slice is drawn.
   * - R4
     - The planned pin-access rules fail the drawn views. The template
       lists pins ``A``, ``B`` and ``S``, while the mirror slice names
       ``SN`` and ``CON`` and the array indexed pins, and the LEF pins
       ``SN`` and ``CON`` hold Metal2 off the track centres (x = 2.25 um,
       2.505 um and 4.80 um). Shown by reading the LEF, not by a run.
     - minor
     - The template gains a pin-name map per slice type and bit, as for
       the clocks, and the LEF writer puts a pin's Metal2 that is off its
       track under OBS. Not built yet.
     - Pending row ``check:pinaccess``.

Found while drawing the DML Type A slice
----------------------------------------

The cases below were found while ``icc_fa_dmla`` was drawn, by the template
check and by the kit's DRC on the built slice and on compositions of it
placed as instances.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With c0 on track 1, the sum row's 0.30 um PMOS reached c10 at
       5.82 um, across the NWell tap at 5.67 um to 6.00 um. Its NWell (NW.c)
       ended at 6.28 um, 0.04 um past the right edge, which the template
       check refused. Drawn against the rail edge of its band, the chain
       also came 0.16 um from the tap's diffusion (Act.b asks 0.21 um),
       by arithmetic.
     - serious
     - The slice raises that chain to 4.62 um, so that its pSD keeps
       0.04 um from the tap (pSD.d1), and starts its columns left of
       track 1. The template and its taps are unchanged.
     - ``make template-check`` and DRC of ``icc_fa_dmla`` in
       ``signoff run``.
   * - D2
     - With c0 at 0.68 um, which keeps the NWell inside the slice, the pSD
       around c10 came 0.13 um from the right edge. Two slices placed as
       instances with the second flipped failed pSD.b at 0.26 um. The
       flattened slice passed, so neither the template check (which does
       not judge pSD) nor ``signoff run`` saw it.
     - minor
     - The columns start at 0.655 um, so that this pSD keeps 0.155 um from
       the edge. Three slices in a row, a flipped pair and a stack two high
       were then clean.
     - Pending row ``check:instance_abutment``, because no instance-level
       composition runs in CI.

Found while building the characteriser
--------------------------------------

The cases below were found by ``signoff run`` on the first Liberty files of
``icc_fa_mirror`` and by the characteriser's own runs. The ``signoff`` runs
named here were made on this machine with ``liberty/`` and ``verilog/``
written by the characteriser as it stood at each step.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The sum arcs were first grouped by sense, one ``when`` covering two
       side states, and the state slowest at the grid corners was run over
       the whole grid. Which state is slowest changes across the grid, and
       ``arcs`` compares each table with the slowest state at each point.
       The first ``signoff run`` failed 25 of 128 ``arcs`` items, mostly
       slews at slow inputs and 1 fF: 125 ps in the table against 58 ps
       for B to SN at 640.8 ps and ``tt``.
     - serious
     - Where an output follows an input in both senses, each side state is
       an arc of its own with that state as its ``when``. Screening is kept
       for the carry arcs, whose side states share a sense.
     - ``arcs`` of ``signoff run``, and unit test
       ``char/function/mirror_arcs``.
   * - K2
     - The largest time step was the larger of a tenth of the input ramp and
       1/400 of the window, so slow inputs gave steps near 100 ps under
       output edges of 60 ps to 250 ps. Slews came out 7% to 12% high
       (A to CON rise, 262 ps against 242 ps at 640.8 ps and ``ss``).
     - serious
     - The step follows the fastest output edge at the point's load, with
       Gear integration and ``trtol=0.1``. A scratch run of one arc (B to SN
       with A=1, CI=0, seven grid points at ``tt``) against the same deck at
       ``reltol=1e-6``, ``trtol=0.3`` and 100 steps an edge agreed within
       1.2% on every delay and slew.
     - ``arcs`` of ``signoff run``. The scratch comparison is not repeated
       in CI.
   * - K3
     - With every output loaded, as ``arcs`` simulates, the sum arcs whose
       state also switches the carry took the carry load's C V² as internal
       energy. The second ``signoff run`` failed four ``energy`` items, for
       example 460.7 fJ against 27.84 fJ from CI to SN at 300 fF and ``tt``.
     - serious
     - The energy of each edge subtracts the C V² of every output that
       rises in it, counted from the function table.
     - ``arcs`` of ``signoff run``, and unit tests
       ``char/figures/two_rising_loads`` and ``char/figures/rising_outputs``.
   * - K4
     - Leakage counted the supply only. With all three inputs high, the
       gate leakage that the inputs drive into the cell made the cell's
       leakage 440.7 pW at ``tt`` against 175.8 pW in the Liberty. The item
       passed in the third ``signoff run``, but the Liberty understated what
       a block draws.
     - minor
     - Leakage adds the power from every input held high.
     - Unit test ``char/figures/leakage``.

Found in the sizing study
-------------------------

The cases below were found by ``make sizing`` and by scratch runs made while
it was written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first direct width search drew each stack device as one finger
       of the full width. It gave 2.22 and 3.22 for the NMOS 2-stack and
       3-stack at the near-threshold supply of 0.46 V, against 2.82 and
       4.67 from equation 3 (+27% and +45%), and the two cases were first
       listed as misses blamed on equation 3. An independent review showed
       that the current per micron of ``sg13_lv_nmos`` follows the finger
       width (2.27 uA/um for 1 um and for 2 um in two fingers, 2.78 uA/um
       for one 2 um finger, at 0.46 V), so the search measured the width
       effect and not the fit.
     - serious
     - The search that gates splits each stack device into as many fingers
       as the equation 3 ratio rounds to, and every ratio then agrees
       within 1.9%. The one-finger search still runs beside it, and its two
       misses stay listed. ``results.md`` tells you to draw widened stack
       devices as fingers no wider than the reference.
     - ``make sizing`` (ratio check), unit tests ``ratio/*``, and pending
       rows ``study:sizing/ratio:nmos/stack2_nt/one_finger`` and
       ``stack3_nt/one_finger``.
   * - S2
     - The plan's near-threshold window of 0.2 V to 0.5 V missed 10% for
       the single NMOS (12.4% worst, a scratch fit).
     - minor
     - The window is centred on the chosen supply, 150 mV either side
       (0.31 V to 0.61 V), where every stack fits within 7.15%.
     - ``make sizing`` (fit), which fails on a miss inside a window.

Review of the characteriser
---------------------------

The characteriser (``char/``), its Liberty and Verilog output and its tests
were read by a reviewer who had no part in them and was given the
specification, the plan and these files. The reviewer rebuilt the views in a
clean clone (byte for byte equal to the committed ones), ran ``signoff run``,
and ran the cases below. Other ngspice versions, other machines, ``make -j``,
a real fork failure or ngspice hang, and OpenROAD's use of the Liberty were
not checked.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K5
     - Every ``rise_power`` swapped with its ``fall_power`` in both Liberty
       files passed ``signoff run`` and every unit test, because the
       energy items of ``arcs`` judge rise plus fall only.
     - serious
     - A second simulation, written apart from ``deck.tcl``, moves A once
       each way with B and CI low and compares each edge's supply energy
       with the Liberty entry. It gave 15.02 fJ against 14.39 fJ rising and
       -2.58 fJ against -2.69 fJ falling.
     - Unit tests ``char/energy/second_simulation_rise`` and ``_fall``.
   * - K6
     - Each carry grid simulates what a sum grid of the same input and side
       state already did (identical charges at all 49 points), so 6 of 18
       grids and the 3 screens of each corner repeat runs. About 28% of a
       grid is re-parsing after ``alterparam``. The reviewer estimated 38
       core-minutes for the static set of ten cells and 60 with the dynamic
       set, against 40.
     - serious
     - One run per input and side state, which measures every output that
       moves, and carry tables taken as the slowest state at each point.
       ``make liberty`` for both slices fell from 86 runs and 20.2 CPU
       minutes to 56 runs and 13.4 CPU minutes. Each point then changes
       its sources and loads with ``alter`` in place of ``alterparam`` and
       ``reset``, which brought the same run to 8.0 CPU minutes. The delays
       and slews stayed the same to six digits, and some energies moved in
       the fourth.
     - Unit tests ``char/figures/slowest_each_point``, ``char/plan/*``
       and ``char/screen/whole_run`` (a carry gate alone, whose arcs no
       other run covers, so that the screen still runs end to end),
       ``arcs`` of ``signoff run``, and pending row ``char:budget`` for the
       ten cells.
   * - K7
     - The sum's energy appears in every carry arc too, since the sum moves
       on every input edge. OpenSTA's ``report_power`` counted 633 nW with
       both pins' groups, 366 nW without the carry's and 267 nW without the
       sum's.
     - minor
     - The README says so both ways and asks an energy figure of your own
       to take one output pin per input edge. ``arcs`` expects the whole
       event on each pin, so the energy is not split.
     - README, section Characterisation.
   * - K8
     - The screen summed raw delays, so the large loads decided it. For
       corner delays (60, 1280, 350, 2200 ps) against (70, 1275, 355,
       2185 ps) it kept the first state, though the second is 17% slower at
       the smallest corner. Not seen on the mirror slice.
     - minor
     - Each corner's delay is taken over the greatest at that corner before
       the sum.
     - Unit test ``char/screen/small_corner_counts``.
   * - K9
     - ``nan`` and ``inf`` passed the result reader, so an infinite charge
       reached the Liberty as ``-inf``. Some messages named the job and not
       the deck, and a missing LEF was found only after every run.
     - minor
     - Values must be finite, figures name the deck path, and the LEF is
       read before the runs.
     - Unit tests ``char/results/not_finite`` and ``char/results/infinite``.
   * - K10
     - A worker that failed to start dropped its job silently.
     - minor
     - A job that cannot start is recorded as failed with no log, and the
       pool fails unless every job comes back once.
     - Unit test ``char/pool/start_fails``.
   * - K11
     - The README said the largest step is a quarter of the fastest output
       edge. At ``tt`` those edges are 2.5 to 2.7 steps long.
     - minor
     - The README and the settings call the step an estimate and give the
       measured figure. The accuracy check of case K2 stands.
     - README, section Characterisation.
   * - K12
     - Tcl and Verilog bind ``&`` tighter than ``^``, while Yosys reads a
       Liberty function left to right, so ``A^B&C`` at A=1, B=1, C=0 gives 1
       in the model and 0 in the Liberty. Every function of the table is
       fully parenthesised, so no view was wrong.
     - minor
     - The function check refuses ``^`` beside ``&`` or ``|`` within one
       level of parentheses.
     - Unit tests ``char/function/xor_and_mixed`` and
       ``xor_and_parenthesised``.
   * - K13
     - Tied clock ports could not be characterised, so the static DML cells
       of the main set had no path.
     - minor
     - The function table lists the ports tied in the condition set, the
       decks hold them at their rail, and their pin capacitance is measured
       away from the rail and back.
     - Unit tests ``char/function/ties``, ``char/deck/tied_clocks`` and
       ``char/figures/tied_port_capacitance``.

Found while characterising the DML Type A slice
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K14
     - At ``ss`` the sum of ``icc_fa_dmla`` falls 0.70 ns to 0.89 ns after
       its input at 1 fF, because the internal node rises through the
       0.30 um pull-up stack, while each half of an arc run allowed 0.63 ns
       to 0.82 ns at that load. Seven sum grids stopped with a missing
       measure (for example ``d2`` of A to S with B=0, CI=0), and the
       ``ss`` Liberty was not written.
     - serious
     - The fixed part of each half grows from 0.5 ns to 2.0 ns.
     - ``make liberty``, which stops on a missing measure, and ``arcs``
       of ``signoff run`` at ``ss``.

Review of the DML Type A slice and the sizing study
---------------------------------------------------

``icc_fa_dmla`` and the sizing study were read by a reviewer who had no part
in them and was given the specification, the plan and these files. The
reviewer rebuilt the views and ran ``make sizing`` in a clean clone, placed
the DML and mirror slices as instances in 144 compositions under the kit's
DRC decks (all clean), and ran the extracted slice in ngspice in both modes.
Liberty arcs against fresh runs, the ``ss`` tables, a single shared clock
and routed pin access were not checked. Case S1 above is one of this
review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D3
     - In dynamic mode (KA and KSA low from 0.25 ns to 2 ns, 5 fF on each
       output, ``tt``) the precharged ``CON`` drives the sum gate's
       ``MN_S8``, a Type A stage feeding a Type A stage with no foot. With
       the inputs held, ``SN`` stays at 0.14 V to 0.22 V in states 001, 010,
       100 and 111, and ``CON`` at 0.14 V in 011, 101 and 110, with
       62.8 uA per fighting node (34.9 uA at ``ss``) and 0.50 mA for an
       8-bit all-propagate chain through the whole precharge. Every
       evaluation still lands right, and static mode is not affected.
     - serious
     - Not fixed. The issue fixes the slice at 30 devices, and the dynamic
       condition set is a later step. A KSA foot on the sum gate, and a KA
       foot on the carry gate, are to be weighed before it.
     - Pending row ``dml:precharge_contention``.
   * - D4
     - The logical effort put the complementary stack and the clock device
       at the 0.74 um unit, while the drawn cells use 0.30 um. At the drawn
       widths the same formulas give g 0.482 and p 1.306 for the NOR3 and
       g 0.796 and p 2.250 for the NAND3, which the factor of 1.5 of the
       simulated check cannot tell apart.
     - minor
     - ``results.md`` gives both, and says which the check covers.
     - Unit test ``le/drawn_widths``.
   * - D5
     - The netlist called 0.30 um the least width with a contact. The
       generator draws 0.15 um and 0.20 um devices with dogbone contacts at
       a 0.57 um pitch, clean in the kit's DRC. The README and a pending row
       also said that the netlists take their widths from
       ``sizing/widths.tcl``, which no drawn netlist can.
     - minor
     - The netlist gives the real reason (the chains' 0.51 um contacted
       pitch), and the README and the pending rows are reworded.
     - None beyond reading.
   * - D6
     - The pin ``CO`` of ``icc_fa_dmla`` holds Metal2 at x = 5.245 um,
       between tracks 10 and 11, as in case R4.
     - minor
     - Not fixed.
     - Pending row ``check:pinaccess``.
   * - D7
     - A column origin of 0.68 um, which case D2 rejected, passes every
       check of CI and fails pSD.b 25 times in flipped and stacked instance
       compositions.
     - minor
     - Not fixed.
     - Pending row ``check:instance_abutment``.
   * - D8
     - The reader of ``ratios.csv`` in ``ratio_check.tcl`` and the reader
       of ``ratio_check.csv`` in ``report.py`` had no unit tests. A garbled
       file does stop the check.
     - minor
     - Tests added.
     - Unit tests ``ratio/reader_*`` and ``ReadChecks``.

Fourth review
-------------

The findings below are taken from Design review of the plan, section Fourth
review, whose reviewer was given the specification and the changed plan and
ran five short ngspice jobs on the ``icc_fa_dmla`` netlist. Only the findings
whose parts are built are listed here. F2 belongs to the dynamic set and
the domino slice, and F3, F4 and F7 are listed under Found in the
dynamic-mode study.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A reduced-grid Liberty of each array needs about 97 runs of the whole
       8-bit ripple per adder array and corner. One 14 ns ripple transient
       took 5.0 s at ``ss``, so five arrays at two corners take 27 to 54
       core-minutes at a single grid point, against 40 for all
       characterisation.
     - serious
     - An array has no Liberty. Its Verilog model instantiates the slice's
       model per bit, and ``logic`` compares the extracted array with that
       model at both corners on the 49 bench vectors, which hold full
       ripples in both senses.
     - ``logic`` and ``liberty`` of ``signoff run`` on ``icc_add8_mirror``
       and ``icc_add8_dmla`` (``liberty`` notes the arrays as blocks
       without Liberty).
   * - F5
     - An 8-bit array has 17 inputs and 131,072 states. At the review's
       0.28 s for an ``op`` with ``alter`` at ``ss``, four DML arrays at two
       corners take at least 79 core-minutes against 30 for all benches.
     - serious
     - Every state of the slice alone, and for the array a list of
       additions drawn with a fixed seed until each of the eight slices has
       gone through all eight of its states (32 vectors). The array's deck
       ran in 10.8 s at ``tt`` and 9.0 s at ``ss``.
     - Spec row ``iddq_add8_dmla``, and the unit tests ``iddq.vectors.*``,
       which fail a vector list one slice state short.
   * - F6
     - The static falling carry of ``icc_fa_dmla`` runs through its 0.30 um
       complementary pull-up whatever the width of its evaluation network,
       and wider evaluation devices add drain capacitance to ``CON``. In the
       review's schematic run, 1.87 times the carry NMOS took the rising
       carry from 94 to 75 ps per bit and slowed the falling one from 279 to
       304 ps per bit at ``tt``, so stack widths cannot make static DML beat
       the kit chain.
     - minor
     - The stack widths are claimed for the mirror, and the DML slice's are
       judged on its rising carry, which runs through the evaluation network
       in both modes. The static falling carry is reported and not targeted.
       After extraction the fingers took the DML array's rising carry from
       114.6 to 95.0 ps per bit and its falling carry from 338.5 to
       395.4 ps per bit at ``tt`` (185.0 to 151.8 and 556.0 to 648.7 at
       ``ss``).
     - ``add8_static_dmla`` in ``signoff run`` before and after the stack
       widths, on the same vectors (README, section Before and after the
       stack widths).
   * - F8
     - ``add8_kit`` was to print the arrays' clocked figures
       (``sum_margin_ps``, ``min_period_ps``), which a ripple of kit cells
       with no clock cannot give, and a failed measure voids a ``signoff``
       bench run.
     - minor
     - The kit decks print ``errors``, the carry delay per bit of each
       sense and the energy per addition, and also ``ci_to_s7_ps`` and the
       unplaced area per bit, which need no clock, so that the comparison
       holds the same static figures for all four ripples.
     - Spec rows ``add8_kit_fa_errors`` and ``add8_kit_aoi_errors`` and
       ``benches/add8_check.tcl`` in ``make test``.

Found while drawing the stack widths
------------------------------------

The cases below were found by ``signoff run --only drc,lvs`` and by the
column search while the carry gates of ``icc_fa_mirror`` and ``icc_fa_dmla``
were redrawn with two fingers per stack device on the 14-track template.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Two fingers of each of the mirror's five carry devices need ten gate
       columns in one row. On 13 tracks such a row's diffusion ends at
       5.905 um, across the taps at 5.67 um, so the carry stayed at one
       finger at the floor.
     - serious
     - The bit pitch grows to 14 tracks (54.8 um² for every slice, 7.7%
       more), which the budget weighs against one and two tracks of height
       (``doc/template.md``, section Stack widths).
     - DRC and template check of every slice, array and pair in
       ``make test``.
   * - W2
     - The mirror's n2 and p2 jumpers run from c5 to c9 over a third n2
       contact at c7. With vias at the two ends only, c7 stayed off the
       net and LVS failed.
     - minor
     - A third via at c7 in both bands.
     - ``lvs`` on ``icc_fa_mirror``.
   * - W3
     - The mirror's CON via at c10 on the carry level would land on the
       Metal1 of the CI poly contact at g9.
     - minor
     - The c10 vertical is moved 0.20 um right and joined to c10 by a
       Metal2 jog at the via heights of the bands.
     - ``drc`` and ``lvs`` on ``icc_fa_mirror``.
   * - W4
     - In the new DML Type A carry row, CON at c6 cannot rise on Metal2,
       because the ``B`` pin on track 7 lies 0.115 um from c6. Then B's
       via, drawn along its pin, put its Metal1 0.165 um from the KA track
       (M1.b at (3.6, 2.572)).
     - minor
     - CON drops at c5 from the line over the narrow chain to a Metal2 line
       in the carry gap, 0.06 um left of the column. B's via lies along B1,
       and its Metal2 keeps 0.21 um from that drop.
     - ``drc`` and ``lvs`` on ``icc_fa_dmla`` and ``icc_add8_dmla``.
   * - W5
     - The planted fault ``cut_carry_bar`` removed the Metal1 line from the
       CON via to the carry inverter's poly contact. In the new drawing the
       via's landing overlaps that contact's Metal1, so the cut would not
       open CON.
     - minor
     - The patch removes the Metal2 line in the carry gap that joins the
       CON drains to that via.
     - ``faults`` of ``signoff run``.

Review of the 14-track template and the stack widths
-----------------------------------------------------

A helper that had no part in the change checked the 14-track template, the
redrawn ``icc_fa_mirror`` and ``icc_fa_dmla`` and their documents on the
branch, in part. It built the views, ran ``signoff`` (``drc``, ``lvs``, ``lef``,
``original``, ``faults``), the template check and three unit test files,
measured the GDS against ``doc/template.md``, composed 22 instance layouts of
the slices and arrays (flipped pairs, left-right abutments, arrays stacked on
a shared VSS rail, mirrored and not) and ran the kit's DRC deck on each, and
ran an extracted eight-slice ripple of its own in ngspice at ``tt``. It did
not run ``pex``, ``arcs``, ``logic``, ``spec`` or the ripple benches. All 22
compositions were clean.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The committed LEF of ``icc_fa_dmla`` and ``icc_add8_dmla``, the Liberty
       files, the Verilog models and the LEF writer's round-trip case were
       still those of the 13-track cells, so ``lef`` failed 5 of 15 items and
       ``rewrite.magic_round_trip`` failed.
     - serious
     - ``make update-views`` after the redraw, committed with it.
     - ``lef``, ``rebuilt`` and ``arcs`` of ``signoff run`` and the unit
       test ``rewrite.magic_round_trip`` in ``make test``.
   * - V2
     - The A-B stack of ``icc_fa_dmla`` (``MN_C6``, ``MN_C7``) was one 0.69 um
       finger, below the 0.74 um floor that the plan sets for every device
       of an evaluation network (section Drive and area).
     - serious
     - The whole carry chain is drawn at 0.74 um, so the doubled devices
       are 2.0 times the floor (the ratio asks 1.87) and the A-B stack is at
       the floor.
     - ``make drive-check`` in ``make test``, and the unit test
       ``drive.dmla_review_case``, which puts the A-B stack back at 0.69 um.
       ``lvs`` holds the layout to the netlist's widths.
   * - V3
     - ``doc/template.md`` promised before and after figures that the README
       did not hold, and the README still called the mirror's stacks drawn
       at the floor. The reviewer's own ripple deck showed the DML Type A
       falling carry 15% slower after the change.
     - serious
     - The README gives both sets of figures with their runs, and says that
       the static falling carry of the DML array got slower (finding F6).
     - ``benches/add8_check.tcl`` in ``make test``, whose table the README
       copies.
   * - V4
     - ``doc/template.md`` said that the sizing step found one wide finger
       weaker per micron. ``sizing/results.md`` finds the opposite: a wide
       finger carries more current per micron, so the ratio would overstate
       its width. The plan (section Drive and area) carries the same wrong
       reason.
     - minor
     - ``doc/template.md`` gives the sizing step's own reason. The plan is
       outside the repository, so its wording stands as pending row
       ``plan:finger_reason``.
     - None beyond reading.
   * - V5
     - 1.87 was quoted for two 0.69 um fingers, which give 1.86 times the
       floor; the DML netlist named devices ``MN_C0`` to ``MN_C5`` that do not
       exist; the README gave the old size of ``icc_flip2_mirror``; the width
       section left out the DML carry row; and the jumper rule of the budget
       was broken in its wording by a Metal2 line along the mirror's PMOS
       band.
     - minor
     - Each is reworded.
     - None beyond reading.
   * - V6
     - Several shapes sit exactly at a rule: the ``CON`` poly contact at g9 of
       ``icc_fa_dmla`` 0.07 um from the inverter's NMOS diffusion (Gat.d)
       with its contact 0.14 um away (Cnt.e), the ``CON`` via pad 0.215 um
       from the ``CO`` vertical (M2.b), and the mirror's ``CI`` and ``CON``
       stubs 0.18 um apart (M1.b).
     - minor
     - None needed; each is clean. An edit to the levels, the via position
       or the band widths meets these first.
     - ``drc`` of ``signoff run``.
   * - V7
     - Found by reading the change again afterwards. The drive check passed
       a DML netlist with no output in ``*.PININFO`` (every PMOS then counted
       as minimal by design, the inverters too), skipped device lines it did
       not parse (an ``X`` instance), and added up two "fingers" of one name
       that had different gates. The ripple check's energy prediction took
       the first cell of a name without counting them, and the measurement
       had no explicit refusal of a vector set without an event.
     - minor
     - The drive check fails on each of the three, fingers must share model,
       gate and nets, and the energy prediction and the delay prediction
       share one cell lookup that refuses anything but one cell. The
       measurement refuses a set with no event vector.
     - Unit tests ``drive.no_outputs``, ``drive.subcircuit_instance`` and
       ``drive.fingers_apart``. The cell lookup and the event refusal by
       reading only, because ``measure::run`` reads the committed vectors.

Found while building the arrays and their benches
--------------------------------------------------

The cases below were found by ``signoff run`` and ``signoff sim`` on the
first versions of ``icc_add8_dmla``, the array models and the ripple
benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - ``signoff`` compiles each cell's Verilog on its own, so the array
       models failed ``logic`` and ``liberty`` with ``Unknown module type:
       icc_fa_mirror``.
     - minor
     - The ``verilog`` key of each array lists the array's model and its
       slice's model.
     - ``logic`` and ``liberty`` of ``signoff run``.
   * - A2
     - ``signoff``'s own sample of 225 random steps per array rarely
       ripples a carry through all eight bits, so a wrong carry model at
       the top bits could pass, and the sample cost 10.7 CPU minutes of
       ``logic`` for the two arrays at both corners.
     - minor
     - ``logic`` runs on the 49 bench vectors, written into
       ``signoff/iccarry.vectors.toml``, which ``signoff`` reports as
       configured vectors.
     - ``logic`` of ``signoff run`` and ``[[rebuilt]]`` of the vector
       file.
   * - A3
     - A binding spec row on a bench that holds only kit cells fails
       (``bench add8_kit_fa holds only kit cells``), so ``signoff`` cannot
       hold the kit ripples to zero errors.
     - minor
     - Their rows are printed as stretch rows, and
       ``benches/add8_check.tcl`` fails when either kit ripple has an
       error at either corner.
     - Unit test ``add8_check.kit_errors``.
   * - A4
     - The decks stopped at the end of the last vector, and the end of the
       energy window, computed as 295 ns in floating point, fell
       0.3 attoseconds past the last time point, so every measurement
       stopped with ``time 2.9500000000000003e-7 s is past the end``.
     - minor
     - Each deck runs 0.1 ns past its last vector. A window past the end
       still stops the measurement.
     - Unit tests ``add8.run.*``, whose waveforms also end 0.1 ns past the
       last vector.
   * - A5
     - With 5 ns vectors, the falling ripple of ``icc_add8_dmla`` at
       ``ss`` reached ``S7`` 4.54 ns after ``CI``, which crosses about
       36 ps into the vector, so about 0.40 ns before the sample.
     - minor
     - Vectors last 6 ns, the default step of ``logic`` for a cell with no
       Liberty.
     - Spec row ``add8_static_dmla_errors``.

Review of the ripple benches
----------------------------

The ripple benches, their measurement and second-source check, the array
models and ``icc_add8_dmla`` were read by a reviewer who had no part in them.
The reviewer ran the unit tests and the check on the runs of ``make test``,
rebuilt the benches, and applied one change at a time to the measurement
and the check to see whether a test failed. No ngspice job, ``signoff sim``
or ``signoff run`` was made in that review. Every finding was minor.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Rising and falling figures swapped in ``measure::run`` passed every
       unit test, because the ideal waveforms gave both senses one delay.
     - minor
     - The ideal waveforms give the two senses 100 ps and 150 ps per bit.
     - Unit tests ``add8.run.*.ideal``.
   * - B2
     - Taking the first pattern, not the worse one, passed every test,
       because both patterns had one delay.
     - minor
     - The ideal waveforms make either pattern the slower one.
     - Unit tests ``add8.run.*.ideal`` and ``add8.run.first_pattern_slower``.
   * - B3
     - An energy window one vector early (115.0 to 119.4 fJ for the mirror at
       ``tt``) or an event window one vector late passed every test, because
       the ideal supply drew nothing outside the windows.
     - minor
     - The ideal supply draws a different current in every kind of vector.
     - Unit test ``add8.run.energy_windows``.
   * - B4
     - Taking the other edge's transition table for the mirror's alternating
       stages passed, because the probe library's two transitions were equal.
     - minor
     - The probe library's rising and falling slews differ, and the hand
       figures are worked again.
     - Unit test ``add8_check.predict.negative_unate``.
   * - B5
     - The 30% delay limit was tested within it only above, the 25% energy
       limit only below, and a lookup outside the grid only above in slew.
     - minor
     - Cases on both sides of each limit, and on every side of the grid.
     - Unit tests ``add8_check.delay.*``, ``add8_check.event.*`` and
       ``add8_check.lookup.*``.
   * - B6
     - The README said that every array labels its bits with
       ``slice::bit_pin``. The mirror array does not.
     - minor
     - The README says which array does.
     - None beyond reading.
   * - B7
     - The README called the mirror carry 1.4 times slower than the kit
       chain; against the chain's falling carry it is 1.6 times.
     - minor
     - Both ratios are given.
     - None beyond reading.
   * - B8
     - A comment said that Icarus samples after ten bench periods while the
       code waited 50 ns, and finding A5 gave 0.44 ns where 0.40 ns is right.
     - minor
     - The wait is ten periods, taken from the bench settings, and A5 is
       corrected.
     - ``[[rebuilt]]`` of the expected outputs, which did not change.

Found by the characteriser on kit cells
---------------------------------------

A run outside the project drove the characteriser on five kit cells and
compared its Liberty with the kit's own. The cases below are the faults it
found, and the ones found here while they were mended, by scratch runs of
the characteriser and by ``signoff run signoff/iccarry_kit.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ``sg13g2_inv_1``, ``A`` to ``Y``, ``rise_power`` at ``tt``, 18.6 ps
       and 0.3 pF: ``meas tran integ i(VVDD)`` over the stored points of a
       run whose largest step is 0.61 ns gave 3.837 fJ, where a run with a
       0.1 ps step at ``reltol=1e-6`` gives 4.183 fJ (8% low). The charge is
       0.1% low, but the internal energy is the small remainder once the
       load's C V² is taken off. Delays moved by under 0.05%.
     - serious
     - A current-controlled source copies the supply's current into a 1 fF
       capacitor that ngspice integrates with the circuit's own method and
       steps, and each charge is the difference of its voltage. The same
       probe measures the input charge of the pin decks. The rebuilt
       Liberty of both slices moved by up to 0.52 fJ (``tt``) in energy and
       0.17% in delay.
     - Unit tests ``char/charge/large_load_point`` (the case above against
       the fine run, 1%; 3.837 against 4.182 fJ with the old measurement,
       4.183 against 4.182 fJ now) and ``char/charge/rc_by_hand`` (1 pF
       charged through 1 kΩ at a 2 ns step, 1 pC within 0.05%; the old
       measurement gives 0.998 pC, shown by ``char/charge/rc_integ_misses``).
   * - X2
     - ``char::area`` matched ``MACRO cell\s.*?SIZE`` over the whole file.
       Tcl's regular expressions take their greediness from the first
       quantifier, so the lazy ``.*?`` acted greedy: on the kit's cell LEF
       ``sg13g2_inv_1`` and ``sg13g2_nand3_1`` got the size of
       ``sg13g2_xor2_1``, the last macro of the file (14.5152 um², after
       17.8 s and 10.0 s), and ``sg13g2_a21oi_1`` had no answer after 40 s.
       A macro with no ``SIZE`` took the next one's. The project's LEF files
       hold one macro each, so no committed area was wrong.
     - serious
     - The LEF is read line by line up to the ``END`` of the cell's own
       ``MACRO``. A second ``SIZE``, a garbled one, a missing one, a missing
       ``END`` or a missing macro each fail.
     - Unit tests ``char/lef/*``, among them every kit cell of the
       reference set read from the kit's LEF, prefixes in both orders and
       2,000 macros with the wanted cell last. The old lookup fails the
       kit, prefix and missing-size cases. On the many-macro case it would
       give the right size only after minutes, which a test bounded by
       count cannot tell from a pass.
   * - X3
     - Both edges of an arc took off the leakage of the run's first state,
       over the first half's window, although the second edge starts from
       the other state and its window is one step shorter. Below 0.03 fJ on
       the drawn slices.
     - minor
     - Each edge takes off its own window's leakage. The state is now the
       one the edge ends in, for both sets, and its current comes from the
       leakage run (case X5).
     - Unit tests ``char/figures/leakage_per_state`` and
       ``leakage_per_state_swapped`` (leakage of the two states unequal in
       both orders) and ``char/figures/missing_second_leakage``.
   * - X4
     - On the kit's 7 by 7 grid, kind ``models`` failed 15 of 293 ``arcs``
       items between index points, by up to 11.3% (``sg13g2_a21oi_1``,
       ``A1`` to ``Y`` rising, 1.885 ns and 12.2 fF at ``tt``). With the
       midpoints of both indexes one item still failed by 6.3% at ``ss``
       (1.574 ns, 6.6 fF), and with two rounds of slew midpoints too.
     - minor
     - The kit configuration takes one round of slew midpoints and two of
       load midpoints, 13 by 25 points. The project's own Liberty keeps the
       kit's grid, which kind ``cells`` checks at grid points only.
     - ``arcs`` of ``signoff run signoff/iccarry_kit.toml`` in ``make
       test`` (293 of 293), and unit tests ``char/grid/*``.
   * - X5
     - After the probe was added, the rising transition of the mirror's
       ``B`` to ``CON`` arc at ``ss``, 18.6 ps and 1 fF, moved from 95.6 ps
       to 92.0 ps. Its two side states (A=0, CI=1 and A=1, CI=0) lie
       0.013 ps apart in delay, so the state with the greater delay changed,
       and with it the slew that the conditionless arc takes.
     - minor
     - None. The arc stands for the slowest state by delay, as ``arcs``
       requires, and that state's own slew goes with it. A slew of a
       conditionless arc can therefore step where two states tie.
     - ``arcs`` and ``rebuilt`` of ``signoff run`` in ``make test``.

Found in the dynamic-mode study
-------------------------------

The cases below were found by the dynamic ripple benches of ``icc_add8_dmla``
(``signoff sim`` of ``add8_dynamic_tied``, ``add8_dynamic_delayed`` and
``add8_dynamic_period`` at ``tt`` and ``ss`` on 2026-12-23) and by the unit
tests of their measurement. Findings F3, F4 and F7 are those of Design
review of the plan, section Fourth review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F2
     - The plan gives the dynamic set arcs from the evaluating clock edges
       and the setup of each data input to them. On the extracted
       ``icc_fa_dmla`` no clock edge moves an output: with a clock low and
       data high the evaluation network beats the 0.30 um precharge device,
       so ``S`` and ``CO`` follow the static function at every clock level,
       and a late data edge only delays an output. A trial Liberty with
       clock arcs and setups had them listed by ``arcs`` as not simulated,
       since no allowed input sequence shows them.
     - serious
     - The dynamic set gives data arcs split by clock level in ``when``
       (evaluation, sum precharge and precharge phases), each with the one
       output edge that its phase allows, and no clock arc or setup. The
       plan is outside the repository, so its section Modes as condition
       sets stays as it is and the pending row ``plan:dynamic_clock_arcs``
       says so. The domino slice, which the finding was written for, is
       not drawn yet.
     - ``logic``, ``liberty`` and ``arcs`` of ``signoff run
       signoff/iccarry_dynamic.toml`` in ``make test``, and the unit tests
       of the dynamic set in ``tests/test_char.tcl``.
   * - F3
     - Operand gates on ``CK`` hold every operand at 0 once ``DYN`` is
       lowered with the clock stopped low, so the array returns a wrong sum.
     - serious
     - The benches gate operands and ``CI`` with ``KA``. After the dynamic
       cycles the clock stops low for 2 ns, ``KA`` and ``KSA`` rise for
       good, and ten vectors run in static mode through the same gates.
       Every case with conditioned operands added them right at both
       corners.
     - ``errors`` of every dynamic deck, and the binding row
       ``add8_dynamic_errors``.
   * - F4
     - A Type A array fed from predecessors that are high in precharge
       turns every evaluation path on, so the sized network fights the
       0.30 um precharge device.
     - serious
     - The delayed deck runs a third copy whose operands pass an
       ``sg13g2_or2_1`` with the inverse of ``KA``. It made 10 errors at
       ``tt`` and 38 at ``ss`` and drew 1112 fJ and 538 fJ of contention per
       addition, which the README prints as the plan's predicted failure.
     - Stretch row ``add8_dynamic_high_errors``, expected to miss.
   * - F7
     - With a delayed ``KSA`` the unfooted sum gate fights its precharge
       device during the evaluation, and a figure over the precharge alone
       misses it.
     - minor
     - ``sum_contention_fj_per_add`` takes the supply from the last carry to
       ``KSA`` rising: 448 fJ at ``tt`` and 201 fJ at ``ss`` for conditioned
       operands, a lower bound. The adopted clocking ties ``KSA`` to ``KA``
       and has no such window.
     - Unit test ``dynamic.measure.sum_window_by_hand``.
   * - Y1
     - The plan expects a delayed ``KSA`` to keep the sum gate precharged
       until the carries settle. On the extracted array the sum gate's
       0.74 um evaluation network overcomes its 0.30 um precharge device,
       so every sum had settled 931 ps after ``KA`` at ``tt`` (1496 ps at
       ``ss``), before ``KSA`` rose at 2 ns, and the fight until then nearly doubled
       the energy per addition (1032 fJ against 564 fJ with ``KSA`` tied to
       ``KA``).
     - serious
     - The library adopts conditioned operands with ``KSA`` tied to ``KA``.
       The delayed clocking stays in the benches as stretch rows. The plan
       is outside the repository, so its section Dynamic-mode operation
       still describes the delayed ``KSA`` as an option.
     - ``add8_dynamic_tied`` and ``add8_dynamic_delayed``, README section
       Dynamic-mode study.
   * - Y2
     - With held operands a carry that stays high from one cycle to the
       next does not fall in the precharge, and the first measurement
       stopped with ``xheld.C7 of cycle 9 does not cross 0.600 V``.
     - minor
     - Such a carry arrives at the start of its cycle. A carry that is low
       at the cycle's start and never crosses still fails.
     - Unit test ``dynamic.measure.unprecharged_carry``.
   * - Y3
     - In the precharge phase the carry falls before its input crosses
       VDD/2 at 2.5074 ns and 1 fF (down to -132 ps at ``tt``, -84 ps at
       ``ss``), because ``CON`` precharges as the evaluation network
       weakens, and the characteriser stopped on the negative delay.
     - minor
     - In the dynamic set a delay may be negative down to minus half the
       input ramp, and below that the run still fails. Edges that a phase
       does not keep are not measured at all, so no check was loosened for
       them.
     - Unit tests of the dynamic set in ``tests/test_char.tcl`` (a delay
       just inside and just past the limit).
   * - Y4
     - In the sum precharge phase ``SN`` is held low against its precharge
       device in the four states whose sum is 1 (63 uA at ``tt``). Taking
       off the starting state's leakage gave entries of -1.94 pJ, which
       failed ``arcs``.
     - minor
     - Every set takes off the leakage of the state that the edge ends in,
       as ``signoff`` does. Edges that end in a fighting state still give
       negative entries (273 of 1617 at ``tt``, down to -194 fJ), listed in
       the pending row ``char:dynamic_negative_energy``.
     - Unit tests of the end-state rule with the two currents in both
       orders.
   * - Y5
     - ``signoff`` pairs the rising and falling energy of the dynamic set
       from groups of different phases, since no group holds both. At
       ``ss`` one pair passes at 1.33 against the limit of 1.35 (18.94
       against 25.11 fJ, after case X5), because its window counts about
       0.17 ns of contention current before the input moves.
     - minor
     - None yet. The margin is named here and in the README, and a change
       that moves the energy can tip this item.
     - ``arcs`` of ``signoff run signoff/iccarry_dynamic.toml``.

Found in the last reading of the dynamic set
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X5
     - The arc decks sampled the supply current at the start of each half
       as the states' leakage. At 2.5074 ns the first half has not settled
       there: ``icc_fa_dmla``, ``CI`` rising with A=B=0 at 1 fF, gave
       29.7 nA where the state leaks 0.22 nA, and the fall's energy was off
       by 0.3 fJ (2.5%). The static set took the starting state and the
       dynamic set the end state, two rules for one measurement.
     - minor
     - The decks no longer sample the current. Every phase's leakage run
       gives all eight states, and each edge takes off the quiescent supply
       current of the state it ends in, in both sets. The static Liberty
       moved by up to 0.31 fJ, with no delay changed.
     - Unit tests ``char/figures/leakage_per_state``, ``_swapped``,
       ``missing_second_leakage`` and ``garbled_leakage``, and ``arcs`` of
       both configurations.

Review of the dynamic-mode changes
----------------------------------

A helper that had no part in the dynamic benches, the dynamic condition
set, the quiescent current benches or the characteriser repair read them
and the documents, ran the unit tests and split-supply reruns of
``add8_dynamic_tied`` at both corners in a scratch copy, and analysed the
waveforms of ``make test``. It did not run ``make``, ``signoff run``, the
planted faults or the delayed and period decks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - No dynamic bench figure and no dynamic Liberty energy has a second
       source. The unit tests check arithmetic on ideal waveforms only, so
       a miswired supply in a deck would pass.
     - serious
     - ``benches/add8_dynamic_second.tcl`` writes a second deck of its
       own (ideal raw sources, the same kit drivers and gates, only the
       full ripples and the random additions) that ngspice measures with
       ``meas``. ``benches/add8_dynamic_check.tcl`` holds every kind of
       dynamic figure against it after ``signoff run``: energies within
       25%, times within 30%, the sum margins by hand from its last carry
       and the shortest period by hand from its last sum, within one step.
       In the ``signoff sim`` runs of 2026-12-23 the energies agreed within
       7.4%, the times within 1% and the margins within 9.3%. The dynamic
       Liberty's energies are re-simulated by ``signoff``'s ``arcs``.
     - ``make bench-check`` in ``make test``; unit tests ``dcheck.*`` and
       ``second.*``.
   * - Z2
     - The benches take about 50 to 55 core-minutes against the plan's 20.
     - serious
     - None yet. The measured figures are written down.
     - Pending row ``budget:benches``.
   * - Z3
     - For held operands the carry figures counted only carries that end
       high. At ``ss`` a carry that did not precharge fell 2.43 ns after
       ``KA``, after the delayed ``KSA``, so the margin of -439 ps was
       printed as +614 ps.
     - minor
     - The last carry to cross in either direction after ``KA`` is taken.
       The README's held figures at ``ss`` were measured again.
     - Unit test ``dynamic.measure.held_carry_falls_late``.
   * - Z4
     - The conditioned copy's energy holds its 16 operand gates (208.1 of
       563.6 fJ at ``tt``), so the array alone is 2.5 times the static
       energy, not 3.9 times, and the held case's contention is taken over
       a precharge that includes the gates.
     - minor
     - The operand gates of each copy have a supply of their own, and the
       decks print ``gate_fj_per_add`` apart. The array alone takes 355.5
       fJ per addition at ``tt`` (2.5 times static), and the held case's
       contention over the array's own precharge is 512.3 fJ.
     - Unit tests ``dynamic.deck.instances``,
       ``dynamic.measure.conditioned_by_hand``, ``held_has_no_gates`` and
       ``gate_supply_missing``; second source ``gate_fj_per_add`` in
       ``make bench-check``.
   * - Z5
     - In the period deck the raw operands changed with the raw clock. The
       operand inverters drive only the gates there, so a conditioned
       operand rose to 0.757 V 145 ps into the precharge before the
       buffered ``KA`` fell.
     - minor
     - The raw operands of the scaled runs change 250 ps after the raw
       clock falls. The shortest periods stayed 2.0 ns at ``tt`` and 3.0 ns
       at ``ss`` (``signoff sim`` of ``add8_dynamic_period``).
     - ``add8_dynamic_period`` in ``make test``.
   * - Z6
     - A carry that never precharged was taken to arrive at the start of
       its cycle in every case, so a failed precharge in the adopted case
       passed.
     - minor
     - Every carry of a case other than the held one must be within 10% of
       VDD of ground when ``KA`` rises, or the measurement fails.
     - Unit test ``dynamic.measure.unprecharged_conditioned``.
   * - Z7
     - The tests never gave a worst or least pick unequal values in both
       orders.
     - minor
     - A slower full ripple in the first and then the second ripple cycle,
       and a later sum in the first and then the last bit.
     - Unit tests ``dynamic.measure.slower_ripple_4``, ``_7``,
       ``late_sum_0`` and ``late_sum_7``.
   * - Z8
     - 273 of 735 energy entries of the sum precharge phase are negative
       at ``tt``, down to -194 fJ.
     - minor
     - None. The rule is signoff's, and splitting the window failed its
       energy pairing (case X5).
     - Pending row ``char:dynamic_negative_energy``.
   * - Z9
     - The sum arcs that the dynamic set leaves out were listed nowhere,
       and a comment gave a reason that did not follow.
     - minor
     - The comment gives the reason, and a pending row lists the arcs.
     - Pending row ``char:dynamic_precharge_sum_arcs``.
   * - Z10
     - The second-source deck was listed as a bench, but no row named one
       of its figures, so ``signoff run`` never ran it, and in the
       clean-clone ``.ci/run`` of the commit that added it the dynamic
       check stopped on its missing log.
     - minor
     - The stretch row ``add8_dynamic_second_carry`` names its last carry.
     - ``make bench-check`` in ``.ci/run``, which fails on a missing log.


Review of the DML Type B slice and array
----------------------------------------

A helper that had no part in the Type B slice, its array, its condition
sets or its benches read the change and the documents, regenerated every
bench deck (each Type A deck came out byte for byte as committed), ran the
unit tests, operating points of the extracted slice at both corners, a
``logic`` run of a scratch dynamic configuration with vectors, and the tied
Type B deck at ``tt`` on the slices' extraction inside the hand-written
array. It did not run ``signoff run`` on the whole configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``signoff/iccarry.toml`` held its ``[[rebuilt]]`` and ``[[fault]]``
       entries twice, pasted with the Type B kit-comparison rows, so every
       planted fault would have run twice.
     - serious
     - The second copy is gone, and the Type B rows follow the Type A ones.
     - ``grep -c '^\[\[fault\]\]' signoff/iccarry.toml`` gives 2.
   * - U2
     - The pending row on the Type B slice's dynamic ``logic`` said that
       ``signoff`` could not be told the operand condition, but vectors of
       the adopted operation pass ``logic`` 16 of 16.
     - serious
     - The configuration gives such vectors. A first set lowered all three
       inputs at once, and ``arcs`` then timed that simultaneous fall
       against the single-input tables (16 of 376 items missed by up to
       29%). The vectors lower the inputs one at a time. With them two
       ``between`` items still missed at ``ss`` by 5.3% and 5.4%, because
       the characteriser raised each input in evaluation before timing its
       fall. The Type B phases now start every run from all inputs high
       and lower the side inputs first (phase key ``start high``), which
       moved 168 of 1764 delay and slew entries at ``tt`` (181 at ``ss``)
       by more than 1%, up to 15% and 25 ps. ``logic``, ``liberty`` and
       ``arcs`` (426 of 426) pass, and the ``tool:`` row is gone.
     - ``signoff run signoff/iccarry_dynamic.toml`` in ``make test``; unit
       tests ``char/set/deck_start_high``, ``deck_start_low_kept``,
       ``garbled_start_rising`` and ``garbled_start_garbled``.
   * - U3
     - The comments said that the discharge device holds ``S`` high while
       ``KSB`` is high. ``SN`` sits near mid-rail there (0.57 V at ``tt``,
       0.60 V at ``ss``), and ``S`` is high at ``tt`` but low at ``ss``.
     - minor
     - The comment in ``char/functions.tcl``, the pending row and the
       README give the mid-rail node and its current.
     - Pending row ``char:dynamic_dmlb_phases``.
   * - U4
     - The second-source deck takes the clock names, levels, evaluating
       edge and gate cells of each array type from the bench's own table,
       so a wrong entry reaches both decks, while its header said it shares
       only the phases, cells, vectors and load.
     - minor
     - The header says what it shares. No table of its own is written,
       because the bench's checks of the precharge level and of every carry
       moving in a full ripple catch a wrong level or edge.
     - Unit tests of ``dynamic.measure`` on Type B ideal waveforms.
   * - U5
     - Binding Type B rows landed with no recorded run, and the README had
       no Type B figures.
     - minor
     - The clean-clone ``.ci/run`` of the commit that added them gives the
       figures in the README.
     - ``.ci/run``.
   * - U6
     - ``dcheck::run`` fell back to the Type A array when none was named.
     - minor
     - The array is a required argument.
     - Unit tests ``dcheck.*``.
   * - U7
     - The Type B carry pull-up is 2.0 times the PMOS floor against the
       sizing step's 2.15, and its A-B stack is one finger, because the KB
       device cannot share a gate column with a PMOS finger.
     - minor
     - None. The drawing records it.
     - Pending row ``sizing:icc_fa_dmlb/stack_widths``.

Found by the sum load bench
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - ``SN`` of ``icc_fa_mirror`` reads ``CON``, but its tables held
       ``CON`` at ``SN``'s load: 15% late at the next slice's ``CI``.
     - serious
     - ``SN`` tables take ``CON``'s load as a third index.
     - Spec row ``sum_load_misses``. OpenSTA still times ``CON`` as
       unloaded (``sta:related_output_load``).

Found in a reading of the README
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Three README statements claimed more than their runs: array timing
       from the slices' Liberty, energy per addition beyond the bench's 40
       additions, and quiescent bounds beyond ``tt`` and ``ss``.
     - minor
     - Each statement now names its condition or margin.
     - A reading of the README.
