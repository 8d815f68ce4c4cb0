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
* 4 ns into the high phase. The third cycle is the low phase after it,
* with B1 = 1 and B2 = 0. There SCI equals D, so C1 falls towards Q = 1
* and a slave that is still open shows.
*
* B2 falls at a fixed time in the high phase. Timing it to the falling
* CLK edge at its characterised setup limit is later work.
*
*   case    stored Q  D = SCI  inputs ns  B2 falls ns  judged ns
*   q0_d0      0         0        1, 21        34         37 to 50
*   q0_d1      0         1       61, 81        94         97 to 110
*   q1_d0      1         0      121, 141      154        157 to 170
*   q1_d1      1         1      181, 201      214        217 to 230
*
* The rising edge at the end of each third cycle takes Q to 1 in the MISR
* mode, so a stored 0 is entered from 1.

VDD    vdd  0  {vdd}
VCLK   clk  0  pulse(0 {vdd} 10n 0.05n 0.05n 9.95n 20n)
VB1    b1   0  {vdd}
VB2    b2   0  pwl(0 {vdd}  34n {vdd}  34.05n 0  61n 0  61.05n {vdd}
+                94n {vdd}  94.05n 0  121n 0  121.05n {vdd}
+                154n {vdd}  154.05n 0  181n 0  181.05n {vdd}
+                214n {vdd}  214.05n 0)
VD     d    0  pwl(0 0  81n 0  81.05n {vdd}  141n {vdd}  141.05n 0
+                181n 0  181.05n {vdd})
VSCI   sci  0  pwl(0 0  81n 0  81.05n {vdd}  141n {vdd}  141.05n 0
+                201n 0  201.05n {vdd})

Xdut   d sci b1 b2 clk q vdd 0  fabiser_bilbo_1
CLOAD  q  0  10f

.tran 0.1n 230n

* ----------------------------------------------------------------------
* Cases entered
* ----------------------------------------------------------------------
* Q must hold the stored value just before the reset's rising edge and D
* just before B2 falls, each within 10% of its rail.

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
* of VDD. B2 reaches Q through its inverter, C1's XNOR pull-up, both
* slaves and C2, which takes about 1.1 ns at ss on the extracted netlist.

.meas tran q0_d0_max  MAX v(q) from=37n  to=50n
.meas tran q0_d1_max  MAX v(q) from=97n  to=110n
.meas tran q1_d0_max  MAX v(q) from=157n to=170n
.meas tran q1_d1_max  MAX v(q) from=217n to=230n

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
