truth_rcelem  truth table, holds and fights of fabiser_rcelem_1 in both modes
* ----------------------------------------------------------------------
* truth_rcelem.sp   Truth-table bench of the reconfigurable C-element
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, stimulus and load
* ----------------------------------------------------------------------
* Phases of the stimulus, after Table 1 of Construction of BILBO FF with
* Soft-Error-Tolerant Capability, section 3.1. With B2 = 1 each hold row
* holds a previous 1 and a previous 0, for 2 us where the table says so.
* The first 1 held at IN1 = 0, IN2 = 1 follows a phase that discharged the
* node between the transmission gates, so that its charge sharing with
* OUT counts. With B2 = 0 each row is entered by an input edge and by a B2
* edge where one reaches it, so that both previous outputs come before it
* where a single edge allows.
*
*   phase  start ns  IN1 IN2 B2  OUT
*   P0         0      0   0   1   1
*   P1         5      1   0   1   holds 1, the node m falls to B2_N
*   P2        10      0   0   1   1
*   P3        15      0   1   1   holds 1 for 2 us, m shares its charge
*   P4      2015      1   1   1   0
*   P5      2020      0   1   1   holds 0 for 2 us
*   P6      4020      0   0   1   1
*   P7      4025      1   0   1   holds 1 for 2 us
*   P8      6025      1   1   1   0
*   P9      6030      1   0   1   holds 0 for 2 us
*   P10     8030      1   0   0   0, from 0
*   P11     8050      1   1   0   1, from 0
*   P12     8070      0   1   0   0, from 1 (fall delay through N3)
*   P13     8090      0   0   0   1, from 0
*   P14     8110      1   0   0   0, from 1
*   P15     8130      1   0   1   holds 0
*   P16     8150      1   1   1   0
*   P17     8170      0   1   1   holds 0
*   P18     8190      0   1   0   0, from 0
*   P19     8210      0   1   1   holds 0
*   P20     8230      0   0   1   1
*   P21     8250      0   0   0   1, from 1
*   P22     8270      0   0   1   1
*   P23     8290      1   0   1   holds 1
*   P24     8310      1   0   0   0, from a held 1 as the keeper's pull-up turns off
*   P25     8330      1   1   1   N1 and N2 against the keeper's pull-up held on
*   P26     8350      0   0   1   P1 and P2 against the keeper's nMOS held on
*   P27     8370      1   1   0   the XNOR pull-up against N3 and the keeper's nMOS
*
* The load is 20 fF, the cell's max_capacitance and the load of the two
* slave latches that it drives in the BILBO flip-flop.

.param cload=20f

VDD    vdd  0  {vdd}
VIN1   in1  0  pwl(0 0  5n 0  5.05n {vdd}  10n {vdd}  10.05n 0
+                2015n 0  2015.05n {vdd}  2020n {vdd}  2020.05n 0
+                4025n 0  4025.05n {vdd}  8070n {vdd}  8070.05n 0
+                8110n 0  8110.05n {vdd}  8170n {vdd}  8170.05n 0
+                8290n 0  8290.05n {vdd}  8350n {vdd}  8350.05n 0
+                8370n 0  8370.05n {vdd})
VIN2   in2  0  pwl(0 0  15n 0  15.05n {vdd}  4020n {vdd}  4020.05n 0
+                6025n 0  6025.05n {vdd}  6030n {vdd}  6030.05n 0
+                8050n 0  8050.05n {vdd}  8090n {vdd}  8090.05n 0
+                8150n 0  8150.05n {vdd}  8230n {vdd}  8230.05n 0
+                8330n 0  8330.05n {vdd}  8350n {vdd}  8350.05n 0
+                8370n 0  8370.05n {vdd})
VB2    b2   0  pwl(0 {vdd}  8030n {vdd}  8030.05n 0  8130n 0  8130.05n {vdd}
+                8190n {vdd}  8190.05n 0  8210n 0  8210.05n {vdd}
+                8250n {vdd}  8250.05n 0  8270n 0  8270.05n {vdd}
+                8310n {vdd}  8310.05n 0  8330n 0  8330.05n {vdd}
+                8370n {vdd}  8370.05n 0)

