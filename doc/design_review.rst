..
   ----------------------------------------------------------------------
   design_review.rst   Design review findings and their coverage
   ----------------------------------------------------------------------

=======================
fabiser design review
=======================

1 Findings of the plan review
=============================

The review of the plan gave seven findings, each with a worked failing
case. Each finding changed the plan as its fix column says. The following table gives every finding with the test
or run that covers it. Where the part it concerns is not built yet, the
table says so, and ``signoff/pending`` holds a row for that part.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - Full constraint tables and the first strike bench need 80 to 240
       minutes on two cores, past the 60 minutes of CI.
     - high
     - D constraint tables of 2 x 2, SCI, B1 and B2 scalar. Seven-step
       bisection in one ngspice session with ``alter``. Strikes at 1000 fC
       first, bisection only where a net upsets, states set with ``.ic``.
     - Whole ``.ci/run`` runs held to two cores with ``taskset -c 0,1``, on
       clean clones with an empty HOME, on 2026-12-20 and 21. Their stage
       times, which ``.ci/run`` prints from the stamps of ``make check``,
       are given in the following table beside the plan's budget. The run
       of commit 64a2c0a shared the machine with layout and
       characterisation work on four to six of its other cores. The run of
       commit 104cac1, whose flip-flops are redrawn for the rail bands, had
       the machine to itself, but the machine ran slower then: a search
       deck of ``fabiser_bilbo_1`` that took 3.2 s of one core at 21:45
       took 4.0 s to 5.2 s during the run, and the run's 326
       characterisation runs took 2160 core-seconds against 1468 for the
       same runs of ``make bench-char`` at 21:50.

       ==================  ==========  ==========  ==========
       Stage               64a2c0a     104cac1     Budget
       ==================  ==========  ==========  ==========
       install             1 s         1 s         2 min
       draw and extract    12 s        15 s        3 min
       characterise        938 s       1133 s      15 min
       block               209 s       87 s        5 min
       design points       249 s       256 s       none
       unit tests          222 s       239 s       3 min
       ``signoff run``     734 s       809 s       30 min
       whole run           2364 s      2539 s      40 min
       ==================  ==========  ==========  ==========

       Both ended with exit status 0 and SIGNOFF OPEN, with every
       ``liberty`` and ``arcs`` item passing. The run of 64a2c0a ended
       inside 40 minutes with the design points and unit tests together
       inside 8, and characterisation took 38 s past its 15 minutes. The
       run of 104cac1 took 139 s past 40 minutes, characterisation 233 s
       past 15 and the design points and unit tests together 15 s past 8.
       ``signoff/pending`` keeps the budget open.

       The whole run's budget is the 40 minutes of the issue that set it,
       inside the plan's 60. ``make bench-char`` with two jobs on two
       cores, with the search starts of commit 8e0a8c5, took 1468
       core-seconds and 784 s of wall time, inside
       15 minutes, while other work shared the machine. The same benchmark
       took 6033 core-seconds and 3347 s for the 258 runs of commit
       7684de5 under the former fixed 5 ps step, and 2405 core-seconds and
       1292 s for the 326 runs of commit 01b45b1. Earlier two-core runs
       took 2730 s (commit 650a043, characterisation 1360 s) and 2583 s
       (commit 01b45b1, characterisation 1415 s). DR-10 gives the
       settings and the search starts that made the difference. The strike
       benches that the finding is also about are not built yet.
   * - DR-2
     - In the BILBO flip-flop, Q falls with no clock edge when B2 falls
       while CLK is high, which an ``ff`` group cannot describe.
     - high
     - Liberty ``statetable`` with internal nodes, B1 and B2 arcs while CLK
       is high, a latch-level Verilog model, and a trial through
       ``signoff`` on the schematic before the layout.
     - Before the layout, ``signoff run --only logic,liberty,arcs`` on a
       configuration of kind ``models`` that named the schematic of
       ``fabiser_bilbo_1`` at commit dca1fad and a Liberty and Verilog
       model characterised from it, on 2026-12-20: logic 4 of 4, liberty
       15 of 15 and arcs 121 of 121 at tt and ss, with B2 to Q and B1 to Q
       arcs while CLK is high. The schematic then fed the slaves from c1
       and C2 from their complements, with the same function. Since then
       the ``logic``, ``liberty`` and ``arcs`` checks of every ``signoff
       run`` on the drawn cell, the ``modes_bilbo`` and ``reset_bilbo``
       benches (rows ``bilbo_mode_rows`` and ``bilbo_reset_q``),
       ``tests/char.test`` for the statetable of several nodes and the
       latch-level Verilog model, and ``tests/block_gatesim.test``, whose
       testbench shifts, compresses and registers through two chained
       BILBO flip-flops.
   * - DR-3
     - Negative-unate arcs on the reconfigurable C-element, whose IN1 edge
       moves OUT either way depending on B2.
     - medium
     - Non-unate arcs from IN1, IN2 and B2, split by ``when``, with opposite
       senses on IN1_N and IN2_N, tried through ``signoff`` before the
       layout.
     - Before the layout, ``signoff run --only logic,liberty,arcs`` on a
       configuration of kind ``models`` that named the schematic of
       ``fabiser_rcelem_1``, its ``legal`` pairs and a Liberty
       characterised from that schematic, on 2026-12-19: logic 4 of 4,
       liberty 15 of 15 (no arc against the function), arcs 268 of 268.
       Since then the ``liberty``, ``logic`` and ``arcs`` checks of every
       ``signoff run`` on the drawn cell, and ``tests/char.test``
       (``char-pair``, ``char-oneway``).
   * - DR-4
     - A strike on one clock buffer shared by both halves opens M1 and M2
       together, so Q upsets well below 150 fC.
     - high
     - One clock buffer for each half, at least 2 um apart and counted in
       the distance pairs. Strikes in eight states, D equal to and opposite
       the stored value.
     - The schematic of ``fabiser_biser_1``, generated by its netlist
       script, gives each half its own buffer from CLK (ckn_a and ckp_a
       clock M1 and S1, ckn_b and ckp_b clock M2 and S2), and the ``lvs``
       check of every ``signoff run`` holds the layout to it. CKa and CKb
       stand 11.2 um apart in the layout of commit a05ae8a, measured once
       on its GDS by a KLayout script that is not committed. The schematic
       of ``fabiser_bilbo_1`` has the same two buffers, and its layout
       stands CKa and CKb at the two ends of the cell, with M1, K2, K1,
       the selector and M2 between them. The ``seu_biser``,
       ``seu_bilbo``, ``distance_biser`` and ``distance_bilbo`` benches
       (rows ``biser_qcrit``, ``bilbo_qcrit``, ``biser_distance`` and
       ``bilbo_distance``) are not built yet.
   * - DR-5
     - A via1 pad on Metal1 track 1 or 7 lies 0.125 um from a rail, under
       M1.b, and a two-site well tie holds one contact, not two.
     - medium
     - Pins on tracks 2 to 6 only. Tie contacts on every site boundary
       inside the tie, one a site, as the kit places them. The 0.34 um
       pitch first chosen made the contacts of cells of different widths
       overlap under a shared rail, which the ``abutment`` check showed
       once ``fabiser_rcelem_1`` met ``fabiser_celem_1``.
     - ``tests/template.test`` (pin tracks and tie contacts),
       ``tests/magic_pin.test`` (a pin on track 1 or 7 refused by the
       Magic drawing procedure), and the
       ``drc`` and ``abutment`` checks of ``signoff`` on every drawn cell.
   * - DR-6
     - At ss in XNOR mode, a minimum N3 pulls OUT to about 0.7 V against
       the transmission-gate path, instead of within 10% of VDD.
     - medium
     - The sizing chain "pull-up path much stronger than N3, N3 stronger
       than the keeper's pull-up" at both corners, every output level
       judged against 10% of the rails, and an own load index up to 20 fF
       with a ``max_capacitance``.
     - The ``truth_rcelem`` bench (row ``rcelem_truth_rows``), which judges
       every level against 10% of the rails at tt and ss with 20 fF on
       OUT, and its own rows ``rcelem_fight_pulldown``,
       ``rcelem_fight_pullup`` and ``rcelem_fight_xnor_pullup``. N3 is
       0.15 / 2.50 and the keeper's nMOS 0.15 / 1.00, and the keeper's
       pull-up is gated off while B2 = 0. ``tests/truth_rcelem.test``
       puts each judgement just past its limit.
   * - DR-7
     - Interleaved flip-flops need about six horizontal nets over one
       device group, where Metal1 has about three free tracks.
     - high
     - Horizontal Metal3 inside the flip-flops, declared as OBS, with Metal2
       vertical and clear of every pin's track.
     - The ``lef``, ``drc`` and ``routed`` checks of ``signoff`` on every
       cell and the block. Both flip-flops route
       on the six Metal3 lanes that fit between the rail bands (section 1.6
       of ``doc/template.rst``), all declared as OBS, with no more than six
       nets over any point: ``fabiser_biser_1`` its latch outputs, C1, D,
       CLK and ckp, ``fabiser_bilbo_1`` twelve nets, with B2 on Metal1
       and poly. The block routes over both and crosses both with its
       Metal4 straps (DR-9).

