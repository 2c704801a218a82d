PI output phase over a sequence of codes
.param tper=195.3125p
.param periods=4
.param tclk={periods*tper+tper/128}
.param tfirst=100p
.param amp=0.4
* number of clk falling edges, each applying one code of pi_codes.inc
.param edges=8
.csparam edges={edges}
.csparam tclk={tclk}
.csparam tper={tper}
.csparam tfirst={tfirst}
.csparam topen={665p+(periods-4)*tper}
* the run ends just after the last code's window
.csparam tstop={tfirst+edges*tclk+0.1n}

* supplies, the PI's own through meters
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcc_pi vcc vcc_pi 0
Vdd_pi vdd vdd_pi 0
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* quadrature 5.12 GHz clocks, as in the whole-table bench
Bip ip_source 0 V=({amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bin in_source 0 V=({-amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bqp qp_source 0 V=({amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Bqn qn_source 0 V=({-amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50

* clk high at t = 0, falling at tfirst + n tclk and low for 40 % of tclk, as in the whole-table bench
Bclk clk 0 V=({vdd/2})*(1-tanh(6*(cos(2*pi*(time-({tfirst}))/({tclk})-0.4*pi)-0.309)))

* code bits, from the sequence that the runner writes: each bit steps as clk rises
* before the edge that takes the new code
.include pi_codes.inc

Xpi ip in qp qn code0 code1 code2 code3 code4 code5 code6 clk ckp ckn vcc_pi vdd_pi 0 vb_pi pi

* load: the clock buffers that the PI drives in the lane
Xclkbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf

.control
save v(ckp) v(ckn)
tran 4p $&tstop
let vo = v(ckp) - v(ckn)

* phase at edge n from the first rising output crossing from topen after it, modulo tper
* The window closes 77 ps after the next edge, before the next code reaches the output
* (about 120 ps after its edge at ff).
echo "# edge phase_ps swing_mv" > pi_quadrant.txt
let n = 0
while n < edges
  let tfrom = tfirst + n*tclk + topen
  let tto = tfrom + tper
  meas tran tc when vo=0 rise=1 from=$&tfrom
  meas tran vhigh max vo from=$&tfrom to=$&tto
  meas tran vlow min vo from=$&tfrom to=$&tto
  let phase = (tc - tper*floor(tc/tper))*1e12
  let swing = (vhigh - vlow)/2*1e3
  echo "$&n $&phase $&swing" >> pi_quadrant.txt
  let n = n + 1
end
rusage traniter trantime
.endc
.end
