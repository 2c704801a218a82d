* rx_lane
.subckt rx_lane padp padn ip in qp qn pi_clk cal_en pi_code0 pi_code1 pi_code2 pi_code3 pi_code4 pi_code5 pi_code6
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5 trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 clk640 vcc vdd vss

Xbias vcc vdd vss vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias

* front end
Xterm padp padn inp inn vcc vss rx_term
Xctle inp inn fp fn cal_en vcc vdd vss vb_ctle ctle
Cw_fp fp vss 10f ; wire to three slicers
Cw_fn fn vss 10f ; wire to three slicers

* slicers: even data and error on CK rising, odd data on CK falling
Xpair fp fn ckap ckan trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ evp evn erp ern vcc vdd vss vb_pair slicer_pair
Xodd fp fn ckbp ckbn trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5 vss vss vss vss vss vss
+ odp odn vcc vdd vss vb_odd slicer

* clock path
Xpi ip in qp qn pi_code0 pi_code1 pi_code2 pi_code3 pi_code4 pi_code5 pi_code6 pi_clk ckp ckn vcc vdd vss vb_pi pi
Xclk ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc vss vb_clk clkbuf
Cw_ckap ckap vss 15f ; wire along the slicer pair
Cw_ckan ckan vss 15f
Cw_ckbp ckbp vss 15f ; same length to the odd slicer
Cw_ckbn ckbn vss 15f

* C2I changes on CK rising, C2Q on CK falling; C4I changes on C2Q rising, mid-bit for every second-level cell
Xdiv2 ckdp ckdn c2ip c2in c2qp c2qn vcc vss vb_div cml_div2 itail=500u
Xdiv4 c2qp c2qn c4ip c4in c4qp c4qn vcc vss vb_div cml_div2 itail=200u follow_i=3 follow_q=1
Cw_c2qp c2qp vss 20f ; wire across the three trees
Cw_c2qn c2qn vss 20f
Cw_c4ip c4ip vss 30f ; wire across six cells and the clock converter
Cw_c4in c4in vss 30f

* even data tree
Xe1 evp evn c2qp c2qn ea0p ea0n ea1p ea1n vcc vss vb_dmx cml_demux2 itail=500u
Xe20 ea0p ea0n c4ip c4in e00p e00n e01p e01n vcc vss vb_dmx cml_demux2 itail=200u
Xe21 ea1p ea1n c4ip c4in e10p e10n e11p e11n vcc vss vb_dmx cml_demux2 itail=200u

* odd data tree, first level on C2I
Xo1 odp odn c2ip c2in oa0p oa0n oa1p oa1n vcc vss vb_dmx cml_demux2 itail=500u
* retimed while C2Q is low, so the odd outputs change with the other trees on C2Q falling
Xor0 oa0p oa0n c2qn c2qp ob0p ob0n vcc vss vb_dmx cml_latch itail=500u
Xor1 oa1p oa1n c2qn c2qp ob1p ob1n vcc vss vb_dmx cml_latch itail=500u
Xo20 ob0p ob0n c4ip c4in o00p o00n o01p o01n vcc vss vb_dmx cml_demux2 itail=200u
Xo21 ob1p ob1n c4ip c4in o10p o10n o11p o11n vcc vss vb_dmx cml_demux2 itail=200u

* error tree
Xr1 erp ern c2qp c2qn ra0p ra0n ra1p ra1n vcc vss vb_dmx cml_demux2 itail=500u
Xr20 ra0p ra0n c4ip c4in r00p r00n r01p r01n vcc vss vb_dmx cml_demux2 itail=200u
Xr21 ra1p ra1n c4ip c4in r10p r10n r11p r11n vcc vss vb_dmx cml_demux2 itail=200u

* CML to CMOS, twelve streams and the 1.28 GHz clock
Xce00 e00p e00n se00 vcc vdd vss vb_c2c cml2cmos
Xce01 e01p e01n se01 vcc vdd vss vb_c2c cml2cmos
Xce10 e10p e10n se10 vcc vdd vss vb_c2c cml2cmos
Xce11 e11p e11n se11 vcc vdd vss vb_c2c cml2cmos
Xco00 o00p o00n so00 vcc vdd vss vb_c2c cml2cmos
Xco01 o01p o01n so01 vcc vdd vss vb_c2c cml2cmos
Xco10 o10p o10n so10 vcc vdd vss vb_c2c cml2cmos
Xco11 o11p o11n so11 vcc vdd vss vb_c2c cml2cmos
Xcr00 r00p r00n sr00 vcc vdd vss vb_c2c cml2cmos
Xcr01 r01p r01n sr01 vcc vdd vss vb_c2c cml2cmos
Xcr10 r10p r10n sr10 vcc vdd vss vb_c2c cml2cmos
Xcr11 r11p r11n sr11 vcc vdd vss vb_c2c cml2cmos
Xcclk c4in c4ip clk1280 vcc vdd vss vb_c2c cml2cmos_clk

* CMOS 1:2 on clk640, launched on its falling edge
Xcdiv clk1280 clk640 clk640b vdd vss cmos_div2
Cw_clk640 clk640 vss 20f ; wire across twelve cells
Xde00 se00 clk640 d0 d4 vdd vss cmos_demux2
Xde01 se01 clk640 d2 d6 vdd vss cmos_demux2
Xde10 se10 clk640 d1 d5 vdd vss cmos_demux2
Xde11 se11 clk640 d3 d7 vdd vss cmos_demux2
Xdo00 so00 clk640 d8 d12 vdd vss cmos_demux2
Xdo01 so01 clk640 d10 d14 vdd vss cmos_demux2
Xdo10 so10 clk640 d9 d13 vdd vss cmos_demux2
Xdo11 so11 clk640 d11 d15 vdd vss cmos_demux2
Xdr00 sr00 clk640 e0 e4 vdd vss cmos_demux2
Xdr01 sr01 clk640 e2 e6 vdd vss cmos_demux2
Xdr10 sr10 clk640 e1 e5 vdd vss cmos_demux2
Xdr11 sr11 clk640 e3 e7 vdd vss cmos_demux2
.ends rx_lane