2 Cases of the second review
============================

A second review of the plan raised five further cases, found by reading.
Each held for the plan as written. The following table gives each case with
the work done on it and the run that covers it. Where the part is not built
yet, the rule that its build must follow is given, and ``signoff/pending``
holds the case.

.. list-table::
   :header-rows: 1
   :widths: 6 28 36 30

   * - Case
     - Finding
     - Work done
     - Covering test or run
   * - 1
     - The distance rows leave out pairs whose joint upset flips Q. A strike
       over clock buffer 1 and M2 while CLK is high opens M1 to D as M2
       flips, so C1 sees two equal wrong inputs.
     - The layout of ``fabiser_biser_1`` stands its components in the
       order M1, CKa, S1, K1, K2, M2, CKb, S2, so that no such pair are
       neighbours. The distance benches must also measure each clock
       buffer against the other half's latches and both keepers, and each
       master against each slave, all to the 2 um limit.
     - ``distance_biser`` and ``distance_bilbo``, pending.
   * - 2
     - A setup or hold offset judged only at Q accepts a capture in which
       one master already holds the other value, through the BILBO
       selector's delay or the skew of the BISER clock buffers.
     - A setup or hold trial of ``fabiser_biser_1`` counts as a pass only
       when m1 and m2, probed by net name in the extracted netlist, hold
       the complement of the captured value at the end of a 2 ns high
       phase, besides Q. A trial of ``fabiser_bilbo_1`` judges m1, m2,
       c1, s1 and s2 the same way.
     - The sequential characterisation of ``fabiser_biser_1`` in every
       build, with its ``probe`` lines, ``tests/char.test``
       (``char-search-3.1``) for the sense of a probe, and
       ``tests/flipflop_timing.test``, whose plain runs judge Q and both
       masters around each Liberty setup and hold. The searches of
       ``fabiser_bilbo_1`` probe m1, m2, c1, s1 and s2 for D, SCI, B1 and
       B2, and ``tests/bilbo_timing.test`` (setups) and
       ``tests/bilbo_timing_hold.test`` (holds) reach each
       state by its inputs in plain runs, where each limit must work 2 ps
       past the Liberty value and fail 12 ps short, or 30 ps short for the
       setups that wait for C1's fall through N3.
   * - 3
     - The reset's third step is timed to no clock edge. B2 falling late
       before the falling CLK edge leaves the slaves on the old value, and
       the reset bench, which ends with CLK high, cannot show it.
     - ``reset_bilbo`` runs the reset from both stored values and both
       levels of D and goes on through the low phase after it, with B1 = 1,
       B2 = 0 and SCI equal to D, so that C1 pulls towards Q = 1 there. Q
       from 3 ns after B2 falls through that low phase counts in
       ``q_after_frac``. The Liberty gives B2 a setup and hold to the
       falling CLK edge ``when`` B1&M1&M2, the reset step's state, and B2
       falls at that setup limit before CLK falls, the limit of the
       corner's Liberty, picked by the supply.
     - ``reset_bilbo`` (rows ``bilbo_reset_q`` and ``bilbo_reset_entered``)
       in every ``signoff run``, at tt and ss on the extracted netlist, and
       ``tests/reset_bilbo.test``, which puts Q just past 0.1 of VDD in the
       low phase after the reset and holds the deck's B2 limits equal to
       the committed Liberty. The ``arcs`` check of ``signoff`` works the
       cell at the falling-edge setup and hold and disturbs it 30% short,
       and ``tests/bilbo_timing.test`` sweeps B2's edge in plain runs,
       where the first offset at which Q, a master, C1 or a slave goes
       wrong must lie within the search's resolution short of the Liberty
       value.
   * - 4
     - One setup table of D cannot serve both the BISER mode and the MISR
       mode, where C1 falls through the weak N3 alone.
     - D's tables are split by ``when`` on B1 and B2: the BISER mode's
       (``B1&B2``) and the MISR mode's (``B1&!B2``), whose searches run at
       both levels of SCI, the table taking the greater value, so that it
       covers the fall of C1 through N3 alone. SCI, B1 and B2 have scalar
       constraints in the modes where they move Q. In the scan mode D
       moves nothing, and its table is SCI's. The fourth mode, which the
       reference paper does not use, has no D table.
     - The characterisation of ``fabiser_bilbo_1`` in every build, the
       ``arcs`` check of ``signoff``, which works the cell at each setup
       and hold and disturbs it 30% short, and ``tests/bilbo_timing.test``
       and ``tests/bilbo_timing_hold.test``, which sweep D's edge in the
       MISR mode in plain runs against the Liberty value.
   * - 5
     - Ratioed nMOS-pMOS fights are checked only where both device types
       shift together, because the locked corners are tt and ss.
     - The ``truth_celem`` and ``truth_rcelem`` decks also run at the
       kit's mixed corners ``mos_sf`` and ``mos_fs``, at 1.20 V and 25 C
       and at 1.08 V and 125 C, through ``benches/truth_mixed.tcl``. Their
       rows and the fights of a pull-up or pull-down path against the
       keeper, and for the reconfigurable C-element of the XNOR pull-up
       against N3 and the keeper, are judged there.
     - The command benches ``truth_celem_mixed`` and ``truth_rcelem_mixed``
       in ``signoff run``, with the rows ``celem_truth_rows_mixed``,
       ``celem_fight_pulldown_mixed``, ``celem_fight_pullup_mixed``,
       ``rcelem_truth_rows_mixed``, ``rcelem_fight_pulldown_mixed``,
       ``rcelem_fight_pullup_mixed`` and
       ``rcelem_fight_xnor_pullup_mixed``, ``tests/truth_celem.test`` and
       ``tests/truth_mixed.test``. The planted fault
       ``celem_keeper_short_nmos`` (keeper nMOS channel cut to 0.22 um)
       passes the fights at tt and ss and is caught at ``mos_fs`` by
       ``celem_fight_pullup_mixed``. The ``modes_bilbo`` and
       ``reset_bilbo`` decks of ``fabiser_bilbo_1`` run the same way in the
       command benches ``modes_bilbo_mixed`` and ``reset_bilbo_mixed``
       (rows ``bilbo_mode_rows_mixed``, ``bilbo_reset_q_mixed`` and
       ``bilbo_reset_entered_mixed``) in every ``signoff run``.