* The complements switch with their inputs, as the flip-flop's latches
* give them.
BIN1N  in1_n  0  v={vdd} - v(in1)
BIN2N  in2_n  0  v={vdd} - v(in2)

Xdut   in1 in1_n in2 in2_n b2 out vdd 0  fabiser_rcelem_1
CLOAD  out  0  {cload}

* From P25 on, a switch ties the keeper's gate net OUT_N to a rail, so the
* keeper device stays fully on while the cell pulls OUT the other way.
VFORCE force  0  pwl(0 0  8350n 0  8350.05n {vdd})
VGATE  gate   0  pwl(0 0  8330n 0  8330.05n 1)
SFORCE xdut.out_n force gate 0 sforce
.model sforce sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 0.1n 8390n

* ----------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------
* Driven rows are judged from 1 ns after the edge with B2 = 1 and from
* 10 ns after it with B2 = 0, where N3 alone pulls OUT down and its tail
* below 10% of VDD lasts up to about 5 ns at ss. Hold rows are judged
* over the whole phase, edge included.

.meas tran p0_min   MIN  v(out)  from=1n     to=5n
.meas tran p1_min   MIN  v(out)  from=5n     to=10n
.meas tran p2_min   MIN  v(out)  from=11n    to=15n
.meas tran p3_min   MIN  v(out)  from=15n    to=2015n
.meas tran p4_max   MAX  v(out)  from=2016n  to=2020n
.meas tran p5_max   MAX  v(out)  from=2020n  to=4020n
.meas tran p6_min   MIN  v(out)  from=4021n  to=4025n
.meas tran p7_min   MIN  v(out)  from=4025n  to=6025n
.meas tran p8_max   MAX  v(out)  from=6026n  to=6030n
.meas tran p9_max   MAX  v(out)  from=6030n  to=8030n
.meas tran p10_max  MAX  v(out)  from=8040n  to=8050n
.meas tran p11_min  MIN  v(out)  from=8060n  to=8070n
.meas tran p12_max  MAX  v(out)  from=8080n  to=8090n
.meas tran p13_min  MIN  v(out)  from=8100n  to=8110n
.meas tran p14_max  MAX  v(out)  from=8120n  to=8130n
.meas tran p15_max  MAX  v(out)  from=8130n  to=8150n
.meas tran p16_max  MAX  v(out)  from=8151n  to=8170n
.meas tran p17_max  MAX  v(out)  from=8170n  to=8190n
.meas tran p18_max  MAX  v(out)  from=8200n  to=8210n
.meas tran p19_max  MAX  v(out)  from=8210n  to=8230n
.meas tran p20_min  MIN  v(out)  from=8231n  to=8250n
.meas tran p21_min  MIN  v(out)  from=8260n  to=8270n
.meas tran p22_min  MIN  v(out)  from=8271n  to=8290n
.meas tran p23_min  MIN  v(out)  from=8290n  to=8310n
.meas tran p24_max  MAX  v(out)  from=8320n  to=8330n
.meas tran p25_out  FIND v(out)  at=8349.9n
.meas tran p26_out  FIND v(out)  at=8369.9n
.meas tran p27_out  FIND v(out)  at=8389.9n

