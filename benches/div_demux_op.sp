cml_div2 driving cml_demux2, operating point in both clock states and running
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* CK at the clock level, 50 ohm, 25 ps edges
* Eight periods at 5.12 GHz, then held low and held high for about 0.5 ns each.
.param ckcm={vcc-0.925}
Vsp srcp 0 PWL(
+ 0p {ckcm-0.125} 100p {ckcm-0.125} 125p {ckcm+0.125} 197.656p {ckcm+0.125} 222.656p {ckcm-0.125} 295.312p {ckcm-0.125}
+ 320.312p {ckcm+0.125} 392.969p {ckcm+0.125} 417.969p {ckcm-0.125} 490.625p {ckcm-0.125} 515.625p {ckcm+0.125} 588.281p {ckcm+0.125}
+ 613.281p {ckcm-0.125} 685.938p {ckcm-0.125} 710.938p {ckcm+0.125} 783.594p {ckcm+0.125} 808.594p {ckcm-0.125} 881.25p {ckcm-0.125}
+ 906.25p {ckcm+0.125} 978.906p {ckcm+0.125} 1003.91p {ckcm-0.125} 1076.56p {ckcm-0.125} 1101.56p {ckcm+0.125} 1174.22p {ckcm+0.125}
+ 1199.22p {ckcm-0.125} 1271.88p {ckcm-0.125} 1296.88p {ckcm+0.125} 1369.53p {ckcm+0.125} 1394.53p {ckcm-0.125} 1467.19p {ckcm-0.125}
+ 1492.19p {ckcm+0.125} 1564.84p {ckcm+0.125} 1589.84p {ckcm-0.125} 2200p {ckcm-0.125} 2225p {ckcm+0.125} )
Vsn srcn 0 PWL(
+ 0p {ckcm+0.125} 100p {ckcm+0.125} 125p {ckcm-0.125} 197.656p {ckcm-0.125} 222.656p {ckcm+0.125} 295.312p {ckcm+0.125}
+ 320.312p {ckcm-0.125} 392.969p {ckcm-0.125} 417.969p {ckcm+0.125} 490.625p {ckcm+0.125} 515.625p {ckcm-0.125} 588.281p {ckcm-0.125}
+ 613.281p {ckcm+0.125} 685.938p {ckcm+0.125} 710.938p {ckcm-0.125} 783.594p {ckcm-0.125} 808.594p {ckcm+0.125} 881.25p {ckcm+0.125}
+ 906.25p {ckcm-0.125} 978.906p {ckcm-0.125} 1003.91p {ckcm+0.125} 1076.56p {ckcm+0.125} 1101.56p {ckcm-0.125} 1174.22p {ckcm-0.125}
+ 1199.22p {ckcm+0.125} 1271.88p {ckcm+0.125} 1296.88p {ckcm-0.125} 1369.53p {ckcm-0.125} 1394.53p {ckcm+0.125} 1467.19p {ckcm+0.125}
+ 1492.19p {ckcm-0.125} 1564.84p {ckcm-0.125} 1589.84p {ckcm+0.125} 2200p {ckcm+0.125} 2225p {ckcm-0.125} )
Rsp srcp ckp 50
Rsn srcn ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire
Xbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf
Cw_ckdp ckdp 0 10f ; wire
Cw_ckdn ckdn 0 10f ; wire

.include analog/cml_div2.sp
.include analog/cml_demux2.sp

* first divider, a first-level cell on C2Q
Vdiv1 vcc vcc_div1 0
Xdiv1 ckdp ckdn c2ip c2in c2qp c2qn vcc_div1 0 vb_div cml_div2 follow_i=2 follow_q=3
Vdm1 vcc vcc_dm1 0
Xdm1 datap datan c2qp c2qn m0p m0n m1p m1n vcc_dm1 0 vb_dmx cml_demux2 itail=500u
Cw_c2qp c2qp 0 25f ; wire
Cw_c2qn c2qn 0 25f ; wire
Cw_c2ip c2ip 0 15f ; wire
Cw_c2in c2in 0 15f ; wire
Vdatap datap 0 {vcc}
Vdatan datan 0 {vcc-0.25}

* second divider on C2Q, a second-level cell on C4
Vdiv2 vcc vcc_div2 0
Xdiv2 c2qp c2qn c4p c4n c4qp c4qn vcc_div2 0 vb_div cml_div2 itail=200u follow_i=3 follow_q=1
Vdm2 vcc vcc_dm2 0
Xdm2 m0p m0n c4p c4n o0p o0n o1p o1n vcc_dm2 0 vb_dmx cml_demux2 itail=200u
Cw_c4p c4p 0 40f ; wire
Cw_c4n c4n 0 40f ; wire

