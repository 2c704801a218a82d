stand-in clock path for the lane script's time-reference test, written for the tests
* The lane's bench clocks into matched loads, and an ideal delay line standing in for the PI:
* its output crosses zero rising a known time after the I clock does.

.include lane_sources.inc
.include clock_delay.inc
Rip ip_s ip 50
Rin in_s in 50
Rqp qp_s qp 50
Rqn qn_s qn 50
Rlq qp qn 100
Tpi_p ip 0 xlane.ckp 0 z0=50 td={delay}
Tpi_n in 0 xlane.ckn 0 z0=50 td={delay}
Rlo_p xlane.ckp 0 50
Rlo_n xlane.ckn 0 50

.control
set wr_singlescale
set wr_vecnames
tran 1p 3n
wrdata lane.txt v(ip) v(in) v(xlane.ckp) v(xlane.ckn)
.endc
.end
