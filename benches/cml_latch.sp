cml_latch toggling in the first divider at 5.12 GHz
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* CK at the clock level, 50 ohm, 25 ps edges
.param period=195.3125p
.csparam period={period}
.csparam supply={vcc}
.param ckcm={vcc-0.925}
Vsp srcp 0 PULSE({ckcm-0.125} {ckcm+0.125} 100p 25p 25p {period/2-25p} {period})
Vsn srcn 0 PULSE({ckcm+0.125} {ckcm-0.125} 100p 25p 25p {period/2-25p} {period})
Rsp srcp ckp 50
Rsn srcn ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire
Xbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf
Cw_ckdp ckdp 0 10f ; wire
Cw_ckdn ckdn 0 10f ; wire

.include analog/cml_div2.sp
Vdiv vcc vcc_div 0
Xdiv ckdp ckdn c2ip c2in c2qp c2qn vcc_div 0 vb_div cml_div2 follow_i=2 follow_q=3

* C2Q load, even and error first-level cells, odd retiming and the second divider
Vlatch vcc vcc_latch 0
XLq1 hi lo c2qp c2qn q1p q1n vcc_latch 0 vb_dmx cml_latch itail=500u
XLq2 hi lo c2qn c2qp q2p q2n vcc 0 vb_dmx cml_latch itail=500u
XLq3 hi lo c2qp c2qn q3p q3n vcc 0 vb_dmx cml_latch itail=500u
XLq4 hi lo c2qn c2qp q4p q4n vcc 0 vb_dmx cml_latch itail=500u
XLq5 hi lo c2qp c2qn q5p q5n vcc 0 vb_dmx cml_latch itail=500u
XLq6 hi lo c2qn c2qp q6p q6n vcc 0 vb_dmx cml_latch itail=500u
XLq7 hi lo c2qp c2qn q7p q7n vcc 0 vb_dmx cml_latch itail=500u
XLq8 hi lo c2qn c2qp q8p q8n vcc 0 vb_dmx cml_latch itail=500u
XLq9 hi lo c2qp c2qn q9p q9n vcc 0 vb_dmx cml_latch itail=500u
XLq10 hi lo c2qn c2qp q10p q10n vcc 0 vb_dmx cml_latch itail=500u
XLq11 hi lo c2qn c2qp q11p q11n vcc 0 vb_dmx cml_latch itail=500u
XLq12 hi lo c2qn c2qp q12p q12n vcc 0 vb_dmx cml_latch itail=500u
XLq13 hi lo c2qp c2qn q13p q13n vcc 0 vb_div cml_latch itail=200u
XLq14 hi lo c2qn c2qp q14p q14n vcc 0 vb_div cml_latch itail=200u
Cw_c2qp c2qp 0 25f ; wire
Cw_c2qn c2qn 0 25f ; wire

* C2I load, odd first-level cell
XLi1 hi lo c2ip c2in i1p i1n vcc 0 vb_dmx cml_latch itail=500u
XLi2 hi lo c2in c2ip i2p i2n vcc 0 vb_dmx cml_latch itail=500u
XLi3 hi lo c2in c2ip i3p i3n vcc 0 vb_dmx cml_latch itail=500u
XLi4 hi lo c2ip c2in i4p i4n vcc 0 vb_dmx cml_latch itail=500u
XLi5 hi lo c2in c2ip i5p i5n vcc 0 vb_dmx cml_latch itail=500u
Cw_c2ip c2ip 0 15f ; wire
Cw_c2in c2in 0 15f ; wire
Vhi hi 0 {vcc}
Vlo lo 0 {vcc-0.25}

.tran 1p 2.2n
.control
run

* meas results go to /dev/null, so only the figures below are printed
let ck = v(ckdp) - v(ckdn)
let li = v(xdiv.ip_top) - v(xdiv.in_top)
let lq = v(xdiv.qp_top) - v(xdiv.qn_top)
let c2i = v(c2ip) - v(c2in)
let c2q = v(c2qp) - v(c2qn)

* clock to output, latch i on CK rising and latch q on CK falling
meas tran t_ck_rise when ck=0 rise=8 > /dev/null
meas tran t_ck_fall when ck=0 fall=8 > /dev/null
meas tran t_li when li=0 cross=1 from=t_ck_rise > /dev/null
meas tran t_lq when lq=0 cross=1 from=t_ck_fall > /dev/null
meas tran t_c2i when c2i=0 cross=1 from=t_ck_rise > /dev/null
meas tran t_c2q when c2q=0 cross=1 from=t_ck_fall > /dev/null

* settled levels, 5 ps before the edges that end each hold
let t_hold1 = t_ck_rise + period - 5p
let t_hold2 = t_ck_rise + 2 * period - 5p
let t_hold3 = t_ck_fall + period - 5p
let t_hold4 = t_ck_fall + 2 * period - 5p
let t_end = t_ck_rise + 2 * period
meas tran li1 find li at=$&t_hold1 > /dev/null
meas tran li2 find li at=$&t_hold2 > /dev/null
meas tran lq1 find lq at=$&t_hold3 > /dev/null
meas tran lq2 find lq at=$&t_hold4 > /dev/null
meas tran c2i1 find c2i at=$&t_hold1 > /dev/null
meas tran c2i2 find c2i at=$&t_hold2 > /dev/null
meas tran top_max max v(xdiv.ip_top) from=1.4n to=2.1n > /dev/null
meas tran divided_period trig c2q val=0 rise=1 from=1.2n targ c2q val=0 rise=2 from=1.2n > /dev/null
meas tran i_div avg i(vdiv) from=$&t_ck_rise to=$&t_end > /dev/null
meas tran i_latch avg i(vlatch) from=$&t_ck_rise to=$&t_end > /dev/null

let latch_delay_ps = (t_li - t_ck_rise) * 1e12
let latch_q_delay_ps = (t_lq - t_ck_fall) * 1e12
let c2i_delay_ps = (t_c2i - t_ck_rise) * 1e12
let c2q_delay_ps = (t_c2q - t_ck_fall) * 1e12
let latch_swing_mv = (abs(li1) + abs(li2)) * 500
let latch_q_swing_mv = (abs(lq1) + abs(lq2)) * 500
let c2i_swing_mv = (abs(c2i1) + abs(c2i2)) * 500
let overshoot_mv = (top_max - supply) * 1000
let divided_period_ps = divided_period * 1e12
let div_ma = i_div * 1000
let latch_ma = i_latch * 1000
echo "latch_delay_ps = $&latch_delay_ps"
echo "latch_q_delay_ps = $&latch_q_delay_ps"
echo "latch_swing_mv = $&latch_swing_mv"
echo "latch_q_swing_mv = $&latch_q_swing_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "c2i_delay_ps = $&c2i_delay_ps"
echo "c2q_delay_ps = $&c2q_delay_ps"
echo "c2i_swing_mv = $&c2i_swing_mv"
echo "divided_period_ps = $&divided_period_ps"
echo "div_ma = $&div_ma"
echo "latch_ma = $&latch_ma"
.endc
.end
