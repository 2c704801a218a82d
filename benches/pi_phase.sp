PI output phase against code
.param tper=195.3125p
.param tclk={4*tper+tper/128}
.param tfirst=100p
.param amp=0.4
* codes first to first+count-1 (modulo 128) are measured; the whole table by default
.param first=0
.param count=128
.csparam first={first}
.csparam count={count}
* the run ends 1.1 ns after the last code's edge
.csparam tstop={tfirst+(4+count)*tclk+1.1n}

* supplies, the PI's own through meters
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcc_pi vcc vcc_pi 0
Vdd_pi vdd vdd_pi 0
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* quadrature 5.12 GHz clocks, 50 ohm a side, 0.8 Vppd open circuit, 20 ps from 10 to 90 %
* Smooth edges put no breakpoints in the run. Each source starts at its mean level,
* so the coupling caps hold no step at t = 0.
Bip ip_source 0 V=({amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bin in_source 0 V=({-amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bqp qp_source 0 V=({amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Bqn qn_source 0 V=({-amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50

* clk high at t = 0, falling at tfirst + n tclk and low for 40 % of the period
* Falling edge n retimes code n mod 128. Four warm-up edges come first, then one edge
* for each code from 0 to 127. clk takes four PI periods and one LSB, so every code's
* crossing comes at the same delay after the edge that applies it. A code is launched as
* clk rises. The slaves get 310 ps to take a code and the masters 470 ps, enough for five
* flops switching together at ss_cold.
.param tzero={tfirst+4*tclk}
Bclk clk 0 V=({vdd/2})*(1-tanh(6*(cos(2*pi*(time-({tfirst}))/({tclk})-0.4*pi)-0.309)))

* code counter, bit k first rises at the clk rise before edge 2^k and then toggles every 2^k edges;
* shifted by first edges, so that edge n applies code first+n
.param tshift={first*tclk}
Bcode0 code0 0 V=({vdd/2})*(1+tanh(14*sin(pi*(time+{tshift}-({tzero+0.4*tclk}))/({tclk}))))
Bcode1 code1 0 V=({vdd/2})*(1+tanh(28*sin(pi*(time+{tshift}-({tzero+1.4*tclk}))/({2*tclk}))))
Bcode2 code2 0 V=({vdd/2})*(1+tanh(56*sin(pi*(time+{tshift}-({tzero+3.4*tclk}))/({4*tclk}))))
Bcode3 code3 0 V=({vdd/2})*(1+tanh(112*sin(pi*(time+{tshift}-({tzero+7.4*tclk}))/({8*tclk}))))
Bcode4 code4 0 V=({vdd/2})*(1+tanh(224*sin(pi*(time+{tshift}-({tzero+15.4*tclk}))/({16*tclk}))))
Bcode5 code5 0 V=({vdd/2})*(1+tanh(448*sin(pi*(time+{tshift}-({tzero+31.4*tclk}))/({32*tclk}))))
Bcode6 code6 0 V=({vdd/2})*(1+tanh(896*sin(pi*(time+{tshift}-({tzero+63.4*tclk}))/({64*tclk}))))

Xpi ip in qp qn code0 code1 code2 code3 code4 code5 code6 clk ckp ckn vcc_pi vdd_pi 0 vb_pi pi

* load: the clock buffers that the PI drives in the lane
Xclkbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf

* Straight to gmin stepping: at some codes (103 at ss) the first Newton pass of the operating
* point logs a singular matrix at the input bias (xpi.cmq) before gmin stepping converges.
.options noopiter

.control
save v(ckp) v(ckn) vcc_pi#branch vdd_pi#branch
op
let i_vcc_ma = vcc_pi#branch*1e3
let i_vdd_ma = vdd_pi#branch*1e3
echo "i_vcc_ma = $&i_vcc_ma"
echo "i_vdd_ma = $&i_vdd_ma"

tran 4p $&tstop
let tper = 195.3125e-12
let tclk = 4*tper + tper/128
let tzero = 100e-12 + 4*tclk
let period_ps = tper*1e12
let lsb_ps = period_ps/128
let vo = v(ckp) - v(ckn)
let phase = vector(count)
let swing = vector(count)

* phase of code n from its rising output crossing between 665 and 860 ps after its edge
* The next code reaches the output about 120 ps after the next edge at the fast corner.
* A one-cell step has settled to 0.2 ps by then at every corner, but a row change (codes
* 24, 48, 88, 112) takes about 1.1 ns at ss and ss_cold and can read a few ps off here.
* The bench I source crosses zero rising at every whole period, t = k tper, at the source
* before its 50 ohm, so the phase is the output crossing time modulo tper.
let n = 0
while n < count
  let tfrom = tzero + n*tclk + 665e-12
  let tto = tfrom + tper
  meas tran tc when vo=0 rise=1 from=$&tfrom
  meas tran vhigh max vo from=$&tfrom to=$&tto
  meas tran vlow min vo from=$&tfrom to=$&tto
  let phase[n] = (tc - tper*floor(tc/tper))*1e12
  let swing[n] = (vhigh - vlow)/2*1e3
  let n = n + 1
end

* unwrap in code order, a step is always near one LSB
let k = 1
while k < count
  let phase[k] = phase[k] - period_ps*floor((phase[k] - phase[k-1])/period_ps + 0.5)
  let k = k + 1
end
let swing_mv = vecmin(swing)
echo "swing_mv = $&swing_mv"

* table for the lane script, code and phase in ps
echo "# code phase_ps" > pi_phase.txt
let n = 0
while n < count
  let p = phase[n]
  let code = first + n - 128*floor((first + n)/128)
  echo "$&code $&p" >> pi_phase.txt
  let n = n + 1
end

* the whole table's figures
if count = 128

  let ramp = vector(128)*lsb_ps
  let deviation = phase - ramp
  let deviation = deviation - mean(deviation)
  let inl_ps = vecmax(abs(deviation))
  let steps = vector(128)
  let k = 0
  while k < 127
    let steps[k] = (phase[k+1] - phase[k])/lsb_ps
    let k = k + 1
  end
  let steps[127] = (phase[0] + period_ps - phase[127])/lsb_ps
  let largest_step_lsb = vecmax(steps)
  let smallest_step_lsb = vecmin(steps)
  let turn_ps = phase[127] + lsb_ps - phase[0]

  echo "inl_ps = $&inl_ps"
  echo "largest_step_lsb = $&largest_step_lsb"
  echo "smallest_step_lsb = $&smallest_step_lsb"
  echo "turn_ps = $&turn_ps"
end
rusage traniter trantime
.endc
.end
