nyanza CTLE at rest: collector-emitter voltages with the pads AC-coupled
* The pads sit at the termination's own level, as in the lane behind its board capacitors.

.option rshunt=1e9

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias

* 100 ohm port at 0 V behind the board capacitors
Vport_p port_p 0 0
Vport_n port_n 0 0
Rport_p port_p port_p_out 50
Rport_n port_n port_n_out 50
Cblock_p port_p_out padp 100n
Cblock_n port_n_out padn 100n

Xterm padp padn inp inn vcc 0 rx_term
Vcal cal_en 0 0
Xctle inp inn fp fn cal_en vcc vdd 0 vb_ctle ctle

* three slicer inputs as capacitance
Cload_p fp 0 90f
Cload_n fn 0 90f

.control
op
let vce_stage1_v = v(xctle.o1n) - v(xctle.e1p)
let vce_stage2_v = v(fn) - v(xctle.e2p)
let vce_tail1_v = v(xctle.t1p) - v(xctle.te1p_1)
let vce_tail2_v = v(xctle.e2p) - v(xctle.te2p_1)
let input_level_v = v(inp)
echo "vce_stage1_v = $&vce_stage1_v"
echo "vce_stage2_v = $&vce_stage2_v"
echo "vce_tail1_v = $&vce_tail1_v"
echo "vce_tail2_v = $&vce_tail2_v"
echo "input_level_v = $&input_level_v"
.endc
.end
