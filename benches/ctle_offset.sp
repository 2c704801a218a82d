nyanza CTLE output offset with cal_en high and low, one mismatch sample
* The pads rest on the termination's own tap through 50 ohm, as in the slicer bench.

.option rshunt=1e9

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

Btxp txp_s 0 V = v(xterm.tap)
Btxn txn_s 0 V = v(xterm.tap)
Rtxp txp_s padp 50
Rtxn txn_s padn 50

Vcal cal 0 1
Bcal cal_en 0 V = {vdd} * v(cal)
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn fp fn cal_en vcc vdd 0 vb_ctle ctle
Cload_p fp 0 30f
Cload_n fn 0 30f

.control
* Each select level needs its own operating point, and the bias block's start holds act only
* on a transient's, so each is a short transient.
tran 1p 4p
let out_cal = v(fp)[0] - v(fn)[0]
let stage1_cal = v(xctle.o1p)[0] - v(xctle.o1n)[0]
setplot const
let out_cal = tran1.out_cal
let stage1_cal = tran1.stage1_cal
destroy all

alter vcal dc = 0
tran 1p 4p
let out_data = v(fp)[0] - v(fn)[0]
let stage1_data = v(xctle.o1p)[0] - v(xctle.o1n)[0]
setplot const
let out_data = tran1.out_data
let stage1_data = tran1.stage1_data

let offset_cal_mv = 1000 * out_cal
let offset_data_mv = 1000 * out_data
let cal_difference_mv = 1000 * (out_cal - out_data)
let stage1_difference_mv = 1000 * (stage1_cal - stage1_data)
echo "offset_cal_mv = $&offset_cal_mv"
echo "offset_data_mv = $&offset_data_mv"
echo "cal_difference_mv = $&cal_difference_mv"
echo "stage1_difference_mv = $&stage1_difference_mv"
.endc
.end
