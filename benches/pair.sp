slicer pair sensitivity, driven by the CTLE and clocked through clkbuf
* A run searches each slicer's threshold at the given trim codes, then drives a staircase of
* alternating bits. nyanza.pair_bench picks the codes from the thresholds and reads both.
.param period=195.3125p
* the clock source rises through its crossing at phase + k periods (edge k)
.param phase={period/4}
.param clock_common={vcc-0.925}
.param clock_amplitude=0.12
.param data_common={0.76*vcc}
.param trim_data=32
.param trim_error=32
* staircase levels at the slicer inputs, one a cycle from edge first on, each the last divided
* by ratio; ctle_gain is the CTLE's gain for this pattern at tt
.param first=41
.param steps=36
.param top=6.8e-3
.param ratio=1.09
.param ctle_gain=0.9
* bit centres at the CTLE input against the clock source's edges, which puts the peak at the
* slicer pins near the sampling instant
.param data_shift=48p
.param stop={(first+steps+0.4)*period}
.param step=6p
.csparam stop={stop}
.csparam step={step}

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* 5.12 GHz clock at the PI's output level, through its 250 ohm loads
* The operating point has ckp low, so each master tracks the balanced input. With the clock at
* its crossing both latches resolved to one side there, and the threshold read 1.2 mV at tt
* against 0.05 mV from ckp low, most likely that side's self-heating.
Bckp clock_p 0 V = ({clock_common}) + ({clock_amplitude}) * tanh(3.5 * sin(2 * pi * (time - ({phase})) / ({period})))
Bckn clock_n 0 V = ({clock_common}) - ({clock_amplitude}) * tanh(3.5 * sin(2 * pi * (time - ({phase})) / ({period})))
Rckp clock_p ckp 250
Rckn clock_n ckn 250
Cw_ckp ckp 0 20f ; wire
Cw_ckn ckn 0 20f ; wire
Xclk ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf
Cw_ckap ckap 0 15f ; wire along the slicer pair
Cw_ckan ckan 0 15f
Cw_ckbp ckbp 0 15f ; same length to the odd slicer
Cw_ckbn ckbn 0 15f

* staircase at the CTLE input, 50 ohm a side around the termination's centre tap
* Bit k is centred at edge k plus data_shift and alternates in sign. Its level steps down by the
* ratio at each bit boundary, where the waveform is zero, so the source stays continuous.
Bdata data 0 V = (time > ({(first - 0.5) * period + phase + data_shift}))
+ * (time < ({(first + steps - 0.5) * period + phase + data_shift}))
+ * ({top / ctle_gain}) * pow({ratio}, -floor((time - ({(first - 0.5) * period + phase + data_shift})) / ({period})))
+ * tanh(3.5 * cos(pi * (time - ({first * period + phase + data_shift})) / ({period})))
Binp drive_p 0 V = ({data_common}) + v(data) / 2
Binn drive_n 0 V = ({data_common}) - v(data) / 2
Rinp drive_p inp 50
Rinn drive_n inn 50

Vcal cal_en 0 0
Xctle inp inn fp fn cal_en vcc vdd 0 vb_ctle ctle
Cw_fp fp 0 10f ; wire to three slicers
Cw_fn fn 0 10f ; wire to three slicers

* threshold searches at the slicer inputs, written by nyanza.pair_bench into search.inc
* Each slicer's threshold is searched twice, from below and from above, one step every two
* cycles. A preset cycle far below (or above) the search's level sets the slicer's previous
* decision, and the next cycle tests the level, so the extracted slicer's decision memory shifts
* the two searches apart by its band and their midpoint is the band's centre. After each test
* the decision is integrated on the search's Csum through a pulse of area 2^-j, late in the
* preset cycle, which moves the level half the last step towards the threshold. Levels and
* sums enter as a differential current into the CTLE's output, which settles within the 95 ps
* before the next sampling instant to a few percent, where a step at the CTLE's input would
* take its low shelf's 0.5 ns. 480 ohm is both CTLE loads in series, so a volt on a sum is near
* a volt at the slicers.
.include search.inc

* trim codes from nyanza.pair_bench, and dlev at code 0
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
Vtrim_data trim_data_code 0 {trim_data}
Vtrim_error trim_error_code 0 {trim_error}
Btrim_data0 trim_data0 0 V = {vdd} * bit(v(trim_data_code), 1)
Btrim_data1 trim_data1 0 V = {vdd} * bit(v(trim_data_code), 2)
Btrim_data2 trim_data2 0 V = {vdd} * bit(v(trim_data_code), 4)
Btrim_data3 trim_data3 0 V = {vdd} * bit(v(trim_data_code), 8)
Btrim_data4 trim_data4 0 V = {vdd} * bit(v(trim_data_code), 16)
Btrim_data5 trim_data5 0 V = {vdd} * bit(v(trim_data_code), 32)
Btrim_error0 trim_error0 0 V = {vdd} * bit(v(trim_error_code), 1)
Btrim_error1 trim_error1 0 V = {vdd} * bit(v(trim_error_code), 2)
Btrim_error2 trim_error2 0 V = {vdd} * bit(v(trim_error_code), 4)
Btrim_error3 trim_error3 0 V = {vdd} * bit(v(trim_error_code), 8)
Btrim_error4 trim_error4 0 V = {vdd} * bit(v(trim_error_code), 16)
Btrim_error5 trim_error5 0 V = {vdd} * bit(v(trim_error_code), 32)

Xpair fp fn ckap ckan trim_data0 trim_data1 trim_data2 trim_data3 trim_data4 trim_data5
+ trim_error0 trim_error1 trim_error2 trim_error3 trim_error4 trim_error5 0 0 0 0 0 0
+ dp dn ep en vcc vdd 0 vb_pair slicer_pair

* next stages: a demux latch data pair on each output, npn13G2 Nx=2
Xload_dp load_dn dp load_d 0 npn13G2 Nx=2
Xload_dn load_dp dn load_d 0 npn13G2 Nx=2
Rload_dp vcc load_dp 500
Rload_dn vcc load_dn 500
Xload_d load_d vb_dmx load_d_sink 0 npn13G2 Nx=2
Xload_d_sink load_d_sink 0 0 rppd w=4e-6 l=4.4e-6
Xload_ep load_en ep load_e 0 npn13G2 Nx=2
Xload_en load_ep en load_e 0 npn13G2 Nx=2
Rload_ep vcc load_ep 500
Rload_en vcc load_en 500
Xload_e load_e vb_dmx load_e_sink 0 npn13G2 Nx=2
Xload_e_sink load_e_sink 0 0 rppd w=4e-6 l=4.4e-6
Cw_dp dp 0 20f ; wire to the data tree
Cw_dn dn 0 20f
Cw_ep ep 0 20f ; wire to the error tree
Cw_en en 0 20f

* A 1 Tohm shunt on every node, as in the slicer benches, which also gives the sums a DC path
.option rshunt=1e12

.control
tran $&step $&stop
set wr_singlescale
set wr_vecnames
wrdata pair.txt v(ckap,ckan) v(fp,fn) v(dp,dn) v(ep,en)
.endc
.end
