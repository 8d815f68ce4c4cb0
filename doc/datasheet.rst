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
``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices only (fabiser template,
section 1). Every timing, capacitance and leakage figure below is taken
from the committed Liberty files, which ``char/characterise.tcl`` wrote
from the netlists that ``signoff extract`` made of the drawn layout. The
figures of ``fabiser_celem_1`` come from the characterisation after its
arc decks took the settings of DR-10 in the design review, and those of
``fabiser_rcelem_1``, ``fabiser_biser_1`` and ``fabiser_bilbo_1`` from
the characterisations committed as 64977ef, f0cc410 and 5603550, after
their redraws for the rail bands, but for the least pulses of CLK of both
flip-flops, which come from the characterisation committed as 4467a34.
Every CI run repeats that
characterisation and compares the committed files with its output in
signoff's ``rebuilt`` check. The characterisation corners are given in
the following table.

======  ===========  ======  ============  ================================
Corner  MOS models   VDD     Temperature   Liberty
======  ===========  ======  ============  ================================
tt      ``mos_tt``   1.20 V  25 C          ``lib/fabiser_tt_1p20V_25C.lib``
ss      ``mos_ss``   1.08 V  125 C         ``lib/fabiser_ss_1p08V_125C.lib``
======  ===========  ======  ============  ================================

Each Liberty file holds at its own corner only. With ss devices at
1.08 V some constraints of the flip-flops grow below 125 C, the fall of
B2 in the reset among them, so the ss file does not bound them at lower
temperatures.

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
rise and fall, from the committed Liberty.

=====  =========  ============  ============
Pin    Direction  C at tt       C at ss
=====  =========  ============  ============
IN1    input      2.20 fF       2.10 fF
IN2    input      2.29 fF       2.21 fF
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
points of the committed Liberty at an input slew of
40 ps and a load of 10 fF, from IN1. The Liberty arcs have one input
switching while the other holds. When both inputs switch together, as in
a vote between two copies or with the inputs tied, OUT switches later
than either arc gives, so static timing is optimistic for such a stage.
The kit figures are the kit's own Liberty files at the same slew and
load, from pin A, interpolated linearly between its grid points.

=================================  ===========  ===========  ===========  ===========
Figure                             celem tt     nor2_1 tt    celem ss     nor2_1 ss
=================================  ===========  ===========  ===========  ===========
Area                               11.29 um2    7.26 um2     11.29 um2    7.26 um2
Delay, OUT rising                  134.5 ps     101.9 ps     196.8 ps     152.8 ps
Delay, OUT falling                 87.6 ps      55.3 ps      136.1 ps     80.4 ps
Input capacitance                  2.20 fF      3.04 fF      2.10 fF      2.84 fF
Leakage, mean over states          123 pW       83 pW        468 pW       409 pW
=================================  ===========  ===========  ===========  ===========

The C-element is slower than the NOR gate because its output also carries
the keeper's forward inverter and the drain of the feedback pair, and each
edge must overcome the keeper. Its leakage includes the keeper, which the
NOR gate lacks.

3 fabiser_rcelem_1
==================

3.1 Function
------------

``fabiser_rcelem_1`` is the reconfigurable C-element of Construction of
BILBO FF with Soft-Error-Tolerant Capability, section 3.1. With B2 = 1 it
is an inverting C-element. With B2 = 0 the transmission gates pull OUT up
to B2_N when both inputs are 1, the series pMOS pull it up when both are
0, and the weak N3 pulls it down when they differ, so OUT is the XNOR of
IN1 and IN2. The keeper's pull-up is off while B2 = 0. The function is
given in the following table, from the paper's Table 1.

=====  =====  =====  ==========
IN1    IN2    B2     OUT
=====  =====  =====  ==========
0      0      0      1
0      1      0      0
1      0      0      0
1      1      0      1
0      0      1      1
0      1      1      holds
1      0      1      holds
1      1      1      0
=====  =====  =====  ==========

