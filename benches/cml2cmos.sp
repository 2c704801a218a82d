cml to cmos converters with their real loads
.param tbit=781.25p tedge=40p t0=3n base=0.7n

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* C4 at 1.28 GHz at the top of the second divider's latch, ck4_p - ck4_n rising at
* t0 + base + n*tbit, through a 1.25 kohm CML load. The step is 0.27 V rather than the
* latch's nominal 0.25 V because the lane's c4 nets swing 0.29 V at tt.
Vck4_cm ck4_cm 0 {vcc-0.27}
Vck4_p ck4_sp ck4_cm PULSE(0 0.27 {t0+base-4*tbit-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
Vck4_n ck4_sn ck4_cm PULSE(0.27 0 {t0+base-4*tbit-tedge/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
Rck4_p ck4_sp ck4_p 1.25k
Rck4_n ck4_sn ck4_n 1.25k
Cw_ck4_p ck4_p 0 10f ; wire
Cw_ck4_n ck4_n 0 10f ; wire

* the divider's C4 followers with three sink units, as cml_div2 has them for follow_i=3
XQf_p vcc ck4_p c4p 0 npn13G2 Nx=1
XQf_n vcc ck4_n c4n 0 npn13G2 Nx=1
XRd_p c4p sink_p 0 rppd w=1e-6 l={(800/3-70)/2.569e8}
XRd_n c4n sink_n 0 rppd w=1e-6 l={(800/3-70)/2.569e8}
XQs_p sink_p vb_div sink_pe 0 npn13G2 Nx=1 m=3
XQs_n sink_n vb_div sink_ne 0 npn13G2 Nx=1 m=3
XRe_p sink_pe 0 0 rppd w=2e-6 l=4.4e-6 m=3
XRe_n sink_ne 0 0 rppd w=2e-6 l=4.4e-6 m=3
Cw_c4p c4p 0 35f ; wire in the divider and across six cells
Cw_c4n c4n 0 35f

* clock inputs of the six second-level demux cells, five latches each, as clock pairs
* on their tails with the collectors one Vbe below the top level
.subckt clock_load ckp ckn track vss params: itail=200u
XQp track ckp tail vss npn13G2 Nx=1
XQn track ckn tail vss npn13G2 Nx=1
Itail tail vss {itail}
Ctail tail vss 10f
.ends clock_load
Vtrack track 0 {vcc-0.85}
Xload01 c4p c4n track 0 clock_load
Xload02 c4n c4p track 0 clock_load
Xload03 c4n c4p track 0 clock_load
Xload04 c4p c4n track 0 clock_load
Xload05 c4n c4p track 0 clock_load
Xload11 c4p c4n track 0 clock_load
Xload12 c4n c4p track 0 clock_load
Xload13 c4n c4p track 0 clock_load
Xload14 c4p c4n track 0 clock_load
Xload15 c4n c4p track 0 clock_load
Xload21 c4p c4n track 0 clock_load
Xload22 c4n c4p track 0 clock_load
Xload23 c4n c4p track 0 clock_load
Xload24 c4p c4n track 0 clock_load
Xload25 c4n c4p track 0 clock_load
Xload31 c4p c4n track 0 clock_load
Xload32 c4n c4p track 0 clock_load
Xload33 c4n c4p track 0 clock_load
Xload34 c4p c4n track 0 clock_load
Xload35 c4n c4p track 0 clock_load
Xload41 c4p c4n track 0 clock_load
Xload42 c4n c4p track 0 clock_load
Xload43 c4n c4p track 0 clock_load
Xload44 c4p c4n track 0 clock_load
Xload45 c4n c4p track 0 clock_load
Xload51 c4p c4n track 0 clock_load
Xload52 c4n c4p track 0 clock_load
Xload53 c4n c4p track 0 clock_load
Xload54 c4p c4n track 0 clock_load
Xload55 c4n c4p track 0 clock_load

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

* converters on their own supply meters; the clock one is crossed so c4 rises as C4 falls,
* as Xcclk is in the lane
Vicc_clk vcc vcc_clk 0
Vidd_clk vdd vdd_clk 0
Vicc_dat vcc vcc_dat 0
Vidd_dat vdd vdd_dat 0
Xc2c_clk c4n c4p c4 vcc_clk vdd_clk 0 vb_c2c cml2cmos_clk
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

* clock converter: delay from its own input crossing to c4, both edges
let c4in = v(c4n) - v(c4p)
meas tran tr4 when v(c4)=$&vh rise=8
meas tran tf4 when v(c4)=$&vh fall=8
let t_from = tr4 - tbit
meas tran tr4_in when c4in=0 rise=1 from=$&t_from
let t_from = tf4 - tbit
meas tran tf4_in when c4in=0 fall=1 from=$&t_from
let clk_rise_delay_ps = (tr4 - tr4_in) * 1e12
let clk_fall_delay_ps = (tf4 - tf4_in) * 1e12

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

* level at the clock converter's input
meas tran c4p_mean avg v(c4p) from=$&t1 to=$&t2
meas tran c4n_mean avg v(c4n) from=$&t1 to=$&t2
meas tran c4p_top max v(c4p) from=$&t1 to=$&t2
meas tran c4p_bottom min v(c4p) from=$&t1 to=$&t2
let c4_cm_v = (c4p_mean + c4n_mean) / 2
let c4_swing_mv = (c4p_top - c4p_bottom) * 1e3

* largest Vce and Vbc of the clock converter's HBTs
let vce_pre_a = v(xc2c_clk.mid_n) - v(xc2c_clk.pre_e)
let vce_pre_b = v(xc2c_clk.mid_p) - v(xc2c_clk.pre_e)
let vce_cas_a = v(xc2c_clk.pre_n) - v(xc2c_clk.mid_n)
let vce_cas_b = v(xc2c_clk.pre_p) - v(xc2c_clk.mid_p)
let vce_cas_s = v(xc2c_clk.cas_c) - v(xc2c_clk.cas_e)
let vce_fol_p = v(vcc_clk) - v(xc2c_clk.fol_p)
let vce_fol_n = v(vcc_clk) - v(xc2c_clk.fol_n)
let vce_sink_p = v(xc2c_clk.sink_pc) - v(xc2c_clk.sink_pe)
let vce_sink_n = v(xc2c_clk.sink_nc) - v(xc2c_clk.sink_ne)
let vce_ref = v(xc2c_clk.ref_p) - v(xc2c_clk.ref_e)
let vbc_pre_a = v(c4n) - v(xc2c_clk.mid_n)
let vbc_pre_b = v(c4p) - v(xc2c_clk.mid_p)
let vbc_cas_a = v(xc2c_clk.cas) - v(xc2c_clk.pre_n)
let vbc_cas_b = v(xc2c_clk.cas) - v(xc2c_clk.pre_p)
let vbc_cas_s = v(vb_c2c) - v(xc2c_clk.cas_c)
let vbc_fol_p = v(xc2c_clk.pre_p) - v(vcc_clk)
let vbc_fol_n = v(xc2c_clk.pre_n) - v(vcc_clk)
let vbc_sink_p = v(vb_c2c) - v(xc2c_clk.sink_pc)
let vbc_sink_n = v(vb_c2c) - v(xc2c_clk.sink_nc)
let vbc_ref = v(vb_c2c) - v(xc2c_clk.ref_p)
let clk_vce_max_v = 0
let clk_vbc_max_v = -10
foreach hbt pre_a pre_b cas_a cas_b cas_s fol_p fol_n sink_p sink_n ref
  meas tran vce_top max vce_$hbt from=$&t1 to=$&t2
  meas tran vbc_top max vbc_$hbt from=$&t1 to=$&t2
  if vce_top gt clk_vce_max_v
    let clk_vce_max_v = vce_top
  end
  if vbc_top gt clk_vbc_max_v
    let clk_vbc_max_v = vbc_top
  end
end

print clk_rise_delay_ps clk_fall_delay_ps duty_pct data_rise_delay_ps data_fall_delay_ps isolated_one_ps isolated_zero_ps
print clk_vce_max_v clk_vbc_max_v c4_cm_v c4_swing_mv
print clk_vcc_ua clk_vdd_ua data_vcc_ua data_vdd_ua div_vdd_ua demux_vdd_ua
.endc
.end
