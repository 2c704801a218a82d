nyanza lane start-up values: the interpolator's input bias, with the clock buffers as its load
* The script writes lane_start_load.inc and lane_start_control.inc, as for the front end's deck.

.include lane_start_load.inc

* supplies ramped from zero, the deck run until it settles
Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias

* bench clocks at their mean level
Rip ip 0 50
Rin in 0 50
Rqp qp 0 50
Rqn qn 0 50
Xpi ip in qp qn pi_code0 pi_code1 pi_code2 pi_code3 pi_code4 pi_code5 pi_code6 pi_clk pck pckn vcc vdd 0 vb_pi pi
Xclk pck pckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf
* the PI takes its code on pi_clk falling, once the supplies are up
Vpiclk pi_clk 0 pwl(0 0 1n {vdd} 2n {vdd} 2.05n 0)

.include lane_start_control.inc
.end