IN1_N and IN2_N must always be the complements of IN1 and IN2, as the
master latches of the BILBO flip-flop give them. The Liberty and Verilog
models state this, and the Verilog model's OUT is x while a pair is not
complementary.

3.2 Pins and size
-----------------

The pins are listed in the following table. Capacitances are the mean of
rise and fall, from the committed Liberty.

=====  =========  ============  ============
Pin    Direction  C at tt       C at ss
=====  =========  ============  ============
IN1    input      2.16 fF       2.08 fF
IN1_N  input      1.06 fF       1.04 fF
IN2    input      1.95 fF       1.90 fF
IN2_N  input      1.04 fF       1.02 fF
B2     input      2.98 fF       2.89 fF
OUT    output     up to 20 fF   up to 20 fF
VDD    power
VSS    ground
=====  =========  ============  ============

The cell is 8.64 um wide, eighteen sites, and has an area of 29.03 um2.
Its Liberty has its own load index of 1, 2, 5, 10 and 20 fF and a
``max_capacitance`` of 20 fF, the load of the two slave latches it drives
in the BILBO flip-flop.

Note that a held 1 dips when IN2 rises while IN1 = 0 and B2 = 1, because
the node between the transmission gates shares its charge with OUT. The
``truth_rcelem`` bench judges this dip with 20 fF on OUT, where it stays
under 4% of VDD. With the schematic alone, the dip reached 8.3% of VDD
into 5 fF and 11.7% into 2 fF at tt, for less than 1 ns, in a one-off
ngspice run that was not repeated on the extracted netlist.

3.3 Timing and power beside the kit
-----------------------------------

The kit has no reconfigurable C-element. Its ``sg13g2_xnor2_1`` is set
beside the XNOR mode, and ``fabiser_celem_1`` beside the C-element mode,
in the following table. The fabiser figures are grid points of the
committed Liberty at an input slew of 40 ps and a load
of 10 fF, from IN1. The Liberty arcs have one input switching while the
other holds. When both inputs switch together, as in a vote between two
copies or with the inputs tied, OUT switches later than either arc gives,
so static timing is optimistic for such a stage. The kit figures are the
kit's own Liberty at the same slew and load, from pin A, interpolated
linearly between its grid points, and its leakage is its mean over
states.

======================================  ===========  ===========  ===========  ===========
Figure                                  rcelem tt    other tt     rcelem ss    other ss
======================================  ===========  ===========  ===========  ===========
Area (beside xnor2_1)                   29.03 um2    14.52 um2    29.03 um2    14.52 um2
XNOR mode, OUT rising (xnor2_1)         220.4 ps     108.8 ps     326.2 ps     165.4 ps
XNOR mode, OUT falling (xnor2_1)        1083 ps      119.8 ps     2074 ps      181.7 ps
C-element mode, OUT rising (celem)      135.0 ps     134.5 ps     201.4 ps     196.8 ps
C-element mode, OUT falling (celem)     133.0 ps     87.6 ps      214.7 ps     136.1 ps
Input capacitance of IN1 (xnor2_1)      2.16 fF      5.62 fF      2.08 fF      5.20 fF
Leakage, C-element mode, worst state    0.32 nW      0.19 nW      1.70 nW      0.86 nW
Leakage, XNOR mode, equal inputs        10.6 uW      0.19 nW      4.59 uW      0.86 nW
======================================  ===========  ===========  ===========  ===========

The XNOR mode's falling edge is slow because N3 alone pulls OUT down, and
its equal-input states draw a static current through N3 against the
pull-up path. Both belong to the test mode of the BILBO flip-flop, and
N3 is weak on purpose: the pull-up path must hold OUT within 10% of VDD
against it. The C-element mode falls more slowly than ``fabiser_celem_1``
because its pull-down runs through two transmission gates and the B2_N
inverter's nMOS.

The ``truth_rcelem`` bench of the ``signoff run`` on commit b162790 gives
the XNOR mode's lowest high level at ss as 3.9% of VDD below the rail
(1.038 V), and its fall from IN1 to OUT into 20 fF, with a 50 ps input
edge, as 3.27 ns at ss and 1.71 ns at tt.

