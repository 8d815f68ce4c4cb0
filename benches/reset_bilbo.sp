reset_bilbo  three-step reset of fabiser_bilbo_1 from both stored values and both D
* ----------------------------------------------------------------------
* reset_bilbo.sp   Reset bench of the BILBO flip-flop
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------
* Cycles of 20 ns with CLK rising at 10 ns into each, three cycles a case.
* The first cycle stores Q in the BISER mode. The second is the reset of
* Construction of BILBO FF with Soft-Error-Tolerant Capability, section
* 3.2: B1 = B2 = 1 and D set while CLK is low, CLK rises, and B2 falls
* at its setup limit before CLK falls. The third cycle is the low phase
* after it, with B1 = 1 and B2 = 0. There SCI equals D, so C1 falls
* towards Q = 1 and a slave that closed on the old value shows.
*
* The limit is the Liberty's setup_falling of B2 at 40 ps slews, those of
* the edges of B2 and CLK here. The deck picks the typical limit at 1.2 V
* and the slow one at 1.08 V, the supplies of the corners, and so the
* mixed corners at each supply take that supply's limit. The judged
* window starts 3 ns after B2 falls and ends at the next rising edge.
*
*   case    stored Q  D = SCI  inputs ns  CLK falls ns  judged to ns
*   q0_d0      0         0        1, 21        40            50
*   q0_d1      0         1       61, 81       100           110
*   q1_d0      1         0      121, 141      160           170
*   q1_d1      1         1      181, 201      220           230
*
* The rising edge at the end of each third cycle takes Q to 1 in the MISR
* mode, so a stored 0 is entered from 1.

.param b2_setup_tt = 0.530731
.param b2_setup_ss = 0.8362
.param b2_setup    = {vdd > 1.14 ? b2_setup_tt : b2_setup_ss}

* B2 and CLK fall with the same ramp, so their 50% points lie as far
* apart as the starts of their ramps.
.param ramp        = 0.0666667e-9
.param b2_fall_0   = {40e-9  - b2_setup * 1e-9}
.param b2_fall_1   = {100e-9 - b2_setup * 1e-9}
.param b2_fall_2   = {160e-9 - b2_setup * 1e-9}
.param b2_fall_3   = {220e-9 - b2_setup * 1e-9}

VDD    vdd  0  {vdd}
VCLK   clk  0  pulse(0 {vdd} 10n {ramp} {ramp} {10e-9 - ramp} 20n)
VB1    b1   0  {vdd}
VB2    b2   0  pwl(0 {vdd}  {b2_fall_0} {vdd}  {b2_fall_0 + ramp} 0  61n 0  61.05n {vdd}
+                {b2_fall_1} {vdd}  {b2_fall_1 + ramp} 0  121n 0  121.05n {vdd}
+                {b2_fall_2} {vdd}  {b2_fall_2 + ramp} 0  181n 0  181.05n {vdd}
+                {b2_fall_3} {vdd}  {b2_fall_3 + ramp} 0)
VD     d    0  pwl(0 0  81n 0  81.05n {vdd}  141n {vdd}  141.05n 0
+                181n 0  181.05n {vdd})
VSCI   sci  0  pwl(0 0  81n 0  81.05n {vdd}  141n {vdd}  141.05n 0
+                201n 0  201.05n {vdd})

Xdut   d sci b1 b2 clk q vdd 0  fabiser_bilbo_1
CLOAD  q  0  10f

.tran 0.1n 230n

.meas tran b2_setup_ns  param='b2_setup'

* ----------------------------------------------------------------------
* Cases entered
* ----------------------------------------------------------------------
* Q must hold the stored value just before the reset's rising edge and D
* 3.9 ns after it, before B2 falls, each within 10% of its rail.

.meas tran q0_d0_stored  FIND v(q) at=29.9n
.meas tran q0_d0_set     FIND v(q) at=33.9n
.meas tran q0_d1_stored  FIND v(q) at=89.9n
.meas tran q0_d1_set     FIND v(q) at=93.9n
.meas tran q1_d0_stored  FIND v(q) at=149.9n
.meas tran q1_d0_set     FIND v(q) at=153.9n
.meas tran q1_d1_stored  FIND v(q) at=209.9n
.meas tran q1_d1_set     FIND v(q) at=213.9n

.meas tran q0_d0_entered  param='q0_d0_stored <= 0.1*vdd && q0_d0_set <= 0.1*vdd ? 1 : 0'
.meas tran q0_d1_entered  param='q0_d1_stored <= 0.1*vdd && q0_d1_set >= 0.9*vdd ? 1 : 0'
.meas tran q1_d0_entered  param='q1_d0_stored >= 0.9*vdd && q1_d0_set <= 0.1*vdd ? 1 : 0'
.meas tran q1_d1_entered  param='q1_d1_stored >= 0.9*vdd && q1_d1_set >= 0.9*vdd ? 1 : 0'
.meas tran entered_ok     param='q0_d0_entered + q0_d1_entered + q1_d0_entered + q1_d1_entered'

* ----------------------------------------------------------------------
* Q after the reset
* ----------------------------------------------------------------------
* Highest Q from 3 ns after B2 falls to the next rising edge, as a share
* of VDD, which holds Q after CLK falls. B2 reaches Q through its
* inverter, C1's XNOR pull-up, both slaves and C2, which takes about
* 1.1 ns at ss on the extracted netlist, and up to 10% more at the limit.

.meas tran q0_d0_max  MAX v(q) from={b2_fall_0 + 3e-9} to=50n
.meas tran q0_d1_max  MAX v(q) from={b2_fall_1 + 3e-9} to=110n
.meas tran q1_d0_max  MAX v(q) from={b2_fall_2 + 3e-9} to=170n
.meas tran q1_d1_max  MAX v(q) from={b2_fall_3 + 3e-9} to=230n

.meas tran q0_d0_frac  param='q0_d0_max / vdd'
.meas tran q0_d1_frac  param='q0_d1_max / vdd'
.meas tran q1_d0_frac  param='q1_d0_max / vdd'
.meas tran q1_d1_frac  param='q1_d1_max / vdd'
.meas tran q_after_frac  param='max(max(q0_d0_frac, q0_d1_frac), max(q1_d0_frac, q1_d1_frac))'

* B2 to Q at half VDD in the two cases where the reset moves Q
.meas tran q0_d1_b2_q  TRIG v(b2) val='0.5*vdd' fall=1 td=90n
+                      TARG v(q)  val='0.5*vdd' fall=1 td=90n
.meas tran q1_d1_b2_q  TRIG v(b2) val='0.5*vdd' fall=1 td=210n
+                      TARG v(q)  val='0.5*vdd' fall=1 td=210n
.meas tran b2_q_ns     param='max(q0_d1_b2_q, q1_d1_b2_q) * 1e9'

.end
