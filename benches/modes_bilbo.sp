modes_bilbo  BISER, scan and MISR rows of fabiser_bilbo_1
* ----------------------------------------------------------------------
* modes_bilbo.sp   Mode bench of the BILBO flip-flop
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------
* Cycles of 20 ns, after the modes of Construction of BILBO FF with
* Soft-Error-Tolerant Capability, section 3.2. CLK rises at 10 ns
* into each cycle. B1, B2, D and SCI change 1 ns after the falling edge,
* so C1 has 9 ns to settle before the rising edge, which covers its slow
* fall through N3 in the XNOR modes. Each row's Q is the opposite of the
* row before it, so a stuck Q cannot pass. D and SCI are set, where they
* do not count, to the value that the wrong mode would pass to Q.
*
*   cycle  inputs ns  B1  B2  D  SCI  Q  row
*     0          0     1   1  1    1  1  preload
*     1         21     1   1  0    0  0  biser_d0
*     2         41     1   1  1    1  1  biser_d1
*     3         61     0   0  1    1  0  scan_sci1
*     4         81     0   0  0    0  1  scan_sci0, C1 falls through N3
*     5        101     1   0  0    1  0  misr_d0_sci1
*     6        121     1   0  0    0  1  misr_d0_sci0, C1 falls through N3
*     7        141     1   0  1    0  0  misr_d1_sci0
*     8        161     1   0  1    1  1  misr_d1_sci1, C1 falls through N3
*     9        181     1   1  0    0  -  moves C1 while Q must hold

VDD    vdd  0  {vdd}
VCLK   clk  0  pulse(0 {vdd} 10n 0.05n 0.05n 9.95n 20n)
VB1    b1   0  pwl(0 {vdd}  61n {vdd}  61.05n 0  101n 0  101.05n {vdd})
VB2    b2   0  pwl(0 {vdd}  61n {vdd}  61.05n 0  181n 0  181.05n {vdd})
VD     d    0  pwl(0 {vdd}  21n {vdd}  21.05n 0  41n 0  41.05n {vdd}
+                81n {vdd}  81.05n 0  141n 0  141.05n {vdd}  181n {vdd}  181.05n 0)
VSCI   sci  0  pwl(0 {vdd}  21n {vdd}  21.05n 0  41n 0  41.05n {vdd}
+                81n {vdd}  81.05n 0  101n 0  101.05n {vdd}  121n {vdd}  121.05n 0
+                161n 0  161.05n {vdd}  181n {vdd}  181.05n 0)

Xdut   d sci b1 b2 clk q vdd 0  fabiser_bilbo_1
CLOAD  q  0  10f

.tran 0.1n 190n

* ----------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------
* Each row is judged from 1 ns after its rising edge to the next rising
* edge, over the high phase and the following low phase, in which the
* inputs of the next row move C1.

.meas tran cycle1_max  MAX  v(q)  from=31n   to=50n
.meas tran cycle2_min  MIN  v(q)  from=51n   to=70n
.meas tran cycle3_max  MAX  v(q)  from=71n   to=90n
.meas tran cycle4_min  MIN  v(q)  from=91n   to=110n
.meas tran cycle5_max  MAX  v(q)  from=111n  to=130n
.meas tran cycle6_min  MIN  v(q)  from=131n  to=150n
.meas tran cycle7_max  MAX  v(q)  from=151n  to=170n
.meas tran cycle8_min  MIN  v(q)  from=171n  to=190n

* Distance of the worst level from the right rail, as a share of VDD
.meas tran biser_d0_frac      param='cycle1_max / vdd'
.meas tran biser_d1_frac      param='(vdd - cycle2_min) / vdd'
.meas tran scan_sci1_frac     param='cycle3_max / vdd'
.meas tran scan_sci0_frac     param='(vdd - cycle4_min) / vdd'
.meas tran misr_d0_sci1_frac  param='cycle5_max / vdd'
.meas tran misr_d0_sci0_frac  param='(vdd - cycle6_min) / vdd'
.meas tran misr_d1_sci0_frac  param='cycle7_max / vdd'
.meas tran misr_d1_sci1_frac  param='(vdd - cycle8_min) / vdd'

* ----------------------------------------------------------------------
* Rows of the BISER, scan and MISR modes
* ----------------------------------------------------------------------

.meas tran biser_d0_ok      param='biser_d0_frac     <= 0.1 ? 1 : 0'
.meas tran biser_d1_ok      param='biser_d1_frac     <= 0.1 ? 1 : 0'
.meas tran scan_sci1_ok     param='scan_sci1_frac    <= 0.1 ? 1 : 0'
.meas tran scan_sci0_ok     param='scan_sci0_frac    <= 0.1 ? 1 : 0'
.meas tran misr_d0_sci1_ok  param='misr_d0_sci1_frac <= 0.1 ? 1 : 0'
.meas tran misr_d0_sci0_ok  param='misr_d0_sci0_frac <= 0.1 ? 1 : 0'
.meas tran misr_d1_sci0_ok  param='misr_d1_sci0_frac <= 0.1 ? 1 : 0'
.meas tran misr_d1_sci1_ok  param='misr_d1_sci1_frac <= 0.1 ? 1 : 0'
.meas tran rows_ok          param='biser_d0_ok + biser_d1_ok + scan_sci1_ok + scan_sci0_ok
+                                  + misr_d0_sci1_ok + misr_d0_sci0_ok + misr_d1_sci0_ok + misr_d1_sci1_ok'

.meas tran worst_level_frac param='max(max(max(biser_d0_frac, biser_d1_frac), max(scan_sci1_frac, scan_sci0_frac)),
+                                  max(max(misr_d0_sci1_frac, misr_d0_sci0_frac), max(misr_d1_sci0_frac, misr_d1_sci1_frac)))'

* ----------------------------------------------------------------------
* Fall of C1 through N3
* ----------------------------------------------------------------------
* From the SCI edge at half VDD to C1 within 10% of VSS, in the three rows
* where C1 falls in the XNOR modes. A C1 that is not there by the rising
* edge, 9 ns after the inputs, leaves the figure failed.

.meas tran cycle4_sci   WHEN v(sci)='0.5*vdd'     fall=1  from=80n   to=90n
.meas tran cycle4_low   WHEN v(xdut.c1)='0.1*vdd' fall=1  from=80n   to=90n
.meas tran cycle6_sci   WHEN v(sci)='0.5*vdd'     fall=1  from=120n  to=130n
.meas tran cycle6_low   WHEN v(xdut.c1)='0.1*vdd' fall=1  from=120n  to=130n
.meas tran cycle8_sci   WHEN v(sci)='0.5*vdd'     rise=1  from=160n  to=170n
.meas tran cycle8_low   WHEN v(xdut.c1)='0.1*vdd' fall=1  from=160n  to=170n
.meas tran c1_settle_ns  param='max(cycle4_low - cycle4_sci, max(cycle6_low - cycle6_sci, cycle8_low - cycle8_sci)) * 1e9'

.end