4 fabiser_biser_1
=================

4.1 Function
------------

``fabiser_biser_1`` is the BISER flip-flop of Construction of BILBO FF with
Soft-Error-Tolerant Capability, section 2.1, without the optional delay
element. It stores D on the rising edge of CLK. Two master latches M1 and M2
are transparent while CLK is low and hold the complement of D. The
C-element C1 combines them, two slave latches S1 and S2 take C1's output
while CLK is high, and the C-element C2 combines the slaves and drives Q.
Each C-element has its own keeper. Each half has its own clock buffer from
the CLK pin, so that one upset clock net opens at most one master or one
slave.

An upset of one latch or one keeper cannot reach Q, because the
C-element after it holds while its inputs differ. A transient on C1 while
CLK is high passes through both slaves and returns when C1's inputs pull
it back, and is captured only if CLK falls during it.

The circuit is given in the following table.

=============  ===================================================  ======================
Part           Devices                                              Storage nets
=============  ===================================================  ======================
CKa, CKb       two inverters from CLK, giving ckn and ckp           ckn_a, ckp_a, ckn_b,
                                                                    ckp_b
M1, M2         clocked inverter from D, forward inverter, clocked   m1, m1_n, m2, m2_n
               feedback inverter
K1             C-element on m1 and m2 with its keeper               c1, c1_n
S1, S2         clocked inverter from c1, forward inverter, clocked  s1, s1_n, s2, s2_n
               feedback inverter
K2             C-element on s1 and s2, driving Q, with its keeper   Q, c2_n
=============  ===================================================  ======================

D and c1 reach the latches at gates only, so the load they see does not
change with the clock.

4.2 Pins and size
-----------------

The pins are listed in the following table. Capacitances are the mean of
rise and fall, from the committed Liberty.

=====  =========  ============  ============
Pin    Direction  C at tt       C at ss
=====  =========  ============  ============
D      input      8.24 fF       8.14 fF
CLK    input      8.34 fF       8.17 fF
Q      output     up to 150 fF  up to 150 fF
VDD    power
VSS    ground
=====  =========  ============  ============

The cell is 25.92 um wide, fifty-four sites, and has an area of 87.09 um2.
Its components stand in the order M1, CKa, S1, K1, K2, M2, CKb and S2
(fabiser template, section 6). More than half of each input capacitance
is wiring, because D runs from M1 at the left end of the cell to M2
beyond its middle, and CLK to both clock buffers.

4.3 Timing
----------

Setup and hold are the offsets of D from CLK, at 50% of VDD, at which
CLK-Q grows by 10%. A trial counts as passing only when Q also keeps the
new value, and both masters keep its complement, to the end of a 2 ns
high phase. Each value is the passing end on a grid of 128 steps over the
search's range, which resolves 8 ps at the smallest slews. A search
starts at the step that the last characterisation found
(``char/starts.txt``) and ends on the step that a bisection of the whole
range finds. The tables are 2 x 2, over data
and clock slews of 20 ps and 1.2 ns. The least high and low pulses of CLK
are each the greater of the least pulse that stores a rise of D and the
least pulse that stores a fall of D, with 20 ps edges.

4.4 Timing and power beside the kit
-----------------------------------

The kit's ``sg13g2_dfrbp_1`` is set beside the flip-flop in the following
table. The kit cell also has a reset and a second output. The fabiser
figures are taken from the committed Liberty of commit f0cc410, and the
least pulses of CLK from that of commit 4467a34: CLK-Q at an input slew
of 40 ps and a load of 10 fF, constraints and pulse widths at the 20 ps
grid point. The kit figures are the kit's own Liberty at the same slews
and load, interpolated linearly between its grid points, and its leakage
is its mean over states.