.meas tran p0_ok   param='p0_min  >= 0.9*vdd ? 1 : 0'
.meas tran p1_ok   param='p1_min  >= 0.9*vdd ? 1 : 0'
.meas tran p2_ok   param='p2_min  >= 0.9*vdd ? 1 : 0'
.meas tran p3_ok   param='p3_min  >= 0.9*vdd ? 1 : 0'
.meas tran p4_ok   param='p4_max  <= 0.1*vdd ? 1 : 0'
.meas tran p5_ok   param='p5_max  <= 0.1*vdd ? 1 : 0'
.meas tran p6_ok   param='p6_min  >= 0.9*vdd ? 1 : 0'
.meas tran p7_ok   param='p7_min  >= 0.9*vdd ? 1 : 0'
.meas tran p8_ok   param='p8_max  <= 0.1*vdd ? 1 : 0'
.meas tran p9_ok   param='p9_max  <= 0.1*vdd ? 1 : 0'
.meas tran p10_ok  param='p10_max <= 0.1*vdd ? 1 : 0'
.meas tran p11_ok  param='p11_min >= 0.9*vdd ? 1 : 0'
.meas tran p12_ok  param='p12_max <= 0.1*vdd ? 1 : 0'
.meas tran p13_ok  param='p13_min >= 0.9*vdd ? 1 : 0'
.meas tran p14_ok  param='p14_max <= 0.1*vdd ? 1 : 0'
.meas tran p15_ok  param='p15_max <= 0.1*vdd ? 1 : 0'
.meas tran p16_ok  param='p16_max <= 0.1*vdd ? 1 : 0'
.meas tran p17_ok  param='p17_max <= 0.1*vdd ? 1 : 0'
.meas tran p18_ok  param='p18_max <= 0.1*vdd ? 1 : 0'
.meas tran p19_ok  param='p19_max <= 0.1*vdd ? 1 : 0'
.meas tran p20_ok  param='p20_min >= 0.9*vdd ? 1 : 0'
.meas tran p21_ok  param='p21_min >= 0.9*vdd ? 1 : 0'
.meas tran p22_ok  param='p22_min >= 0.9*vdd ? 1 : 0'
.meas tran p23_ok  param='p23_min >= 0.9*vdd ? 1 : 0'
.meas tran p24_ok  param='p24_max <= 0.1*vdd ? 1 : 0'

* ----------------------------------------------------------------------
* Rows of Table 1, as IN1 IN2 B2
* ----------------------------------------------------------------------

.meas tran row_000_ok  param='p13_ok * p21_ok'
.meas tran row_010_ok  param='p12_ok * p18_ok'
.meas tran row_100_ok  param='p10_ok * p14_ok * p24_ok'
.meas tran row_110_ok  param='p11_ok'
.meas tran row_001_ok  param='p0_ok * p2_ok * p6_ok * p20_ok * p22_ok'
.meas tran row_011_ok  param='p3_ok * p5_ok * p17_ok * p19_ok'
.meas tran row_101_ok  param='p1_ok * p7_ok * p9_ok * p15_ok * p23_ok'
.meas tran row_111_ok  param='p4_ok * p8_ok * p16_ok'
.meas tran rows_ok     param='row_000_ok + row_010_ok + row_100_ok + row_110_ok
+                             + row_001_ok + row_011_ok + row_101_ok + row_111_ok'

* ----------------------------------------------------------------------
* Long hold, fights and the XNOR mode, as shares of VDD
* ----------------------------------------------------------------------

.meas tran hold_one_droop_frac     param='(vdd - min(p3_min, p7_min)) / vdd'
.meas tran hold_zero_rise_frac     param='max(p5_max, p9_max) / vdd'
.meas tran fight_pulldown_frac     param='p25_out / vdd'
.meas tran fight_pullup_frac       param='(vdd - p26_out) / vdd'
.meas tran fight_xnor_pullup_frac  param='(vdd - p27_out) / vdd'
.meas tran xnor_high_frac          param='(vdd - min(p11_min, min(p13_min, p21_min))) / vdd'
.meas tran xnor_low_frac           param='max(max(p10_max, p12_max), max(p14_max, max(p18_max, p24_max))) / vdd'

* XNOR-mode fall through N3 into the 20 fF load, IN1 to OUT at 50%
.meas tran xnor_fall     TRIG v(in1) val='0.5*vdd' fall=1 td=8068n
+                        TARG v(out) val='0.5*vdd' fall=1 td=8068n
.meas tran xnor_fall_ns  param='xnor_fall * 1e9'

.end
