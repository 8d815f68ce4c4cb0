truth_celem  truth table, long hold and keeper fight of fabiser_celem_1
* ----------------------------------------------------------------------
* truth_celem.sp   Truth-table bench of the inverting C-element
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------
* Phases of the stimulus. P0 to P7 are the rows of Table 1 with B2 = 1 in
* Construction of BILBO FF with Soft-Error-Tolerant Capability, section 3.1,
* each hold row once from a previous 1 and once from a previous 0.
*
*   phase  start ns  IN1 IN2  OUT
*   P0         0      0   0    1
*   P1         5      0   1    holds 1 for 2 us
*   P2      2005      1   1    0
*   P3      2010      0   1    holds 0 for 2 us
*   P4      4010      0   0    1
*   P5      4015      1   0    holds 1 for 2 us
*   P6      6015      1   1    0
*   P7      6020      1   0    holds 0 for 2 us
*   P8      8020      1   1    N1 and N2 against the keeper's pMOS
*   P9      8025      0   0    P1 and P2 against the keeper's nMOS

VDD    vdd  0  {vdd}
VIN1   in1  0  pwl(0 0  2005n 0  2005.05n {vdd}  2010n {vdd}  2010.05n 0
+                4015n 0  4015.05n {vdd}  8025n {vdd}  8025.05n 0)
VIN2   in2  0  pwl(0 0  5n 0  5.05n {vdd}  4010n {vdd}  4010.05n 0
+                6015n 0  6015.05n {vdd}  6020n {vdd}  6020.05n 0
+                8020n 0  8020.05n {vdd}  8025n {vdd}  8025.05n 0)

Xdut   in1 in2 out vdd 0  fabiser_celem_1
CLOAD  out  0  5f

* In P8 and P9 a switch ties the keeper's gate net OUT_N to a rail, so the
* keeper device stays fully on while a stack pulls OUT the other way. The
* static OUT level then shows how far each stack wins.
VFORCE force  0  pwl(0 0  8025n 0  8025.05n {vdd})
VGATE  gate   0  pwl(0 0  8020n 0  8020.05n 1)
SFORCE xdut.out_n force gate 0 sforce
.model sforce sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 0.1n 8030n

* ----------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------
* Driven rows are judged from 1 ns after the input edge, hold rows over the
* whole phase, edge included.

.meas tran p0_min  MIN  v(out)  from=1n     to=5n
.meas tran p1_min  MIN  v(out)  from=5n     to=2005n
.meas tran p2_max  MAX  v(out)  from=2006n  to=2010n
.meas tran p3_max  MAX  v(out)  from=2010n  to=4010n
.meas tran p4_min  MIN  v(out)  from=4011n  to=4015n
.meas tran p5_min  MIN  v(out)  from=4015n  to=6015n
.meas tran p6_max  MAX  v(out)  from=6016n  to=6020n
.meas tran p7_max  MAX  v(out)  from=6020n  to=8020n
.meas tran p8_out  FIND v(out)  at=8024.9n
.meas tran p9_out  FIND v(out)  at=8029.9n

.meas tran p0_ok  param='p0_min >= 0.9*vdd ? 1 : 0'
.meas tran p1_ok  param='p1_min >= 0.9*vdd ? 1 : 0'
.meas tran p2_ok  param='p2_max <= 0.1*vdd ? 1 : 0'
.meas tran p3_ok  param='p3_max <= 0.1*vdd ? 1 : 0'
.meas tran p4_ok  param='p4_min >= 0.9*vdd ? 1 : 0'
.meas tran p5_ok  param='p5_min >= 0.9*vdd ? 1 : 0'
.meas tran p6_ok  param='p6_max <= 0.1*vdd ? 1 : 0'
.meas tran p7_ok  param='p7_max <= 0.1*vdd ? 1 : 0'

* ----------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------

.meas tran row_00_ok  param='p0_ok * p4_ok'
.meas tran row_01_ok  param='p1_ok * p3_ok'
.meas tran row_10_ok  param='p5_ok * p7_ok'
.meas tran row_11_ok  param='p2_ok * p6_ok'
.meas tran rows_ok    param='row_00_ok + row_01_ok + row_10_ok + row_11_ok'

* ----------------------------------------------------------------------
* Long hold and keeper fight, as shares of VDD
* ----------------------------------------------------------------------

.meas tran hold_one_droop_frac  param='(vdd - min(p1_min, p5_min)) / vdd'
.meas tran hold_zero_rise_frac  param='max(p3_max, p7_max) / vdd'
.meas tran fight_pulldown_frac  param='p8_out / vdd'
.meas tran fight_pullup_frac    param='(vdd - p9_out) / vdd'

.end