=================================  ===========  ===========  ===========  ===========
Figure                             biser tt     dfrbp_1 tt   biser ss     dfrbp_1 ss
=================================  ===========  ===========  ===========  ===========
Area                               87.09 um2    52.62 um2    87.09 um2    52.62 um2
CLK-Q, Q rising                    335.3 ps     223.9 ps     528.5 ps     342.4 ps
CLK-Q, Q falling                   258.1 ps     203.3 ps     411.9 ps     315.9 ps
Setup, D rising                    203.3 ps     112.7 ps     334.5 ps     188.6 ps
Setup, D falling                   211.5 ps     115.1 ps     334.5 ps     183.5 ps
Hold, D rising                     -69.3 ps     -56.5 ps     -121.2 ps    -93.2 ps
Hold, D falling                    -17.3 ps     -31.9 ps     -24.7 ps     -46.6 ps
Least high pulse of CLK            113.0 ps     113.9 ps     179.4 ps     177.8 ps
Least low pulse of CLK             139.6 ps     133.1 ps     223.7 ps     216.2 ps
Capacitance of CLK                 8.34 fF      2.80 fF      8.17 fF      2.61 fF
Capacitance of D                   8.24 fF      1.55 fF      8.14 fF      1.46 fF
Leakage, mean over states          709 pW       567 pW       2747 pW      2634 pW
=================================  ===========  ===========  ===========  ===========

The flip-flop takes 1.61 times the kit cell's CLK-Q plus setup at tt and
1.63 times at ss, taking the slower edge of each, where the
``biser_clkq_setup_vs_kit`` row of the specification asks for 1.6 once
the ``ffchar_biser`` bench exists. Each edge passes a
C-element, whose series stack of two devices is slower than an inverter,
and the redundant latches stand far apart, so their nets are long. Its
area is 1.66 times the kit cell's. Its leakage is close to the kit
cell's, because its keepers have 1 um channels and every latch path is a
stack of two devices. These figures are not yet the ``ffchar_biser``
bench's, which will simulate both cells side by side.

The redraw that keeps the rail bands clear, characterised as commit
f0cc410, left the width at 54 sites. Against the Liberty before it, of
commit 650a043, CLK-Q grew by 6.9 ps for a rising Q and shrank by 5.5 ps
for a falling one at tt, and setup stayed at 203.3 ps for a rising D and
shrank by 16.4 ps for a falling one. CLK-Q plus setup of the slower
edges fell from 556.3 ps to 546.7 ps at tt and from 877.5 ps to 863.0 ps
at ss. CLK's capacitance fell by 2.1 fF at tt, because CLK no longer
runs beside D.

5 fabiser_bilbo_1
=================

5.1 Function
------------

``fabiser_bilbo_1`` is the soft-error-tolerant BILBO flip-flop of
Construction of BILBO FF with Soft-Error-Tolerant Capability, section 3.2.
It is built from the latches, clock buffers and C2 of ``fabiser_biser_1``
and the reconfigurable C-element of ``fabiser_rcelem_1`` as C1. M1 has an
active-low reset driven by B1, which sets its node m1 to 1 at either clock
level, so that C1 sees a 0 from M1. A selector in front of M2 takes D while
B2 is 1 and the complement of SCI while B2 is 0, through transmission
gates switched by B2 and an inverter of its own. C1 takes the true and
complement outputs of both masters. The slaves take C1's complement from
its keeper, so that Q is the complement of C1 once the slaves agree.

The modes are given in the following table. Q is the value after the
rising edge of CLK.

=====  =====  ======================  ==================================
B1     B2     Mode                    Q
=====  =====  ======================  ==================================
1      1      BISER flip-flop         D
0      0      scan chain or SISR      !SCI
1      0      MISR                    !(D ^ SCI)
0      1      no use                  0 if D was 0 at any time of the low
                                      phase, else Q holds
=====  =====  ======================  ==================================

B1, B2, D and SCI must change only while CLK is low, apart from the fall
of B2 in the reset's third step. While CLK is high the slaves are
transparent and C1 is not clocked, so Q follows a change of B2, and of B1
through the reset of M1, with no clock edge. In MISR and scan mode, C1
falls through its weak N3 alone, which took up to 2.7 ns at ss on the
extracted netlist in the ``signoff run`` of the CI run of commit fbf18f6
(``modes_bilbo``, ``c1_settle_ns``). The setups of D,
SCI and B2 in those modes cover that fall.