3 Later findings
================

Probes of the built cells gave four more findings, each handled as the
plan review's were. The following table gives each with the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-8
     - A strike that followed the stored value pulled C2's pMOS stack node
       of the BISER flip-flop, which joins p+ diffusion only, to -42 V and
       reported a false upset at 898 fC.
     - high
     - Each net is struck through the diffusion kinds it has, toward VSS
       through n+ and toward VDD through p+, and both ways where it has
       both.
     - The strike benches ``seu_biser`` and ``seu_bilbo`` are not built
       yet; ``signoff/pending`` holds ``brief:bench:seu_biser`` and
       ``brief:bench:seu_bilbo``.
   * - DR-9
     - Metal4 straps across the whole core put PDN via stacks onto the
       rails over the flip-flops and both C-elements, which shorted cell
       nets to the rails (LVS) and met cell Metal2 (M2.b).
     - high
     - The band of each rail, widened by the Metal2 and Metal3 spacing,
       holds no cell Metal2, Metal3 or via pad, and the block's straps
       cross every kind of cell at a fixed pitch.
     - The bands are in ``template/template.tcl`` and section 1.5 of
       ``doc/template.rst``, and ``template/rail_band.py`` reads each
       cell's GDS and prints every Metal2, Metal3, Via1 and Via2 shape
       inside a band. ``tests/test_rail_band.py`` tests the check at one
       grid step inside and at the edge of each band, and with a missing,
       garbled and truncated GDS, and runs it on every cell, and the
       design points stage runs it on every drawn point. Every cell and
       every drawn point keeps the bands clear: ``fabiser_rcelem_1``,
       whose Metal2 links end at the band edges, ``fabiser_biser_1`` in
       the order M1, CKa, S1, K1, K2, M2, CKb, S2 and ``fabiser_bilbo_1``
       in its former order, both flip-flops on the six Metal3 lanes of
       section 1.6. ``block/fabiser_block.tcl`` draws its Metal4 straps at
       a fixed pitch of 7.68 um over the whole core, as the kit's platform
       does, writes the offset of every strap into every instance to
       ``straps.txt`` and stops where a kind of cell meets no strap. In the
       block of the CI run of commit fbf18f6, on a clean clone with eight
       cores, the straps crossed both C-elements, the
       BISER flip-flops at seven offsets from 1.94 um to 24.98 um and the
       BILBO flip-flops at eleven from 0.02 um to 38.42 um, and ``signoff
       run`` passed ``routed`` with the via stacks on every crossing.
   * - DR-10
     - A fixed 5 ps ceiling on the time step made characterisation of four
       cells at two corners take about 44 minutes of two cores.
     - high
     - Each run's ceiling follows what it measures (``char/measure.tcl``).
       A run that times an output crossing takes an eighth of the
       library's fastest output edge at its load, from 10 ps to 40 ps. A
       run that integrates a pin's charge takes 0.6 of its input ramp, up
       to 40 ps, and one that integrates the supply's charge takes 10 ps.
       A search or pulse trial takes 20 ps; its bisection runs under a
       1 ns ceiling, where ngspice's own step control sets the step, and
       its two ends are then judged again at 20 ps and walk a step at a
       time where a verdict turns, so that every search ends on a failing
       step beside a passing one at 20 ps. An arc deck of a C-element runs
       with ngspice's truncation-error factor (trtol) at 1 and a 20 ps
       ceiling.
       Every deck but the leakage deck sets ngspice's charge tolerance to
       0.01 fC, because the default of 10 fC leaves the step control idle
       on the cell's own nodes. Decks of several copies use the sparse
       solver. A cell set by its nets reads its leakage 1 us after its
       operating point instead of 18 us. Runs start longest first.

       A search starts at the step of the passing end that the last
       characterisation wrote to ``char/starts.txt``. It tries that step
       at 20 ps, doubles its reach from there until a failing step lies
       below a passing one, and halves the gap between them, so that a
       start on the right step costs the reference and two trials instead
       of eleven. Where the verdict turns once over the range, it ends on
       the step that the bisection of the whole range ends on, and a
       search with no start bisects as before. Each search's value is its
       step, rounded to six digits, so that both kinds give one text.
       ``make bench-char`` with four jobs, run on commit 8e0a8c5,
       which made this change, gave the following core-seconds, first
       for every search bisecting its whole range and then for every
       search starting from ``char/starts.txt``, while a second
       characterisation ran on the machine's other four cores.

       ===========================  ==========  ==========
       Cell and corner              Bisection   Started
       ===========================  ==========  ==========
       ``fabiser_celem_1`` tt       12.2        12.4
       ``fabiser_celem_1`` ss       14.4        13.9
       ``fabiser_rcelem_1`` tt      116.0       115.4
       ``fabiser_rcelem_1`` ss      115.0       112.9
       ``fabiser_biser_1`` tt       267.8       175.4
       ``fabiser_biser_1`` ss       279.9       190.3
       ``fabiser_bilbo_1`` tt       894.7       505.2
       ``fabiser_bilbo_1`` ss       861.3       483.3
       all, 326 runs                2561.3      1608.9
       ===========================  ==========  ==========

       The runs took 3465 and 2180 transients in all. The same started
       characterisation with two jobs on two cores, while other work shared
       the machine, took 1468 core-seconds and 784 s of wall
       time.

       Both runs wrote byte-identical Liberty files and starts, which
       differ from those of commit 869be55 only in the sixth digit of six
       constraints, where the bisection's sums had rounded the other
       way.

       The two later settings were measured on the decks of commit
       508b562 and of the change that made them, with ngspice's
       ``rusage``, one deck to a core. Over the 160 searches of the two
       flip-flops the coarse bisection took 11.6% fewer Newton iterations
       than 20 ps throughout, 19% fewer where both ramps are slow and 5%
       fewer where both are fast, and no search ended at another step.
       The 40 arc decks of the C-elements, run four at a time, took 244
       core-seconds against 792 for the 5 ps reference run beside them,
       and 450 at the former ceilings in the eight-core characterisation
       of the CI run of commit 508b562; every delay, slew and energy
       stayed within the limits below.

       Coarser settings were tried and dropped: a 12.5 ps floor moved the
       C-element's OUT slew by 1.6 ps, 40 ps search trials without the
       charge tolerance ended some searches one step on the optimistic
       side, 50 ps and 100 ps trials throughout moved 5 and 9 of the 160
       searches by a step, a shorter window for the reconfigurable
       C-element's fast arcs moved their energies by up to 4.5%, trtol at
       1 with four times the ceilings moved C-element slews by up to
       1.7 ps and made the flip-flops' arcs no cheaper, a relative
       tolerance of 1% in the coarse trials ended 100 of the 160 coarse
       bisections at another step, and ngspice snapshots (``snsave`` and
       ``snload``), which would run each trial's warm start once, reload
       the circuit at a cost near what they save. Searches of
       ``fabiser_bilbo_1`` without the clock cycle of their warm start took
       24% fewer Newton iterations, but 7 of 122 ended a step away, five
       of them on the optimistic side. In a coarse trial of a
       hold search of ``fabiser_bilbo_1`` the first 2 ns, where the warm
       state is set, hold 61% of the time points, so the warm starts,
       and not the ceiling, are now the larger cost of a search.
     - ``make char-settings`` writes ``char/settings.txt``, which compares
       one deck of each kind of ``fabiser_bilbo_1`` at tt and ss, and the
       most sensitive arc, power and pin decks of the other three cells,
       with the 5 ps reference of the same decks. Every figure lies
       within its limit (delays and slews within 1 ps or 0.5%, searches
       within one bisection step, energies and capacitances within 1%,
       leakage within 2%). ``tests/settings.test`` and the
       ``char-step`` cases of ``tests/char.test`` test the comparison and
       the ceilings. Every entry of the Liberty files that the settings
       made was also compared, by a script that is not committed, with the
       committed Liberty of commit c95cea4, which the 5 ps reference made
       from the same decks. All lie within these limits but one: the
       internal energy of the B1 to Q fall of ``fabiser_bilbo_1`` in the
       XNOR mode (``CLK&!B2&!M2``) at ss, 38.0 fJ against 39.0 fJ, because
       the static current through N3 has not settled at the end of its
       window. ``signoff/pending`` holds it as
       ``brief:char:bilbo_xnor_arc_energy``.
   * - DR-11
     - A CLK pulse of the Liberty's least width stored a rise of D, not a
       fall.
     - high
     - Each width is the greater of two searches, one for each move of D.
     - ``tests/pulse_moves_biser.test``, ``tests/pulse_moves_bilbo.test``.
