nyanza CTLE calibration pair, live data at the pads
* Two copies of the front end on one 800 mVppd 1100 pattern, each with its own bias
* block and three slicers. With cal_en high the pattern goes straight into the pads,
* the sharpest edges the calibration pair can see. With cal_en low it comes through
* the channel model.

.include channel/channel.sp

* 1 Gohm shunts on every node let the operating point converge at every corner
.option rshunt=1e9

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcal_on cal_on 0 {vdd}
Vcal_off cal_off 0 0

* board capacitors, pads, CTLE and the three slicers
.subckt front_end source_p source_n outp outn vcc vdd cal_en
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc
Cboard_p source_p padp 100n
Cboard_n source_n padn 100n
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn outp outn cal_en vcc vdd 0 vb_ctle ctle
Vclock_high clock_high 0 {vcc-0.825}
Vclock_low clock_low 0 {vcc-1.075}
Rckp clock_high ckp 50
Rckn clock_low ckn 50
Xpair outp outn ckp ckn 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 pair_dp pair_dn pair_ep pair_en vcc vdd 0 vb_pair slicer_pair
Xodd outp outn ckn ckp 0 0 0 0 0 vdd 0 0 0 0 0 0 odd_p odd_n vcc vdd 0 vb_odd slicer
.ends front_end

* 1100 pattern, 25 ps edges, 0.4 V a side open circuit
* A pulse from zero and a step to minus half its height start together at the mean level.
Vpattern_p pattern_p 0 pulse(0 0.8 0.2n 25p 25p 170.3p 390.6p)
Vlevel_p drive_p pattern_p pwl(0 0 0.2n 0 0.225n -0.4)
Vpattern_n pattern_n 0 pulse(0 -0.8 0.2n 25p 25p 170.3p 390.6p)
Vlevel_n drive_n pattern_n pwl(0 0 0.2n 0 0.225n 0.4)
Rsource_cal_p drive_p source_cal_p 50
Rsource_cal_n drive_n source_cal_n 50
Xcal source_cal_p source_cal_n cal_p cal_n vcc vdd cal_on front_end
Rsource_data_p drive_p source_data_p 50
Rsource_data_n drive_n source_data_n 50
Xchannel source_data_p source_data_n far_p far_n channel
Xdata far_p far_n data_p data_n vcc vdd cal_off front_end

.control
tran 2p 4.5n
let cal_out = v(cal_p,cal_n)
let data_out = v(data_p,data_n)
meas tran cal_high max cal_out from=1n to=4.5n
meas tran cal_low min cal_out from=1n to=4.5n
meas tran cal_mean avg cal_out from=1n to=4.5n
meas tran data_high max data_out from=2.5n to=4.5n
meas tran data_low min data_out from=2.5n to=4.5n
let cal_feedthrough_mv = 1000*(cal_high - cal_low)
let cal_offset_mv = 1000*cal_mean
let data_swing_mv = 1000*(data_high - data_low)
echo "cal_feedthrough_mv = $&cal_feedthrough_mv"
echo "cal_offset_mv = $&cal_offset_mv"
echo "data_swing_mv = $&data_swing_mv"
.endc
.end
