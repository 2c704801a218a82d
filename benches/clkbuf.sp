clkbuf delays from the PI's output crossing, loaded as in the lane
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* The run has two stages, since the PI and the slicers in one deck find no operating point at
* ss and ff. Stage 1 runs the PI at code 0 into the clock buffers and records its output.
* Stage 2 forces that record onto CK and adds the slicers. Both start from balanced operating
* points, as the PI's output does: an operating point with CK at one level leaves one HBT of
* each pair hotter than the other for the whole run.
.param stage=1
.csparam vdd={vdd}
.if (stage == 1)

* quadrature 5.12 GHz clocks, the lane bench's sources
.param tper=195.3125p
.param amp=0.4
Bip ip_source 0 V=({amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bin in_source 0 V=({-amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bqp qp_source 0 V=({amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Bqn qn_source 0 V=({-amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50

* PI at code 0, its clk low as in the lane once the code is taken
* The flops' masters then hold what the operating point leaves in them, which was code 0 at
* every corner. A .nodeset inside .if is not applied, so the run checks the code instead.
Vcode code 0 0
Vpiclk pi_clk 0 0
Xpi ip in qp qn code code code code code code code pi_clk ckp ckn vcc vdd 0 vb_pi pi

.else

* CK forced to the PI's output from stage 1
Aforce %v([ckp ckn]) pi_output
.model pi_output filesource (file="pi_output.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* slicers at the CTLE's output level, trims at 32 as the lane's and every dlev bit on
* The DACs sit behind cascodes and do not reach the clock inputs: the delays read as with every
* bit on within 0.02 ps. Every bit off needed the bias holds at three corners, and with the
* wider trim cells every trim bit on found no operating point at ff even with the holds.
Vfp fp 0 {vcc-0.1}
Vfn fn 0 {vcc-0.15}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xpair fp fn ckap ckan lo lo lo lo lo hi lo lo lo lo lo hi hi hi hi hi hi hi
+ evp evn erp ern vcc vdd 0 vb_pair slicer_pair
Xodd fp fn ckbp ckbn lo lo lo lo lo hi hi hi hi hi hi hi odp odn vcc vdd 0 vb_odd slicer

.endif

Vbuf vcc vcc_buf 0
Xclk ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc_buf 0 vb_clk clkbuf
Cw_ckap ckap 0 15f ; wire along the slicer pair
Cw_ckan ckan 0 15f
Cw_ckbp ckbp 0 15f ; same length to the odd slicer
Cw_ckbn ckbn 0 15f

* first divider and its wires
.include analog/cml_div2.sp
Xdiv2 ckdp ckdn c2ip c2in c2qp c2qn vcc 0 vb_div cml_div2 itail=500u
Cw_c2qp c2qp 0 20f
Cw_c2qn c2qn 0 20f
* kick, as in the lane, since a divider started at its balance point never divides in ngspice
Ikick 0 xdiv2.ip_top pulse(0 200u 50p 10p 10p 100p 1)

.control
save v(ckp) v(ckn) v(xpi.u0) v(xpi.u1) v(xpi.u2) v(xpi.u3) v(xpi.u4) v(xpi.fi) v(xpi.fq)
tran 1p 0.95n
set wr_singlescale
wrdata pi_output.txt v(ckp) v(ckn)

* code held by the flops
let flops = vector(7)
let flops[0] = v(xpi.u0)[length(time)-1]
let flops[1] = v(xpi.u1)[length(time)-1]
let flops[2] = v(xpi.u2)[length(time)-1]
let flops[3] = v(xpi.u3)[length(time)-1]
let flops[4] = v(xpi.u4)[length(time)-1]
let flops[5] = v(xpi.fi)[length(time)-1]
let flops[6] = v(xpi.fq)[length(time)-1]
let high = vecmax(flops) gt vdd/2
if high
  echo "Error: the PI's flops do not hold code 0"
end

alterparam stage=2
reset
save v(ckp) v(ckn) v(ckap) v(ckan) v(ckbp) v(ckbn) v(ckdp) v(ckdn) v(c2ip) v(c2in) i(vbuf)
tran 1p 0.95n

* meas results go to /dev/null, so only the figures below are printed
let ck = v(ckp) - v(ckn)
let cka = v(ckap) - v(ckan)
let ckb = v(ckbp) - v(ckbn)
let ckd = v(ckdp) - v(ckdn)

* first CK crossings after 0.6 ns, once the PI has settled, and each buffer's next crossing
* Buffer b swaps the pair, so it falls on the CK edge where a rises. The odd slicer
* samples on b rising, at CK falling.
meas tran t_in_rise when ck=0 rise=1 from=0.6n > /dev/null
meas tran t_in_fall when ck=0 fall=1 from=$&t_in_rise > /dev/null
meas tran t_a_rise when cka=0 rise=1 from=$&t_in_rise > /dev/null
meas tran t_a_fall when cka=0 fall=1 from=$&t_in_fall > /dev/null
meas tran t_b_fall when ckb=0 fall=1 from=$&t_in_rise > /dev/null
meas tran t_b_rise when ckb=0 rise=1 from=$&t_in_fall > /dev/null
meas tran t_d_rise when ckd=0 rise=1 from=$&t_in_rise > /dev/null
meas tran t_d_fall when ckd=0 fall=1 from=$&t_in_fall > /dev/null

* swing, level and supply current over one period
meas tran swing_ck pp ck from=0.6n to=0.7953n > /dev/null
meas tran swing_a pp cka from=0.6n to=0.7953n > /dev/null
meas tran swing_b pp ckb from=0.6n to=0.7953n > /dev/null
meas tran swing_d pp ckd from=0.6n to=0.7953n > /dev/null
meas tran swing_c2 pp v(c2ip) from=0.6n to=0.95n > /dev/null
meas tran cm_ck avg v(ckp) from=0.6n to=0.7953n > /dev/null
meas tran cm_a avg v(ckap) from=0.6n to=0.7953n > /dev/null
meas tran cm_d avg v(ckdp) from=0.6n to=0.7953n > /dev/null
meas tran i_buf avg i(vbuf) from=0.6n to=0.7953n > /dev/null

let ab_delay_ps = (t_b_fall - t_a_rise) * 1e12
let a_delay_ps = (t_a_rise - t_in_rise) * 1e12
let b_delay_ps = (t_b_fall - t_in_rise) * 1e12
let d_delay_ps = (t_d_rise - t_in_rise) * 1e12
let a_fall_delay_ps = (t_a_fall - t_in_fall) * 1e12
let b_rise_delay_ps = (t_b_rise - t_in_fall) * 1e12
let swing_ck_mv = swing_ck * 500
let swing_a_mv = swing_a * 500
let swing_b_mv = swing_b * 500
let swing_d_mv = swing_d * 500
echo "ab_delay_ps = $&ab_delay_ps"
echo "a_delay_ps = $&a_delay_ps"
echo "b_delay_ps = $&b_delay_ps"
echo "d_delay_ps = $&d_delay_ps"
echo "a_fall_delay_ps = $&a_fall_delay_ps"
echo "b_rise_delay_ps = $&b_rise_delay_ps"
echo "swing_ck_mv = $&swing_ck_mv"
echo "swing_a_mv = $&swing_a_mv"
echo "swing_b_mv = $&swing_b_mv"
echo "swing_d_mv = $&swing_d_mv"
let swing_c2_mv = swing_c2 * 1000
echo "swing_c2_mv = $&swing_c2_mv"
echo "cm_ck_v = $&cm_ck"
echo "cm_a_v = $&cm_a"
echo "cm_d_v = $&cm_d"
let clkbuf_ma = i_buf * 1000
echo "clkbuf_ma = $&clkbuf_ma"
.endc
.end