* divider start states, released at t = 0
.ic v(xdiv1.qp_top)={vcc} v(xdiv1.qn_top)={vcc-0.25}
.ic v(xdiv2.qp_top)={vcc} v(xdiv2.qn_top)={vcc-0.25}

.tran 1p 2.8n
.control
run

* clock-pair Vbc and tail of every latch
let vbc0 = v(ckdp)-v(xdiv1.xli.track)
let vbc1 = v(ckdn)-v(xdiv1.xli.hold)
let vbc2 = v(ckdn)-v(xdiv1.xlq.track)
let vbc3 = v(ckdp)-v(xdiv1.xlq.hold)
let vbc4 = v(c2qp)-v(xdm1.xllm.track)
let vbc5 = v(c2qn)-v(xdm1.xllm.hold)
let vbc6 = v(c2qn)-v(xdm1.xlls.track)
let vbc7 = v(c2qp)-v(xdm1.xlls.hold)
let vbc8 = v(c2qn)-v(xdm1.xlem.track)
let vbc9 = v(c2qp)-v(xdm1.xlem.hold)
let vbc10 = v(c2qp)-v(xdm1.xles.track)
let vbc11 = v(c2qn)-v(xdm1.xles.hold)
let vbc12 = v(c2qn)-v(xdm1.xler.track)
let vbc13 = v(c2qp)-v(xdm1.xler.hold)
let vbc14 = v(c2qp)-v(xdiv2.xli.track)
let vbc15 = v(c2qn)-v(xdiv2.xli.hold)
let vbc16 = v(c2qn)-v(xdiv2.xlq.track)
let vbc17 = v(c2qp)-v(xdiv2.xlq.hold)
let vbc18 = v(c4p)-v(xdm2.xllm.track)
let vbc19 = v(c4n)-v(xdm2.xllm.hold)
let vbc20 = v(c4n)-v(xdm2.xlls.track)
let vbc21 = v(c4p)-v(xdm2.xlls.hold)
let vbc22 = v(c4n)-v(xdm2.xlem.track)
let vbc23 = v(c4p)-v(xdm2.xlem.hold)
let vbc24 = v(c4p)-v(xdm2.xles.track)
let vbc25 = v(c4n)-v(xdm2.xles.hold)
let vbc26 = v(c4n)-v(xdm2.xler.track)
let vbc27 = v(c4p)-v(xdm2.xler.hold)
let tail0 = v(xdiv1.xli.tail)
let tail1 = v(xdiv1.xlq.tail)
let tail2 = v(xdm1.xllm.tail)
let tail3 = v(xdm1.xlls.tail)
let tail4 = v(xdm1.xlem.tail)
let tail5 = v(xdm1.xles.tail)
let tail6 = v(xdm1.xler.tail)
let tail7 = v(xdiv2.xli.tail)
let tail8 = v(xdiv2.xlq.tail)
let tail9 = v(xdm2.xllm.tail)
let tail10 = v(xdm2.xlls.tail)
let tail11 = v(xdm2.xlem.tail)
let tail12 = v(xdm2.xles.tail)
let tail13 = v(xdm2.xler.tail)

* worst case while running, with CK held low and with CK held high
let running = (time ge 0.9n) * (time le 1.69n)
let held = (time ge 2.1n) * (time le 2.19n) + (time ge 2.7n) * (time le 2.79n)
let vbc_max_tran_v = -1
let vbc_max_v = -1
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let vbc_max_tran_v = max(vbc_max_tran_v, vecmax(vbc$n * running - 10 * (1 - running)))
  let vbc_max_v = max(vbc_max_v, vecmax(vbc$n * held - 10 * (1 - held)))
end
let tail_min_tran_v = 10
let tail_min_v = 10
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let tail_min_tran_v = min(tail_min_tran_v, vecmin(tail$n * running + 10 * (1 - running)))
  let tail_min_v = min(tail_min_v, vecmin(tail$n * held + 10 * (1 - held)))
end

echo "vbc_max_v = $&vbc_max_v"
echo "tail_min_v = $&tail_min_v"
echo "vbc_max_tran_v = $&vbc_max_tran_v"
echo "tail_min_tran_v = $&tail_min_tran_v"

* supply currents, CK held high
let high = (time ge 2.7n) * (time le 2.79n)
let div1_ma = mean(i(vdiv1) * high) / mean(high) * 1000
let div2_ma = mean(i(vdiv2) * high) / mean(high) * 1000
let demux_500u_ma = mean(i(vdm1) * high) / mean(high) * 1000
let demux_200u_ma = mean(i(vdm2) * high) / mean(high) * 1000
echo "div1_ma = $&div1_ma"
echo "div2_ma = $&div2_ma"
echo "demux_500u_ma = $&demux_500u_ma"
echo "demux_200u_ma = $&demux_200u_ma"
.endc
.end
