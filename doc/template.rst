..
   ----------------------------------------------------------------------
   template.rst   Cell template of the fabiser library
   ----------------------------------------------------------------------

==================
fabiser template
==================

1 Template
==========

Every fabiser cell is drawn on one template of 3.36 um height for IHP
SG13G2. The numbers below live in ``template/template.tcl``, and the
drawing procedures of ``template/magic.tcl`` take them from there. All
lengths are in um, and W is the cell width.

1.1 Site and tracks
-------------------

The site and the routing grid are given in the following table.

=================  ==================================================
Item               Value
=================  ==================================================
Site               ``fabiser_site``, CLASS CORE, 0.48 x 3.36, SYMMETRY Y
Height             3.36, eight Metal1 pitches of 0.42
Width              a multiple of 0.48
Rows               every other row flipped, so that rows share a rail
Metal1 tracks      horizontal at y = 0.42 k, k = 1 to 7
Metal2 tracks      vertical at x = 0.24 + 0.48 k
=================  ==================================================

1.2 Rails, ties and wells
-------------------------

Every cell ties both wells under its own rails. The rails, ties,
implants and rail bands are listed in the following table.

=================  =================  =================  =================================
Layer              x                  y                  Remark
=================  =================  =================  =================================
VSS rail           0 to W             -0.15 to 0.15      Metal1, port VSS
VDD rail           0 to W             3.21 to 3.51       Metal1, port VDD
Substrate tie      0.12 to W - 0.12   -0.15 to 0.15      p+ Activ, Magic ``psd``/``psc``
Well tie           0.24 to W - 0.24   3.21 to 3.51       n+ Activ, Magic ``nsd``/``nsc``
NWell              0 to W             1.57 to 3.75
pSD band           0 to W             -0.18 to 0.18      added by the pSD step
pSD band           0 to W             1.58 to 3.18       added by the pSD step
Metal2 band        0 to W             -0.57 to 0.57      no cell Metal2, Via1 or Via2
Metal2 band        0 to W             2.79 to 3.93       no cell Metal2, Via1 or Via2
Metal3 band        0 to W             -0.355 to 0.355    no cell Metal3 or Via2
Metal3 band        0 to W             3.005 to 3.715     no cell Metal3 or Via2
=================  =================  =================  =================================

Tie contacts sit on every site boundary inside the cell that the tie
holds, 0.48 apart, as the kit's cells place theirs. Cells in rows that
share a rail then put their tie contacts on the same spots whatever their
widths. At a pitch of 0.34, as first planned, the contacts of a 3.36 wide
and an 8.64 wide cell overlapped into bars under a shared rail (CntB.a1,
CntB.b and CntB.b2 in the abutment check of ``signoff``).

1.3 Devices
-----------

Transistors are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with vertical
gates. Their Activ must stay inside the zones of the following table.

=========  =============  ==================  =======================
Device     Activ y        Largest finger      Distance to side edge
=========  =============  ==================  =======================
nMOS       0.48 to 1.26   0.78                at least 0.11
pMOS       1.88 to 2.88   1.00                at least 0.31
=========  =============  ==================  =======================

