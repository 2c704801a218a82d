* slicer
.subckt slicer inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 qp qn vcc vdd vss vb
Xcore inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ qp qn vcc vdd vss vb slicer_core

* wiring estimates while this slicer is not drawn
* Inside this cell ngspice names the core's inner nets xcore.NET, so these lines reach them.
Cw_amp_p xcore.amp_p vss 4f
Cw_amp_n xcore.amp_n vss 4f
Cw_master_p xcore.master_p vss 3f
Cw_master_n xcore.master_n vss 3f
Cw_qp qp vss 5f
Cw_qn qn vss 5f
.ends slicer