The flip-flop is reset in three steps. B1 and B2 are set to 1 while CLK is
low, so both masters take D. CLK rises. B2 then falls while CLK is high,
at least its setup to the falling CLK edge (section 5.3) before CLK
falls. C1 becomes the XNOR of two equal values and gives 1, and Q falls
to 0.

5.2 Pins and size
-----------------

The pins are listed in the following table. Capacitances are the mean of
rise and fall, from the committed Liberty.

=====  =========  ============  ============
Pin    Direction  C at tt       C at ss
=====  =========  ============  ============
D      input      13.21 fF      13.20 fF
SCI    input      1.30 fF       1.27 fF
B1     input      1.94 fF       1.86 fF
B2     input      5.96 fF       5.80 fF
CLK    input      12.20 fF      12.04 fF
Q      output     up to 150 fF  up to 150 fF
VDD    power
VSS    ground
=====  =========  ============  ============

The cell is 38.88 um wide, 81 sites, and has an area of 130.64 um2, 2.48
times that of ``sg13g2_dfrbp_1``, inside the goal of 2.5
(fabiser template, section 7). B2 drives C1's B2_N inverter, which
must sink C1's pull-down, and the selector's own inverter.

5.3 Timing
----------

Setup and hold are found as for ``fabiser_biser_1`` (section 4.3), and
each trial is judged at Q and at both masters, C1 and both slaves. D has
2 x 2 tables in the BISER mode (``when`` B1&B2) and in the MISR mode
(``when`` B1&!B2). D has no setup or hold in the fourth mode (B1 = 0,
B2 = 1), which the reference paper does not use. SCI has a scalar setup
and hold in the scan mode, B1 in the MISR mode with D at 1, and B2
between the BISER and MISR modes with D and SCI at 0, each at a 40 ps
slew. B2 and B1 reach Q while CLK is high through arcs split by the
masters' states.

The figures of the BISER mode are given in the following table, from the
committed Liberty of commit 5603550, and the least pulses of CLK from that
of commit 4467a34: CLK-Q at an input slew of 40 ps and a load of 10 fF,
constraints of D at the 20 ps grid point, and the kit cell's figures as
in section 4.4.

=================================  ===========  ===========  ===========  ===========
Figure                             bilbo tt     dfrbp_1 tt   bilbo ss     dfrbp_1 ss
=================================  ===========  ===========  ===========  ===========
Area                               130.64 um2   52.62 um2    130.64 um2   52.62 um2
CLK-Q, Q rising                    343.6 ps     223.9 ps     542.8 ps     342.4 ps
CLK-Q, Q falling                   298.5 ps     203.3 ps     471.4 ps     315.9 ps
Setup of D, rising                 350.9 ps     112.7 ps     572.4 ps     188.6 ps
Setup of D, falling                432.9 ps     115.1 ps     695.4 ps     183.5 ps
Hold of D, rising                  -136.1 ps    -56.5 ps     -232.6 ps    -93.2 ps
Hold of D, falling                 -106.4 ps    -31.9 ps     -173.2 ps    -46.6 ps
Setup of SCI, rising and falling   541.7 ps,                 891.7 ps,
                                   1191.7 ps                 2191.7 ps
Setup of B1, rising                541.7 ps                  841.7 ps
Setup of B2, rising and falling    466.7 ps,                 741.7 ps,
                                   1166.7 ps                 2116.7 ps
Least high pulse of CLK            135.2 ps     113.9 ps     223.7 ps     177.8 ps
Least low pulse of CLK             188.3 ps     133.1 ps     294.5 ps     216.2 ps
Leakage, BISER mode, mean          956 pW       567 pW       4313 pW      2634 pW
=================================  ===========  ===========  ===========  ===========

