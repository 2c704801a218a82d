nyanza lane start-up values: the bias block loaded as in the lane, with the front end and slicers
* The script writes lane_start_load.inc (the codes, and on each line the current that the
* running lane draws beyond this deck's load) and lane_start_control.inc. The deck runs from a
* supply ramp until it settles, with nothing held, because ngspice's own search fails on the bias
* block and slicers at ff and ss_cold.

.include lane_start_load.inc

* supplies ramped from zero, the deck run until it settles
Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias

* front end, pads open as the board capacitors leave them
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn fp fn 0 vcc vdd 0 vb_ctle ctle
Cw_fp fp 0 10f ; wire
Cw_fn fn 0 10f ; wire

* slicers on clocks held apart, so no latch sits at its balance point
Vckp ckp 0 pwl(0 0 1n {vcc-0.8})
Vckn ckn 0 pwl(0 0 1n {vcc-1.05})
Xpair fp fn ckp ckn trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ evp evn erp ern vcc vdd 0 vb_pair slicer_pair
Xodd fp fn ckn ckp trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5 0 0 0 0 0 0
+ odp odn vcc vdd 0 vb_odd slicer

.include lane_start_control.inc
.end
