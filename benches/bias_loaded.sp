nyanza bias block alone, each line loaded by a sink
* The script writes bias_loaded_sinks.inc, one current sink a line, and reads op.txt.

.include bias_loaded_sinks.inc
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias

.control
op
print all > op.txt
.endc
.end
