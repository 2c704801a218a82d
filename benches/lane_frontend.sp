nyanza front-end edge response, bench transmitter to the slicer inputs
* The script writes frontend_source.inc (transmitter step), frontend_start.inc (board capacitor
* levels and start-up holds) and frontend_control.inc. Like the lane deck it starts from a
* power-up transient (uic), so both share one solver and one step. The pads here are held at
* their level from the start rather than ramped with VCC, which keeps a wave out of the channel.

.include channel/channel.sp

* supplies, ramped from zero over 1 ns
Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})

* bench transmitter: 50 ohm a side, 100 nF board capacitors at their steady-state voltage
.include frontend_source.inc
.include frontend_start.inc
Rtxp txp_s txp_o 50
Rtxn txn_s txn_o 50
Cbp txp_o chp 100n ic={board_p}
Cbn txn_o chn 100n ic={board_n}
Xch chp chn padp padn channel level={pad_level}

Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn fp fn 0 vcc vdd 0 vb_ctle ctle
Cw_fp fp 0 10f ; wire to three slicers
Cw_fn fn 0 10f ; wire to three slicers

* the three slicer inputs as load, clocks held apart at their level, codes as in the start-up deck
Vckp ckp 0 pwl(0 0 1n {vcc-0.8})
Vckn ckn 0 pwl(0 0 1n {vcc-1.05})
Xpair fp fn ckp ckn trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ evp evn erp ern vcc vdd 0 vb_pair slicer_pair
Xodd fp fn ckn ckp trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5 0 0 0 0 0 0
+ odp odn vcc vdd 0 vb_odd slicer

.include frontend_control.inc
.end
