* slicer_pair
.subckt slicer_pair inp inn ckp ckn trim_data0 trim_data1 trim_data2 trim_data3 trim_data4 trim_data5
+ trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ dp dn ep en vcc vdd vss vb

* even data slicer, threshold DAC held at code 0
Xdata inp inn ckp ckn trim_data0 trim_data1 trim_data2 trim_data3 trim_data4 trim_data5
+ vss vss vss vss vss vss dp dn vcc vdd vss vb slicer_core

* error slicer
Xerror inp inn ckp ckn trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 trim_err5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 ep en vcc vdd vss vb slicer_core
.ends slicer_pair
