nyanza lane, PRBS7 from the bench transmitter to the CMOS 1:16 outputs
* The script writes lane_sources.inc (transmitter, clocks, codes), lane_start.inc (board
* capacitor levels, start-up holds and divider kicks) and lane_control.inc in the run folder.
* The lane has no DC operating point in ngspice, so it starts from a power-up transient (uic).

.include analog/cml_div2.sp
.include analog/cml_demux2.sp
.include analog/cmos_demux2.sp
.include analog/cmos_div2.sp
.include analog/rx_lane.sp
.include channel/channel.sp

* supplies, ramped from zero over 1 ns
Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})

* bench transmitter: 50 ohm a side, 100 nF board capacitors at their steady-state voltage
.include lane_sources.inc
.include lane_start.inc
Rtxp txp_s txp_o 50
Rtxn txn_s txn_o 50
Cbp txp_o chp 100n ic={board_p}
Cbn txn_o chn 100n ic={board_n}
Xch chp chn padp padn channel level={pad_level}

* bench quadrature clocks through 50 ohm
Rip ip_s ip 50
Rin in_s in 50
Rqp qp_s qp 50
Rqn qn_s qn 50

Xlane padp padn ip in qp qn pi_clk cal_en
+ pi_code0 pi_code1 pi_code2 pi_code3 pi_code4 pi_code5 pi_code6
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 clk640 vcc vdd 0 rx_lane

* logic inputs of the deserialiser outputs
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f
Cd7 d7 0 5f
Cd8 d8 0 5f
Cd9 d9 0 5f
Cd10 d10 0 5f
Cd11 d11 0 5f
Cd12 d12 0 5f
Cd13 d13 0 5f
Cd14 d14 0 5f
Cd15 d15 0 5f
Ce0 e0 0 5f
Ce1 e1 0 5f
Ce2 e2 0 5f
Ce3 e3 0 5f
Ce4 e4 0 5f
Ce5 e5 0 5f
Ce6 e6 0 5f
Ce7 e7 0 5f
Cclk clk640 0 10f

.include lane_control.inc
.end
