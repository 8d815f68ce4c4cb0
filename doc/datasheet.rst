..
   ----------------------------------------------------------------------
   datasheet.rst   Datasheet of the fabiser cells
   ----------------------------------------------------------------------

==================
fabiser datasheet
==================

1 Library
=========

fabiser cells are drawn for IHP SG13G2 on a 3.36 um template with
``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices only (``doc/template.rst``).
Every figure below is taken from the committed Liberty files, which
``char/characterise.tcl`` wrote from the netlists that ``signoff extract``
made of the drawn layout, in the characterisation run committed as
6e41f96. Every CI run compares them with a fresh build in signoff's
``rebuilt`` check. The characterisation corners are given in the
following table.

======  ===========  ======  ============  ================================
Corner  MOS models   VDD     Temperature   Liberty
======  ===========  ======  ============  ================================
tt      ``mos_tt``   1.20 V  25 C          ``lib/fabiser_tt_1p20V_25C.lib``
ss      ``mos_ss``   1.08 V  125 C         ``lib/fabiser_ss_1p08V_125C.lib``
======  ===========  ======  ============  ================================

Delays are measured at 50% of VDD and slews from 20% to 80%, with input
ramps whose 20% to 80% time is the table's slew.

2 fabiser_celem_1
=================

2.1 Function
------------

``fabiser_celem_1`` is the inverting C-element of the BISER flip-flop
(Construction of BILBO FF with Soft-Error-Tolerant Capability, section 2.1).
Two series pMOS pull OUT up, two series nMOS pull it down, and a weak keeper
of two inverters holds OUT while the inputs differ. The function is given in
the following table.

=====  =====  ==========
IN1    IN2    OUT
=====  =====  ==========
0      0      1
0      1      holds
1      0      holds
1      1      0
=====  =====  ==========

The keeper's feedback devices are 0.15 um wide with a 0.50 um channel. The
``truth_celem`` bench holds each stored value for 2 us with the inputs
differing, and shows each stack pulling OUT past the keeper at tt, ss and
the mixed corners ``mos_sf`` and ``mos_fs``.

2.2 Pins and size
-----------------

The pins are listed in the following table. Capacitances are the mean of
rise and fall.

=====  =========  ============  ============
Pin    Direction  C at tt       C at ss
=====  =========  ============  ============
IN1    input      2.20 fF       2.11 fF
IN2    input      2.29 fF       2.22 fF
OUT    output     up to 150 fF  up to 150 fF
VDD    power
VSS    ground
=====  =========  ============  ============

The cell is 3.36 um wide, seven sites, and has an area of 11.29 um2.

2.3 Timing and power beside the kit
-----------------------------------

The kit has no C-element. Its ``sg13g2_nor2_1`` is the nearest kit cell,
because it also pulls up through two series pMOS, and it is set beside the
C-element in the following table for scale. The fabiser figures are grid
points of the committed Liberty at an input slew of 40 ps and a load of
10 fF, from IN1. The kit figures are the kit's own Liberty files at the same
slew and load, from pin A, interpolated linearly between its grid points.

=================================  ===========  ===========  ===========  ===========
Figure                             celem tt     nor2_1 tt    celem ss     nor2_1 ss
=================================  ===========  ===========  ===========  ===========
Area                               11.29 um2    7.26 um2     11.29 um2    7.26 um2
Delay, OUT rising                  134.5 ps     101.9 ps     196.9 ps     152.8 ps
Delay, OUT falling                 87.5 ps      55.3 ps      136.0 ps     80.4 ps
Input capacitance                  2.20 fF      3.04 fF      2.11 fF      2.84 fF
Leakage, mean over states          123 pW       83 pW        468 pW       409 pW
=================================  ===========  ===========  ===========  ===========

The C-element is slower than the NOR gate because its output also carries
the keeper's forward inverter and the drain of the feedback pair, and each
edge must overcome the keeper. Its leakage includes the keeper, which the
NOR gate lacks.
