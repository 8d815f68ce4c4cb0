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
     - A whole ``.ci/run`` held to two cores with ``taskset -c 0,1``, on a
       clean clone of commit 3d1ae22 with an empty HOME, on 2026-12-19:
       453 s in all, exit status 0, SIGNOFF OPEN, with the three planted
       faults of the C-elements. The library holds ``fabiser_celem_1``
       and ``fabiser_rcelem_1``. Its characterisation took 177 s of that
       run, and ``make points``, timed alone on the same clone and cores,
       163 s for the 19 design points. The constraint tables and strike
       benches that the finding is about are not built yet, so the run
       must be repeated with each flip-flop.
   * - DR-2
     - In the BILBO flip-flop, Q falls with no clock edge when B2 falls
       while CLK is high, which an ``ff`` group cannot describe.
     - high
     - Liberty ``statetable`` with internal nodes, B1 and B2 arcs while CLK
       is high, a latch-level Verilog model, and a trial through
       ``signoff`` on the schematic before the layout.
     - The ``logic``, ``liberty`` and ``arcs`` checks of ``signoff`` on
       ``fabiser_bilbo_1``, and the ``modes_bilbo`` and ``reset_bilbo``
       benches. The cell is not built yet.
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
     - The ``seu_biser`` and ``seu_bilbo`` benches (rows ``biser_qcrit``
       and ``bilbo_qcrit``) and the ``distance_biser`` and
       ``distance_bilbo`` benches. The flip-flops are not built yet.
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
     - The ``lef``, ``drc`` and ``routed`` checks of ``signoff`` on
       ``fabiser_rcelem_1``, whose B2_N crosses its input pins on Metal3
       under the same rule. The flip-flops are not built yet.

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
     - Not built yet. The distance benches must also measure each clock
       buffer against the other half's latches and both keepers, and each
       master against each slave, all to the 2 um limit.
     - ``distance_biser`` and ``distance_bilbo``, pending.
   * - 2
     - A setup or hold offset judged only at Q accepts a capture in which
       one master already holds the other value, through the BILBO
       selector's delay or the skew of the BISER clock buffers.
     - Not built yet. A setup or hold trial of the flip-flops counts as a
       pass only when both masters, probed by net name, also hold the
       intended value through the high phase.
     - The sequential characterisation of ``fabiser_biser_1`` and
       ``fabiser_bilbo_1``, pending.
   * - 3
     - The reset's third step is timed to no clock edge. B2 falling late
       before the falling CLK edge leaves the slaves on the old value, and
       the reset bench, which ends with CLK high, cannot show it.
     - Not built yet. B2 gets setup and hold to the falling CLK edge for the
       reset step, and ``reset_bilbo`` runs on through CLK low with B2 at
       that setup limit, with Q there counted in ``q_after_frac``.
     - ``reset_bilbo`` and the characterisation of ``fabiser_bilbo_1``,
       pending.
   * - 4
     - One setup table of D cannot serve both the BISER mode and the MISR
       mode, where C1 falls through the weak N3 alone.
     - Not built yet. D gets setup and hold tables split by ``when`` on B1
       and B2, and the MISR table covers both SCI values and both D edges,
       including the fall of C1 through N3.
     - The characterisation of ``fabiser_bilbo_1``, pending.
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
       ``celem_fight_pullup_mixed``.