Gates have end caps of 0.18. The nMOS zone follows from pSD.j (0.30 from
the substrate tie's pSD to an nFET gate) and NW.d, the pMOS zone from
NW.c, pSD.i and the well tie.

1.4 Pins and upper metal
------------------------

A signal pin is Metal1 on one Metal2 track, across two Metal1 tracks
between 2 and 6. Around each of its two crossings it holds 0.29 x 0.29
of Metal1, room for a via1 with its M1.c1 enclosure, so that a router
can reach the pin from either track. Metal2 inside a cell runs
vertically on Metal2 tracks, leaves the Metal2 track of every pin free
and appears as OBS in the LEF. Metal3 is used only inside the flip-flops
and the reconfigurable C-element, horizontally, and appears as OBS as
well. Both flip-flops run it on the lanes of section 1.6, and the
reconfigurable C-element at the height of a Metal1 track. The reconfigurable
C-element needs it for the same reason as the flip-flops: six signal
pins and two long nets over one row of devices are more than the free
Metal1 tracks and vertical Metal2 carry.

1.5 Rail bands
--------------

A block crosses every cell with power straps at a pitch that ignores
where the cells stand, and its power grid drops a via stack from each
strap onto the rail wherever the two cross. Each rail therefore has a band
on Metal2 and a band on Metal3, over the whole cell width, that holds no
cell Metal2, Metal3 or via pad (section 1.2). Via1 must stay out of the
Metal2 band and Via2 out of both. A shape that touches the edge of a band
lies outside it.

Each band reaches from the rail's centre line as far as the widest Metal
pad of a stack, plus the layer's space of 0.21 (M2.b, M3.b). OpenROAD's
power grid generator, with the via rules of the kit's OpenROAD platform,
centres one cut of each via on the rail, 0.19 wide (V1.a, V2.a, V3.a),
with a Metal enclosure of 0.05 on two opposite sides (M2.c1 and V2.c1 on
Metal2, M3.c1 and V3.c1 on Metal3) and 0.005 on the others (M2.c, V2.c,
M3.c, V3.c). The band takes the 0.05 on the sides that face the cell,
because the platform may turn a pad either way, so a pad reaches 0.145.
OpenROAD then grows the Metal2 pad to the minimum area of M2.d at the
width of M2.a, 0.20 x 0.72 along the Metal2 track, and grows the Metal3
pad along the rail. The Metal2 band therefore reaches 0.36 + 0.21 = 0.57
from the rail's centre, and the Metal3 band 0.145 + 0.21 = 0.355. The
grown pads appear as ``DRCFILL`` shapes, 0.72 long, in the routed DEF of
``make block`` at commit ``650a043``. A Metal3 lane on Metal1 track 1 or
7 enters its band by 0.035, and a Metal2 strap must end at least 0.57
from the centre of each rail. The procedures of ``template/flipflop.tcl``
that draw straps and Metal3 routes refuse a Metal2 or Metal3 shape inside
a band, with the sizes file named.

The rail band check (``template/rail_band.py``, run with KLayout's Python
module) takes the bands from ``template/template.tcl``, reads the GDS of
each cell it is given and prints every Metal2, Metal3, Via1 and Via2
shape inside a band with its cell, layer, box and depth, deepest first.
It exits with status 1 when it finds such a shape, and when a GDS is
missing, is not a GDS file or lacks its cell, with the file named. The
unit tests run it on the GDS of every cell of ``CELLS``, and the design
points stage runs it on the GDS of every drawn point (section 3.2). The
following table gives the shapes inside a band for the GDS of
``make cells``, at commit ``85d3d61`` for ``fabiser_rcelem_1``, at commit
``2dccb7e`` for ``fabiser_biser_1``, at commit ``e212c36`` for
``fabiser_bilbo_1`` and at commit ``01b45b1`` for ``fabiser_celem_1``.

=================  ======  ==========  =======
Cell               Layer   Intrusions  Deepest
=================  ======  ==========  =======
fabiser_celem_1    none    0
fabiser_rcelem_1   none    0
fabiser_biser_1    none    0
fabiser_bilbo_1    none    0
=================  ======  ==========  =======

In a run of the design points stage on the layout scripts of commit
``f01bf00``, every drawn point of both flip-flops entered the bands, and
every drawn point of the two C-elements kept them clear. Every drawn
point of ``fabiser_biser_1`` kept the bands clear in a run on the scripts
of commit ``2dccb7e`` (section 6.3), and every drawn point of
``fabiser_bilbo_1`` in a run on the scripts of commit ``e212c36``
(section 7.3).

1.6 Metal3 lanes
----------------

Metal3 between the two Metal3 bands spans y = 0.355 to 3.005, which holds
six lanes of M3.a at M3.b. Seven would need 2.66. A via1 or via2 keeps its
Metal2 pad, the cut and its endcap of M2.c1, 0.145 along the track, out of
the Metal2 bands only for centres from y = 0.715 to 2.645, which holds
five lanes. ``::template::m3_lanes`` gives the lanes of the following
table, counted from the bottom, and ``::template::m2_via_span`` the via
heights.

=====  =====  =============================================
Lane   y      Via2
=====  =====  =============================================
1      0.455  at 0.715, on a stub of Metal3 up from the lane
2      0.865  on the lane
3      1.310  on the lane
4      1.755  on the lane
5      2.200  on the lane
6      2.645  on the lane
=====  =====  =============================================

Lane 1 lies on the edge of the VSS band, below the lowest via2. Its net
reaches each via2 at 0.715 on a stub as wide as the lane, which closes
lane 2 at that x, so a net of lane 2 must end at least one Metal2 track
away from the stub. Lanes 2 to 6 are spread evenly from lane 1 plus M3.a
and M3.b to the highest via2, which leaves 0.245 between neighbouring
lanes rather than 0.21 and lowers their coupling. A Metal2 strap that
joins the n and p contacts of a column takes its via1 at 0.715 and
2.645, and the Metal1 of each contact is stretched to reach its via. A
net may change lanes at one of its straps, whose Metal2 crosses every
lane.

2 Design notes
==============

2.1 Pins avoid tracks 1 and 7
-----------------------------

A 0.29 via1 pad centred on track 1 spans y = 0.275 to 0.565 and lies
0.125 from the VSS rail, under the 0.18 of M1.b. Track 7 fails against
VDD in the same way. ``::template::check_pin_track`` therefore refuses a
pin on either track, and the pin procedure calls it for both tracks of
every pin.

2.2 pSD step
------------

Magic generates pSD around each p+ Activ and pMOS gate, and that pSD stops
short of the cell's side edges. Two abutted cells then leave a pSD notch
under the 0.31 of pSD.b. The pSD step (``template/psd.py``, run with
KLayout's Python module) reads the GDS that Magic wrote, adds the two pSD
bands of section 1.2 across the full width of the cell boundary and
merges them with Magic's own pSD. The bands of neighbouring cells then
merge into one. A missing or unreadable GDS, or one without the cell or
its boundary, stops the step with an error that names the file, and the
GDS built before stays in place.

2.3 Tie types
-------------

Ties use Magic's ``psd`` and ``nsd`` types. The ``ptap`` and ``ntap``
types belong to the kit's pnp device. An ``ntap`` inside an NWell turns
the whole well into nBuLay and every pFET in it into ``pnpMPA``.

3 Build
=======

``make cells`` builds every cell of ``CELLS`` in the steps of the
following table. Magic runs as ``magic -dnull -noconsole -rcfile``
with the kit's ``ihp-sg13g2.magicrc``.

======================================  ===========================================
Output                                  Written by
======================================  ===========================================
``cells/NAME/NAME.spice``               ``NAME.net.tcl``, when the sizes change
``build/gds/NAME.magic.gds``            ``NAME.mag.tcl`` under Magic
``build/lef/NAME.lef``                  ``NAME.mag.tcl``, Magic ``lef write``
``build/gds/NAME.gds``                  the pSD step
======================================  ===========================================

The Magic script reads the same sizes file as the netlist script, so LVS
compares two views of one design point. Magic runs with a fixed random
seed, so a rebuilt LEF equals the committed one. ``make update-lef``
copies the built LEF files to ``lef/``. ``lef/fabiser_site.lef`` holds
the site.

Every width, length and knob bound lies on the kit's manufacturing grid of
0.005 um. The sizes loader of ``template/netlist.tcl`` refuses a value off
the grid with an error that names the group and the sizes file, and it
refuses a committed size that lies outside its knob. A value that Tcl reads
a little off a grid step, such as 0.20499999, is taken as that step. The
schematic carries each size exactly, with three decimals where the third
is not zero (``w=0.205u``, ``w=0.20u``).

3.1 Columns
-----------

A cell's devices stand in columns, left to right, alternately diffusion
columns and gate columns, and ``draw::columns`` in ``template/magic.tcl``
places them from the sizes. A diffusion column names its net in each row,
contacted or shared without a contact. A gate column names the size group
of its device in each row, and its two devices share one gate unless the
column is split. Each gap from a gate to a contact is 0.11, or 0.14 where
the diffusion widens next to the gate, and ``draw::devices`` keeps the
device's own width for 0.07 beside the gate there (Gat.d). Pins and the
choice of each contact's place stay in the cell's script.

3.2 Design points
-----------------

The sizing loop may ask for any point of a cell's knob box, so each cell
with knobs has a fixed list of design points in
``tests/cases/NAME.points``. ``make check`` runs ``tests/points.tcl``,
which draws each point from its own sizes file with the cell rules above,
in its own project folder under ``build/points/NAME/``, with the pSD step.
Each drawn point's schematic, LEF and GDS are then renamed to a cell of
its own, ``NAME__POINT``, with nothing else changed. One
``signoff run --only drc,lvs,lef`` checks every drawn point, one
``signoff run --only abutment`` for each cell checks its points side by
side in every flip, so that each point meets itself and the other points
of its cell, and one call of the rail band check (section 1.5) checks the
GDS of every drawn point of a cell. A batch fails unless signoff reports a
junction for every ordered pair of its cells, and a cell's batch is split
before it passes signoff's limit of 500 junctions. A rail band failure
gives the check's deepest line for each layer that enters a band and the
count of intrusions. A crash of the check, a missing GDS, a line of no
known form or an exit status that its lines do not explain fails the
point. A point listed as ``drawn`` must pass drc, lvs, abutment, lef and
the rail band check. A point listed as ``refused`` must stop the netlist
or layout script with an error that names its sizes file and gives the
listed reason. ``tests/points.test`` judges every outcome
against the list, one test a point.

3.3 Gate contacts and routes
----------------------------

The drawing procedures of the following table place gate contacts and
routes for any cell. Each keeps a record of what it drew, so that a later
contact or route is judged against it.

==========================  ===========================================================
Procedure                   Draws
==========================  ===========================================================
``draw::gate_contact``      a gate contact with poly across to its gate, refused with
                            the sizes file named where it comes within Gat.d of any
                            Activ or within Gat.b of another gate
``draw::half_gate``         the poly of one device of a split column, up to its contact
``draw::metal1_lane``       a horizontal Metal1 run between two centres
``draw::metal1_strap``      a vertical Metal1 run between a contact and a lane
``draw::metal1_join``       Metal1 as tall as a contact or via pad, where a narrow
                            run would leave a notch under M1.b
``draw::via1_pad``          the Metal1 of a via1 pad, grown to M1.d
``draw::metal2_run``        Metal2 of one net on a track, grown to M2.d
``draw::node_label``        a plain Metal1 label of an inner net, no port
==========================  ===========================================================

Two nets that meet on one Metal2 track or one Metal3 lane stop the script
with an error. A gate contact must sit on the kit's 0.005 grid. Where a
gate of odd length puts its centre between grid steps, Magic writes no cut
for a contact centred there, so a cell rounds such centres to the grid.

4 fabiser_celem_1
=================

The inverting C-element is 3.36 wide, seven sites. Its columns are, from
left to right, a supply contact, the IN1 and IN2 gates of the series
stacks, the OUT drains, the keeper gate (OUT_N), a second supply contact,
the forward gate (OUT) and the OUT_N drains. The nMOS sit at the bottom of
their zone and the pMOS at the top, so the narrow keeper devices leave
room between them for the two gate contacts of the keeper. The pins are
given in the following table.

=====  =========  =============  ==============  ========
Pin    Direction  Metal2 track   Metal1 tracks   x
=====  =========  =============  ==============  ========
IN1    input      1              3 and 4         0.72
IN2    input      2              3 and 4         1.20
OUT    output     3              3 and 4         1.68
VDD    power      rail           rail
VSS    ground     rail           rail
=====  =========  =============  ==============  ========

The cell has no Metal2. A keeper channel longer than 0.54 widens the cell to
eight sites.

The layout script refuses a pMOS wider than 0.77 in the keeper columns, and
an nMOS wider than 0.56, because their Activ would reach a gate contact. Its
design points are the two corners of the knob box, the two corners with
strong stacks and weak keepers and the reverse, three points off the 0.01
grid, the widest keeper devices the columns hold and one grid step past
each, and a width between grid steps.

5 fabiser_rcelem_1
==================

The reconfigurable C-element is 8.64 wide, eighteen sites. Its columns
are given in the following table, from left to right. The long N3 stands
under the gate column of the keeper's gating pMOS, and the
transmission-gate pMOS stand over a VSS strip that carries the source of
the B2_N inverter's nMOS to the contact of column c3.

======  ==========================  ==========================
Column  pMOS row                    nMOS row
======  ==========================  ==========================
c0      OUT_N                       OUT_N
out     PF, forward inverter        NF, forward inverter
c1      VDD                         VSS
out_n   PK, keeper                  NK, keeper
c2      kp, no contact              OUT
b2_n    PG, keeper gating           N3, weak pull-down
c3      OUT                         VSS
in2_n   PT2, transmission gate      none
in1_n   PT1, transmission gate      none
c5      B2_N                        VSS, no contact
b2      PB, B2 inverter             NB, B2 inverter
c6      VDD                         B2_N
in1     P1, pull-up stack           N1, transmission gate
in2     P2, pull-up stack           N2, transmission gate
c8      OUT                         OUT
======  ==========================  ==========================

OUT runs along Metal1 track 5, under the pMOS contacts, so every pMOS
column holds one contact. OUT_N takes a lane at y = 1.20 to the keeper's
gate. B2_N leaves the long gate through via1 and via2 onto Metal3 at
Metal1 track 3 and reaches the inverter's drains through a Metal2 strap.
The Metal2 straps of B2_N and OUT take their via1 at y = 0.715 and
2.645, where their pads meet the edges of the Metal2 bands (section 1.5),
rather than at the middles of the drain contacts, and the Metal1 of each
nMOS drain is stretched up to its via1.
The pins are given in the following table, with their Metal2 tracks at
the committed sizes. The layout script picks the tracks from the placed
columns, and a stretch of diffusion after c3 and after c6 sets the input
columns on the Metal2 grid.

======  =========  =============  ==============
Pin     Direction  Metal2 track   Metal1 tracks
======  =========  =============  ==============
OUT     output     5              3 and 4
IN2_N   input      11             3 and 4
IN1_N   input      12             3 and 4
B2      input      14             3 and 4
IN1     input      15             3 and 4
IN2     input      16             3 and 4
VDD     power      rail           rail
VSS     ground     rail           rail
======  =========  =============  ==============

The design points of ``tests/cases/fabiser_rcelem_1.points`` are the two
corners of the knob box, the corners with wide transmission gates beside
a narrow inverter and stack and the reverse, two points off the 0.01 grid
and a length between grid steps.

6 fabiser_biser_1
=================

6.1 Layout
----------

The BISER flip-flop is 25.92 wide, 54 sites, and 87.1 um2 in area. Its 64
devices stand in one row of components, from left to right M1, CKa, S1,
K1, K2, M2, CKb and S2, as given in the following table. Each latch is a
clocked inverter with a forward inverter and a clocked feedback, and each
K holds the C-element's stack with its keeper. The latches of half a take
their clocks from CKa and those of half b from CKb. Both halves run the
same way, each latch with its input end towards its own clock buffer.

=========  ==========================================================  ==============
Component  Columns, left to right                                      Storage nets
=========  ==========================================================  ==============
M1         m1_n, m1 gate, supply, m1_n gate, feedback clocks, m1,      m1, m1_n
           input clocks, D gate, supply
CKa        ckn_a, CLK gate, supply, ckn_a gate, ckp_a                  ckn_a, ckp_a
S1         supply, c1 gate, input clocks, s1, feedback clocks,         s1, s1_n
           s1_n gate, supply, s1 gate, s1_n
K1         supply, m1 gate, m2 gate, c1, keeper gate, supply,          c1, c1_n
           c1 gate, c1_n
K2         supply, s1 gate, s2 gate, Q, keeper gate, supply, Q gate,   Q, c2_n
           c2_n
M2         as M1                                                       m2, m2_n
CKb        as CKa                                                      ckn_b, ckp_b
S2         as S1                                                       s2, s2_n
=========  ==========================================================  ==============

No two components whose single upsets add up at Q stand side by side. The
two masters, the two slaves, each master and K1, each slave and K2, and
the two clock buffers are at least one component apart. Each clock buffer
stands between its own two latches, away from the other half's latches
and from both keepers. K1 and K2 stand side by side, which these rules
allow. A KLayout script that is not committed measured the GDS of commit
``2dccb7e`` at the committed sizes once. The least edge-to-edge distance
between the contacted source and drain regions of such a pair came to
3.54 um, between CKb and K2 across M2, and each master stood at least
2.4 um from each slave. The ``distance_biser`` bench, which will measure
these pairs in every run, is not built yet. The storage nets carry plain
labels on the Metal1 of their nMOS contacts, beside the cut, where Magic
keeps them on Metal1 rather than on the Metal2 of a strap's via.

6.2 Routing
-----------

The ckn net runs on Metal1 from the buffer's ckn strap to both clock
columns, with a jog over the latch node, which joins the n and p contacts
on a Metal2 strap. The ckp net, the latch outputs, c1, D and CLK run on
the Metal3 lanes of section 1.6. The C-element inputs take their contacts
on the two Metal2 tracks beside their output and rise to Metal3 through
stacked vias. The lanes are given in the following table.

=====  =====  ==============================================
Lane   y      Nets
=====  =====  ==============================================
1      0.455  CLK
2      0.865  ckp_a over S1, m2
3      1.310  m1, s2
4      1.755  ckp_a over M1 and CKa, s1, ckp_b over M2 and CKb
5      2.200  D, ckp_b over S2
6      2.645  c1
=====  =====  ==============================================

Six nets cross on Metal3 over S1, K1, K2 and M2, which fills every lane.
Lane 1 takes CLK, whose only vias stand at the two clock buffers, where
fewer nets cross, so that lane 2 is free for its stubs there. A search
by a script that is not committed, over every assignment of the nets to
the lanes at the committed sizes, found none in which each net keeps one
lane, because lane 2 must then hold s1 over S1 and m2 over M2, and the
two overlap over K1 and K2. Each ckp net therefore changes lanes at its
buffer's strap, ckp_a to lane 2 over S1, past the CLK stub at CKa, and
ckp_b to lane 5 over S2, past the end of D.

The assignment keeps the setup path and the slaves away from nets that
switch the other way at the same time. D falls as the masters rise, the
masters rise as c1 falls, and near the setup limit ckp rises as c1
falls, so c1 takes lane 6 with D alone beside it, which switches the
same way. s2 falls as ckp rises for a rising Q, and meets ckp_b only
over M2 and CKb. Five assignments were extracted and characterised at tt
at the committed sizes, on the scripts of commit ``2dccb7e`` with their
lanes changed. With CLK-Q and setup at their 40 ps and 20 ps grid
points, the sum of the slower of each came to 546.7 ps for this
assignment, 553.4 ps with ckp_b on lane 4 throughout, beside s2 over S2,
and ckp_a changing lanes on a Metal2 jog one track past its strap,
569.0 ps with c1 on lane 3 between D and s1, 587.0 ps with c1 on lane 6
beside m1 and s2, and 595.7 ps with c1 beside CLK over S1.

The price is coupling into held storage nets. m2 runs beside CLK, which
rises as the masters close, and beside s2, which switches while the
masters hold, and m1 runs beside ckp_a. The extraction of commit
``2dccb7e`` gives 2.0 fF between CLK and m2 and 1.0 fF between m2 and
s2, of 5.3 fF of wiring capacitance on m2, and 1.8 fF between ckp_a and
m1, of 4.2 fF on m1. Every setup and hold trial of the characteriser
probes m1 and m2 to the end of a 2 ns high phase, so the Liberty's setup
and hold are offsets at which both masters kept their value through the
clock edge and the slaves' switching, at tt and ss. m1 and m2 cannot
share a lane, because their contacts on K1 stand on neighbouring Metal2
tracks, where two via2 pads would break M3.b.

The CLK contact of CKb rises through a via1 whose Metal1 has its end caps
above and below and only V1.c beside the cut. The ckn_b strap then stands
0.365 from the contact rather than 0.405, which brings the contact, and
CKb and S2 with it, one Metal2 track to the left and saves one site.

The pins are given in the following table, with their Metal2 tracks at the
committed sizes.

=====  =========  =============  ==============
Pin    Direction  Metal2 track   Metal1 tracks
=====  =========  =============  ==============
D      input      7              4 and 5
CLK    input      9              3 and 4
Q      output     30             2 and 3
VDD    power      rail           rail
VSS    ground     rail           rail
=====  =========  =============  ==============

6.3 Design points
-----------------

Every listed point of the knob box draws clean and keeps the rail bands
clear, so no knob is narrowed. Against the order before the redraw, at
the layout scripts of commit ``869be55``, the committed point and nine
of the eleven drawn points keep their width, and ``odd_lengths`` and
``odd_steps_b`` take one site more, 57, because K2's output, now placed
after K1, falls just past a Metal2 track there and moves on to the next.
The design points of ``tests/cases/fabiser_biser_1.points`` are the two
corners of the knob box, the corners with wide latches and clock buffers
beside narrow C-elements and the reverse, mixed feedback and keeper
lengths, two points off the 0.01 grid, gate lengths whose centres fall
between grid steps, keeper gates of unequal lengths, a width between
grid steps, and the widest feedback nMOS that the gate contacts beside
it hold together with one grid step past it. The feedback width is no
knob, and the layout script refuses 0.555 with its sizes file named.

7 fabiser_bilbo_1
=================

7.1 Layout
----------

The BILBO flip-flop is 38.88 um wide, 81 sites, and 130.6 um2 in area. Its
80 devices stand in the order S1, CKa, M1, K2, K1, SEL, M2, CKb and S2.
Both halves are drawn by the procedures of ``template/flipflop.tcl`` that
draw the BISER flip-flop: S1, CKa and M1 as the mirror image of the BISER
flip-flop's M1, CKa and S1, M2, CKb and S2 as its M1, CKa and S1, and K2
as its K2. The parts that are new are given in the following table.

=========  ==========================================================  ==============
Component  Columns, left to right                                      Storage nets
=========  ==========================================================  ==============
M1         the reset pMOS's drain m1, B1 gate, supply, then the latch  m1, m1_n
K1         c1_n, c1 gate, supply, keeper gate, N3 under the gated      c1, c1_n
           pull-up, c1, m1 gate, m2 gate, b2_n, B2 gate, supply,
           m1_n gate, m2_n gate, c1
SEL        supply, B2 gate, sel_b, D, B2 and sel_b gates, sel,
           sel_b and B2 gates, sci_n, SCI gate, supply
=========  ==========================================================  ==============

K2 stands between the masters and away from both slaves, and K1 stands
between K2 and the selector, away from both masters. The reset's foot
shares the diffusion of M1's input nMOS, and the reset pMOS stands beyond
it, at the end facing CKa. C1's pMOS transmission gates stand over a VSS
strip that gives the B2_N inverter's nMOS its source, as in
``fabiser_rcelem_1``, and its pMOS chain is crossed, so that M1's gate
stands left of M2's in both chains. The selector's B2 inverter stands
first, facing K1. B2's pin holds its gate contact, and B2 goes on in poly
between the rows, under the sel_b, D and sel columns, to the D gate's
nMOS and across to the SCI gate's pMOS. sel_b leaves its inverter on
Metal1 above that poly, over the D column to the D gate's pMOS, and jogs
over the sel strap down to the SCI gate's nMOS. That gate's contact
stands at the jog, left of the gate, where it clears the via pad of the
sel strap and the sci_n strap. D joins its drains on Metal2 on the track
before its pin. The distance bench of this cell is not built yet.

7.2 Routing
-----------

Metal3 runs on the six lanes of section 1.6, off the 0.42 pitch of
section 1.4. Lane 1 lies on the VSS band's edge, below the lowest via2
whose Metal2 pad keeps out of the Metal2 band, so its net reaches each
of its via2 on a Metal3 stub up to the height of lane 2, which must be
free there. The routes and straps are drawn by the procedures of
``template/flipflop.tcl`` that draw those of the BISER flip-flop, with
two options of ``ff::route``. Each stub of lane 1 takes its via2 on lane
2 and is as wide as the via's Metal3 pad, where the BISER flip-flop's
stubs end at 0.715 and are as wide as the lane. A Metal2 drop too short
for M2.d grows about its middle rather than away from the nearer band.
The lanes are given in the following table, with their nets from left to
right.

=====  =====  ==============================
Lane   y      Nets
=====  =====  ==============================
1      0.455  CLK
2      0.865  D, sel
3      1.310  ckp_a, m1_n, m2_n, ckp_b
4      1.755  c1_n
5      2.200  m1, m2
6      2.645  s1, s2
=====  =====  ==============================

CLK takes lane 1, because it drops only at the two clock
buffers, where no net runs on lane 2. No x is crossed by more than six
Metal3 nets, and CLK is the sixth wherever six cross. The nets that share
a lane are fixed by where they start and end, and only the order of the
lanes is free. D and sel run beside CLK and the masters' complements,
which move with D, and away from the masters' true outputs. The slaves'
storage nets take the top lane, where they have one neighbour, because
their load sets CLK-Q. The order has not been compared with others by
characterisation. The stretches where six cross are given in the
following table, from the Metal3 of the GDS of ``make cells`` at commit
``e212c36``.

===============  =======================  ==============================
x                Components               Nets on lanes 2 to 6
===============  =======================  ==============================
6.82 to 8.54     M1                       D, ckp_a, c1_n, m1, s1
9.70 to 10.95    M1, K2                   D, m1_n, c1_n, m1, s1
11.62 to 20.54   K2, K1                   D, m1_n, c1_n, m1, s2
21.21 to 22.95   K1                       D, m1_n, c1_n, m2, s2
23.62 to 26.30   K1, SEL                  D, m2_n, c1_n, m2, s2
26.98 to 29.66   SEL, M2                  sel, m2_n, c1_n, m2, s2
30.82 to 31.59   M2                       sel, ckp_b, c1_n, m2, s2
===============  =======================  ==============================

B2 stays off Metal3, because six nets cross most of its way from K1 to
the selector's transmission gates. It runs on a Metal1 lane at 1.24 from
its contact in K1, under the via pads of the stack inputs, to its pin,
and on in poly through the selector (section 7.1). The lane keeps 1 um
from the c1 lane, because c1 falls through the weak N3 alone in the XNOR
mode, so every fF on c1 delays the setups of SCI, B1 and B2. Nets that
share a lane end at least two Metal2 tracks apart, which the slack inside
K2, K1 and the selector sets. The layout script stops with an error where
two nets of a lane, or a stub and a net of lane 2, come nearer than M3.b.

Every via1 and via2 keeps its Metal2 pad out of the Metal2 bands. A
Metal2 strap that joins the contacts of a column takes its via1 at 0.715
and 2.645, where the pads meet the bands' edges and overlap the
contacts' Metal1, and a Metal2 run shorter than M2.d allows is grown
about its middle and kept between the bands. Inside K1, c1 runs on a
Metal1 lane at 2.23 from the keeper's forward gate to its drains, and
b2_n on a Metal1 lane at 1.80 from N3's long gate over the transmission
gates to the B2_N strap. The stack inputs take their contacts at 1.66,
above B2's lane, which crosses the stack's drains, so c1 joins them on
Metal2. The contact of m2_n stands left of its gate, so that the strap
of c1 beside it clears its via. The pins are given in the following
table, with their Metal2 tracks at the committed sizes.

=====  =========  =============  ==============
Pin    Direction  Metal2 track   Metal1 tracks
=====  =========  =============  ==============
B1     input      13             4 and 5
Q      output     25             2 and 3
B2     input      51             3 and 4
D      input      55             2 and 3
SCI    input      59             4 and 5
CLK    input      70             3 and 4
VDD    power      rail           rail
VSS    ground     rail           rail
=====  =========  =============  ==============

D's pin stands on its nMOS drain's Metal1, below sel_b's lane.

7.3 Design points
-----------------

The design points of ``tests/cases/fabiser_bilbo_1.points`` are the two
corners of the knob box, the corners with wide latches and selector beside
narrow C-elements and the reverse, two points off the 0.01 grid, the widest
selector devices that the crossing between their gates holds together
with one grid step past each, and a width between grid steps. The crossing
limits the selector's pMOS to 0.66 um and its nMOS to 0.40 um, and the
knobs stop at 0.60 and 0.40. In the design points stage on the layout
script of commit ``e212c36``, every drawn point passed drc, lvs,
abutment, lef and the rail band check, and each refused point stopped its
script with its sizes file named and its listed reason.