In the BISER mode the flip-flop takes 2.29 times the kit cell's CLK-Q plus
setup at tt and 2.33 times at ss, taking the slower edge of each, where
the ``bilbo_clkq_setup_vs_kit`` row of the specification asks for 1.8
once the ``ffchar_bilbo`` bench exists. D passes the masters, their
forward inverters, C1's transmission-gate stack and C1's keeper inverter,
which drives both slaves over the whole cell, before the slaves can take
it. The characterisation of the schematic before the layout gave a D
setup of 212 ps at tt, so most of the difference is the wiring of the
lanes that cross the cell. The MISR and scan modes draw a static current
while C1's inputs are equal, up to 10.6 uW at tt and 4.6 uW at ss, through
N3 against the XNOR pull-up, as in ``fabiser_rcelem_1``. The slow edges of
SCI and B2 are C1's fall through N3.

The redraw that keeps the rail bands clear, characterised as commit
5603550, left the width at 81 sites. Against the Liberty before it, of
commit 869be55, CLK-Q shrank by 45.0 ps for a rising Q and by 47.3 ps for
a falling one at tt, and the least high pulse of CLK that stores a rise
of D by 22.1 ps, because the slaves' storage nets now take the top lane,
where they have one neighbour. In the BISER mode, setup shrank by 8.2 ps for a rising D and
by 16.4 ps for a falling one, one and two steps of the search grid.
CLK-Q plus setup of the slower edges fell from 837.9 ps to 776.6 ps at
tt and from 1339.2 ps to 1238.2 ps at ss. The setups that wait for C1's
fall through N3 grew, those of D in the MISR mode by up to 73.8 ps at tt
and 98.4 ps at ss, and the falling setups of SCI and B2 by 50 ps and
75 ps at tt and by 125 ps at ss. C1's output c1 now joins the drains of
its stack on Metal2 over B2's Metal1 lane, which adds wiring to c1, and
every fF on c1 slows that fall. B2's capacitance fell by 2.4 fF at tt,
because B2 left its Metal3 lane beside c1_n for Metal1 and poly. CLK's
fell by 4.3 fF, because on the bottom lane it no longer runs beside the
masters' complements, and D's rose by 2.0 fF, because D now runs beside
them.

In the MISR mode each table of D is searched at both levels of SCI and
takes the greater value. At every grid point and at both corners the
greater setup is the one at the level of SCI where C1 falls through N3
alone.

B2 has a scalar setup and hold to the falling edge of CLK for the reset's
third step (``when`` B1&M1&M2), at a 40 ps slew. Both masters then hold 1,
the only state in which the fall of B2 moves Q. With unequal masters the
fall of B2 would move C1 through N3 alone, but B2 falls while CLK is high
only in the reset, where the masters are equal. B2 must fall at least its
setup before CLK falls, so that the slaves take C1's XNOR before they
close. The ``reset_bilbo`` bench drops B2 at that setup of each corner's
Liberty.

The constraints of the MISR mode and of the reset step are given in the
following table, from the committed Liberty of commit 5603550, with those
of D at the 20 ps grid point.

=================================  ===========  ===========
Figure                             bilbo tt     bilbo ss
=================================  ===========  ===========
Setup of D in MISR mode, rising    1236.9 ps    2319.7 ps
Setup of D in MISR mode, falling   966.1 ps     1778.3 ps
Hold of D in MISR mode, rising     -113.8 ps    -188.0 ps
Hold of D in MISR mode, falling    -69.3 ps     -106.4 ps
Setup of B2 to CLK falling         530.7 ps     836.2 ps
Hold of B2 to CLK falling          -453.4 ps    -705.7 ps
=================================  ===========  ===========

The ``signoff run`` of commit fb55eca gave ``modes_bilbo`` all eight rows
at tt and ss, every level within 1.4% of its rail, and ``reset_bilbo`` a
highest Q of 0.33% of VDD after the reset and through the following low
phase, from both stored values and both levels of D. The same rows held at
``mos_sf`` and ``mos_fs``. B2 reaches Q in 1.06 ns at ss in the reset.
These figures are of the layout before the redraw for the rail bands and
of the earlier ``reset_bilbo`` deck. The present deck drops B2 at the
setup in the table above, and no run of it or of the redrawn cell is
quoted here.
