cml to cmos converters with their real loads
.param tbit=781.25p tedge=40p t0=3n base=0.7n

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* C4 at 1.28 GHz, ck4_p - ck4_n rising at t0 + base + n*tbit, through a 1.25 kohm CML load
Vck4_cm ck4_cm 0 {vcc-0.25}
Vck4_p ck4_sp ck4_cm PULSE(0 0.25 {t0+base-4*tbit-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
Vck4_n ck4_sn ck4_cm PULSE(0.25 0 {t0+base-4*tbit-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
Rck4_p ck4_sp ck4_p 1.25k
Rck4_n ck4_sn ck4_n 1.25k
Cw_ck4_p ck4_p 0 10f ; wire
Cw_ck4_n ck4_n 0 10f ; wire

* PRBS7 at 1.28 Gb/s, bits 56 to 79, bit n centred on C4 rise n, so it changes as C4 falls
Vdat_cm dat_cm 0 {vcc-0.25}
Vdat_p dat_sp dat_cm PWL(
+ 0p 0.25 6495.625p 0.25 6535.625p 0 7276.875p 0 7316.875p 0.25 8058.125p 0.25
+ 8098.125p 0 11183.125p 0 11223.125p 0.25 13526.875p 0.25 13566.875p 0 15870.625p 0
+ 15910.625p 0.25 16651.875p 0.25 16691.875p 0 18214.375p 0 18254.375p 0.25 18995.625p 0.25
+ 19035.625p 0 20558.125p 0 20598.125p 0.25 ) td={base}
Vdat_n dat_sn dat_cm PWL(
+ 0p 0 6495.625p 0 6535.625p 0.25 7276.875p 0.25 7316.875p 0 8058.125p 0
+ 8098.125p 0.25 11183.125p 0.25 11223.125p 0 13526.875p 0 13566.875p 0.25 15870.625p 0.25
+ 15910.625p 0 16651.875p 0 16691.875p 0.25 18214.375p 0.25 18254.375p 0 18995.625p 0
+ 19035.625p 0.25 20558.125p 0.25 20598.125p 0 ) td={base}
Rdat_p dat_sp dat_p 1.25k
Rdat_n dat_sn dat_n 1.25k
Cw_dat_p dat_p 0 10f ; wire
Cw_dat_n dat_n 0 10f ; wire

* converters on their own supply meters; the clock one is crossed so c4 rises as C4 falls
Vicc_clk vcc vcc_clk 0
Vidd_clk vdd vdd_clk 0
Vicc_dat vcc vcc_dat 0
Vidd_dat vdd vdd_dat 0
Xc2c_clk ck4_n ck4_p c4 vcc_clk vdd_clk 0 vb_c2c cml2cmos
Xc2c_dat dat_p dat_n d vcc_dat vdd_dat 0 vb_c2c cml2cmos
Cw_c4 c4 0 10f ; wire
Cw_d d 0 10f ; wire

* loads: the divider with the clk640 net, and a demux cell
Vidd_div vdd vdd_div 0
Vidd_dmx vdd vdd_dmx 0
Xdiv c4 clk640 clk640_b vdd_div 0 cmos_div2
Cfanout clk640 0 100f ; clock pins of the other eleven demux cells, 9 fF each
Cw_clk640 clk640 0 60f ; wire and the logic's clock input
Xdmx d clk640 q0 q1 vdd_dmx 0 cmos_demux2
Cw_q0 q0 0 8f ; wire and flop input
Cw_q1 q1 0 8f ; wire and flop input

.include analog/cmos_div2.sp
.include analog/cmos_demux2.sp

.control
let tbit = 781.25e-12
let tc = 3.7e-9
tran 20p 19.5n
let vh = 0.5 * v(vdd)[0]

* clock converter: delay from the C4 crossing to c4, both edges
meas tran tr4 when v(c4)=$&vh rise=8
meas tran tf4 when v(c4)=$&vh fall=8
let x = (tr4 - tc + 0.5 * tbit) / tbit
let clk_rise_delay_ps = (x - floor(x)) * tbit * 1e12
let x = (tf4 - tc) / tbit
let clk_fall_delay_ps = (x - floor(x)) * tbit * 1e12

* duty cycle of c4 over 16 periods
meas tran tr_first when v(c4)=$&vh rise=6
meas tran tr_last when v(c4)=$&vh rise=22
let high = 0
let k = 6
while k lt 22
  meas tran tr_k when v(c4)=$&vh rise=$&k
  meas tran tf_k when v(c4)=$&vh fall=1 from=$&tr_k
  let high = high + tf_k - tr_k
  let k = k + 1
end
let duty_pct = 100 * high / (tr_last - tr_first)

* data converter: delay on the fall after bit 4 and the rise after bit 5, then an isolated 1 and 0
meas tran td_f when v(d)=$&vh fall=1 from=$&tc
meas tran td_r when v(d)=$&vh rise=1 from=$&tc
meas tran td_f2 when v(d)=$&vh fall=2 from=$&tc
let data_fall_delay_ps = (td_f - (tc + 4.5 * tbit)) * 1e12
let data_rise_delay_ps = (td_r - (tc + 5.5 * tbit)) * 1e12
let isolated_zero_ps = (td_r - td_f) * 1e12
let isolated_one_ps = (td_f2 - td_r) * 1e12

* supply currents over 16 periods
let t1 = tc + 2 * tbit
let t2 = tc + 18 * tbit
meas tran iclk_vcc avg i(Vicc_clk) from=$&t1 to=$&t2
meas tran iclk_vdd avg i(Vidd_clk) from=$&t1 to=$&t2
meas tran idat_vcc avg i(Vicc_dat) from=$&t1 to=$&t2
meas tran idat_vdd avg i(Vidd_dat) from=$&t1 to=$&t2
meas tran idiv_vdd avg i(Vidd_div) from=$&t1 to=$&t2
meas tran idmx_vdd avg i(Vidd_dmx) from=$&t1 to=$&t2
let clk_vcc_ua = iclk_vcc * 1e6
let clk_vdd_ua = iclk_vdd * 1e6
let data_vcc_ua = idat_vcc * 1e6
let data_vdd_ua = idat_vdd * 1e6
let div_vdd_ua = idiv_vdd * 1e6
let demux_vdd_ua = idmx_vdd * 1e6

print clk_rise_delay_ps clk_fall_delay_ps duty_pct data_rise_delay_ps data_fall_delay_ps isolated_one_ps isolated_zero_ps
print clk_vcc_ua clk_vdd_ua data_vcc_ua data_vdd_ua div_vdd_ua demux_vdd_ua
.endc
.end
