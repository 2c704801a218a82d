clkbuf delays with slicer and divider loads
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* CK at the clock level, 50 ohm, 25 ps edges
.param period=195.3125p
.param ckcm={vcc-0.925}
Vsp srcp 0 PULSE({ckcm-0.125} {ckcm+0.125} 100p 25p 25p {period/2-25p} {period})
Vsn srcn 0 PULSE({ckcm+0.125} {ckcm-0.125} 100p 25p 25p {period/2-25p} {period})
Rsp srcp ckp 50
Rsn srcn ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire

Vbuf vcc vcc_buf 0
Xbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc_buf 0 vb_clk clkbuf

* slicer pair on buffer a, odd slicer on buffer b
Xeven sinp sinn ckap ckan lo lo lo lo lo hi lo lo lo lo lo lo e1p e1n vcc vdd 0 vb_pair slicer
Xerror sinp sinn ckap ckan lo lo lo lo lo hi lo lo lo lo lo lo e2p e2n vcc vdd 0 vb_pair slicer
Xodd sinp sinn ckbp ckbn lo lo lo lo lo hi lo lo lo lo lo lo o1p o1n vcc vdd 0 vb_odd slicer
Cw_ckap ckap 0 15f ; wire
Cw_ckan ckan 0 15f ; wire
Cw_ckbp ckbp 0 15f ; wire
Cw_ckbn ckbn 0 15f ; wire

* slicer input held, codes static
Vsinp sinp 0 {vcc-0.1}
Vsinn sinn 0 {vcc-0.15}
Vhi hi 0 {vdd}
Vlo lo 0 0

* first divider on buffer d
.include analog/cml_div2.sp
Xdiv ckdp ckdn c2ip c2in c2qp c2qn vcc 0 vb_div cml_div2 follow_i=2 follow_q=3
Cw_ckdp ckdp 0 10f ; wire
Cw_ckdn ckdn 0 10f ; wire
Cw_c2ip c2ip 0 20f ; wire
Cw_c2in c2in 0 20f ; wire
Cw_c2qp c2qp 0 20f ; wire
Cw_c2qn c2qn 0 20f ; wire

.tran 1p 1.6n
.control
run

* meas results go to /dev/null, so only the figures below are printed
let ck = v(ckp) - v(ckn)
let cka = v(ckap) - v(ckan)
let ckb = v(ckbp) - v(ckbn)
let ckd = v(ckdp) - v(ckdn)

* crossings on the fifth CK rising and falling edges
* Buffer b swaps the pair, so it falls on the CK edge where a rises. The odd slicer
* samples on b rising, at CK falling.
meas tran t_in_rise when ck=0 rise=5 > /dev/null
meas tran t_in_fall when ck=0 fall=5 > /dev/null
meas tran t_a_rise when cka=0 rise=5 > /dev/null
meas tran t_a_fall when cka=0 fall=5 > /dev/null
meas tran t_b_fall when ckb=0 fall=5 > /dev/null
meas tran t_b_rise when ckb=0 rise=5 > /dev/null
meas tran t_d_rise when ckd=0 rise=5 > /dev/null
meas tran t_d_fall when ckd=0 fall=5 > /dev/null

* swing, level and supply current over two periods
meas tran swing_a pp cka from=1n to=1.4n > /dev/null
meas tran swing_b pp ckb from=1n to=1.4n > /dev/null
meas tran swing_d pp ckd from=1n to=1.4n > /dev/null
meas tran cm_a avg v(ckap) from=1n to=1.3906n > /dev/null
meas tran cm_d avg v(ckdp) from=1n to=1.3906n > /dev/null
meas tran i_buf avg i(vbuf) from=1n to=1.3906n > /dev/null

let ab_delay_ps = (t_b_fall - t_a_rise) * 1e12
let a_delay_ps = (t_a_rise - t_in_rise) * 1e12
let b_delay_ps = (t_b_fall - t_in_rise) * 1e12
let d_delay_ps = (t_d_rise - t_in_rise) * 1e12
let a_fall_delay_ps = (t_a_fall - t_in_fall) * 1e12
let b_rise_delay_ps = (t_b_rise - t_in_fall) * 1e12
let swing_a_mv = swing_a * 500
let swing_b_mv = swing_b * 500
let swing_d_mv = swing_d * 500
echo "ab_delay_ps = $&ab_delay_ps"
echo "a_delay_ps = $&a_delay_ps"
echo "b_delay_ps = $&b_delay_ps"
echo "d_delay_ps = $&d_delay_ps"
echo "a_fall_delay_ps = $&a_fall_delay_ps"
echo "b_rise_delay_ps = $&b_rise_delay_ps"
echo "swing_a_mv = $&swing_a_mv"
echo "swing_b_mv = $&swing_b_mv"
echo "swing_d_mv = $&swing_d_mv"
echo "cm_a_v = $&cm_a"
echo "cm_d_v = $&cm_d"
let clkbuf_ma = i_buf * 1000
echo "clkbuf_ma = $&clkbuf_ma"
.endc
.end
