nyanza bias block started from its supplies, with no start-up aid
* The script sets ramp (each supply's rise time), cc_at and dd_at (when each starts) and stop.
* The dc values serve the operating point, which the script also runs.

.subckt bias_start_tail base collector vss
XQ collector base emitter vss npn13G2 Nx=1
XRe emitter vss vss rppd w=2e-6 l=4.4e-6
.ends bias_start_tail

* supplies
Vcc vcc 0 dc {vcc} pwl(0 0 {cc_at} 0 {cc_at+ramp} {vcc})
Vdd vdd 0 dc {vdd} pwl(0 0 {dd_at} 0 {dd_at+ramp} {vdd})
Vcollector collector 0 1.0

* tails on each line as in the lane
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
Xctle vb_ctle collector 0 bias_start_tail m=20
Xpair vb_pair collector 0 bias_start_tail m=18
Xodd vb_odd collector 0 bias_start_tail m=9
Xpi vb_pi collector 0 bias_start_tail m=20
Xclk vb_clk collector 0 bias_start_tail m=12
Xdiv vb_div collector 0 bias_start_tail m=19
Xdmx vb_dmx collector 0 bias_start_tail m=58
Xc2c vb_c2c collector 0 bias_start_tail m=10

.include bias_start_control.inc
.end
