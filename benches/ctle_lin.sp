nyanza front-end linearity, 800 and 400 mVppd edges through the channel
* One front end with its bias block and the slicers as load, run at both amplitudes.
* A bare 25 ps edge would drive the peaked stages past their range, which the channel
* never does, so the edge comes through the channel model.

.include channel/channel.sp

* 1 Gohm shunts on every node let the operating point converge at every corner
.option rshunt=1e9

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcal cal_en 0 0

* source resistance, board capacitors, channel, pads, CTLE and the three slicers
.subckt front_end drive_p drive_n outp outn vcc vdd cal_en
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc
Rsource_p drive_p source_p 50
Rsource_n drive_n source_n 50
Cboard_p source_p line_p 100n
Cboard_n source_n line_n 100n
Xchannel line_p line_n padp padn channel
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn outp outn cal_en vcc vdd 0 vb_ctle ctle
Vclock_high clock_high 0 {vcc-0.825}
Vclock_low clock_low 0 {vcc-1.075}
Rckp clock_high ckp 50
Rckn clock_low ckn 50
Xpair outp outn ckp ckn 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 pair_dp pair_dn pair_ep pair_en vcc vdd 0 vb_pair slicer_pair
Xodd outp outn ckn ckp 0 0 0 0 0 vdd 0 0 0 0 0 0 odd_p odd_n vcc vdd 0 vb_odd slicer
.ends front_end

* open-circuit drive, 0.4 V a side is 800 mVppd into a matched load
* The drive starts at the mean (zero), steps low, then steps high.
.param amplitude=0.4
Vdrive_p drive_p 0 pwl(0 0 0.2n 0 0.225n {-amplitude} 1.2n {-amplitude} 1.225n {amplitude})
Vdrive_n drive_n 0 pwl(0 0 0.2n 0 0.225n {amplitude} 1.2n {amplitude} 1.225n {-amplitude})
Xfront drive_p drive_n out_p out_n vcc vdd cal_en front_end

.control
* full amplitude
tran 2p 5.5n
let vce_p = v(xfront.xctle.o1n) - v(xfront.xctle.e1p)
let vce_n = v(xfront.xctle.o1p) - v(xfront.xctle.e1n)
let stage1_vce_max_v = vecmax((vce_p + vce_n)/2 + abs(vce_p - vce_n)/2)
echo "stage1_vce_max_v = $&stage1_vce_max_v"
linearize v(out_p) v(out_n)
let v800 = v(out_p) - v(out_n)
set full = $curplot

* half amplitude, on the same time grid
alterparam amplitude=0.2
reset
tran 2p 5.5n
linearize v(out_p) v(out_n)
let v400 = v(out_p) - v(out_n)
let v800 = {$full}.v800

* largest gap, as a share of the full-amplitude peak
let error = abs(2*v400 - v800)
let peak = vecmax(abs(v800))
let linearity_error_pct = 100*vecmax(error)/peak
let output_peak_mv = 1000*peak
let settled_mv = 1000*v800[length(v800)-1]
echo "linearity_error_pct = $&linearity_error_pct"
echo "output_peak_mv = $&output_peak_mv"
echo "output_settled_mv = $&settled_mv"
.endc
.end
