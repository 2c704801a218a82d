nyanza lane line loads: the clock side of the lane running on lines held at the bias block's values
* The script writes lane_loads.inc: the lane's own subcircuit less its bias block, termination
* and CTLE (rx_lane_clock), the line sources at the front deck's values, the bench clocks, the PI
* code and its clock, the divider kicks, the slicer inputs held apart and
* lane_loads_control.inc. Each line source's current is the load that the lane's running clock
* side puts on that line.

.include analog/cml_div2.sp
.include analog/cml_demux2.sp
.include analog/cmos_demux2.sp
.include analog/cmos_div2.sp

Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})

* bench quadrature clocks through 50 ohm
Rip ip_s ip 50
Rin in_s in 50
Rqp qp_s qp 50
Rqn qn_s qn 50

.include lane_loads.inc
.include lane_loads_control.inc
.end
