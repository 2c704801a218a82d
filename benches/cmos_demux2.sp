cmos 1:2 demux behind its divider and converters
.param tbit=781.25p tedge=40p t0=3n base=0.7n shift=0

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

* PRBS7 at 1.28 Gb/s, bits 56 to 103, bit n centred on C4 rise n, so it changes as C4 falls
Vdat_cm dat_cm 0 {vcc-0.25}
Vdat_p dat_sp dat_cm PWL(
+ 0p 0.25 6495.625p 0.25 6535.625p 0 7276.875p 0 7316.875p 0.25 8058.125p 0.25
+ 8098.125p 0 11183.125p 0 11223.125p 0.25 13526.875p 0.25 13566.875p 0 15870.625p 0
+ 15910.625p 0.25 16651.875p 0.25 16691.875p 0 18214.375p 0 18254.375p 0.25 18995.625p 0.25
+ 19035.625p 0 20558.125p 0 20598.125p 0.25 22120.625p 0.25 22160.625p 0 22901.875p 0
+ 22941.875p 0.25 24464.375p 0.25 24504.375p 0 25245.625p 0 25285.625p 0.25 26026.875p 0.25
+ 26066.875p 0 26808.125p 0 26848.125p 0.25 28370.625p 0.25 28410.625p 0 29151.875p 0
+ 29191.875p 0.25 32276.875p 0.25 32316.875p 0 33058.125p 0 33098.125p 0.25 34620.625p 0.25
+ 34660.625p 0 36964.375p 0 37004.375p 0.25 38526.875p 0.25 38566.875p 0 39308.125p 0
+ 39348.125p 0.25 ) td={base+shift}
Vdat_n dat_sn dat_cm PWL(
+ 0p 0 6495.625p 0 6535.625p 0.25 7276.875p 0.25 7316.875p 0 8058.125p 0
+ 8098.125p 0.25 11183.125p 0.25 11223.125p 0 13526.875p 0 13566.875p 0.25 15870.625p 0.25
+ 15910.625p 0 16651.875p 0 16691.875p 0.25 18214.375p 0.25 18254.375p 0 18995.625p 0
+ 19035.625p 0.25 20558.125p 0.25 20598.125p 0 22120.625p 0 22160.625p 0.25 22901.875p 0.25
+ 22941.875p 0 24464.375p 0 24504.375p 0.25 25245.625p 0.25 25285.625p 0 26026.875p 0
+ 26066.875p 0.25 26808.125p 0.25 26848.125p 0 28370.625p 0 28410.625p 0.25 29151.875p 0.25
+ 29191.875p 0 32276.875p 0 32316.875p 0.25 33058.125p 0.25 33098.125p 0 34620.625p 0
+ 34660.625p 0.25 36964.375p 0.25 37004.375p 0 38526.875p 0 38566.875p 0.25 39308.125p 0.25
+ 39348.125p 0 ) td={base+shift}
Rdat_p dat_sp dat_p 1.25k
Rdat_n dat_sn dat_n 1.25k
Cw_dat_p dat_p 0 10f ; wire
Cw_dat_n dat_n 0 10f ; wire

* converters; the clock one is crossed so c4 rises on the C4 edge that launches the data
Xc2c_clk ck4_n ck4_p c4 vcc vdd 0 vb_c2c cml2cmos
Xc2c_dat dat_p dat_n d vcc vdd 0 vb_c2c cml2cmos
Cw_c4 c4 0 10f ; wire
Cw_d d 0 10f ; wire

* divider with the clk640 net of twelve demux cells and the logic
Xdiv c4 clk640 clk640_b vdd 0 cmos_div2
Cfanout clk640 0 100f ; clock pins of the other eleven demux cells, 9 fF each
Cw_clk640 clk640 0 60f ; wire and the logic's clock input

* demux under test
Xdmx d clk640 q0 q1 vdd 0 cmos_demux2
Cw_q0 q0 0 8f ; wire and flop input
Cw_q1 q1 0 8f ; wire and flop input

.include analog/cmos_div2.sp
.include analog/cmos_demux2.sp

.control
let tbit = 781.25e-12
let tc = 3.7e-9
let nbits = 48

* run 0 at the nominal timing, runs 1 to 5 move the data later, runs 6 to 10 earlier
set irun = 0
set lo = 0
set hi = 7e-10
while $irun lt 11
  let irun = $irun
  let lo = $lo
  let hi = $hi
  if irun = 6
    let lo = 0
    let hi = 7e-10
  end
  let step = (lo + hi) / 2
  let shift = 0
  let tstop = tc + 48 * tbit
  if irun gt 0
    let shift = step
    let tstop = tc + 20 * tbit
  end
  if irun gt 5
    let shift = -step
  end
  alterparam shift = $&shift
  reset
  tran 20p $&tstop

  compose bits values 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
  let vh = 0.5 * v(vdd)[0]

* converter delay and divider delay give the bit each clk640 edge samples
  meas tran tc4 when v(c4)=$&vh rise=4
  let x = (tc4 - tc + 0.5 * tbit) / tbit
  let tc2c = (x - floor(x)) * tbit
  meas tran tfirst when v(clk640)=$&vh fall=3
  meas tran tc4last when v(c4)=$&vh rise=last to=$&tfirst
  let tdiv = tfirst - tc4last

* q0 and q1 against the bits, read at the next clk640 rise
  let nerr = 0
  let ncmp = 0
  let k = 3
  let kmax = floor((tstop - tbit - 2e-9) / (2 * tbit))
  while k le kmax
    meas tran te when v(clk640)=$&vh fall=$&k
    let n = nint((te - tdiv - tc2c - tc) / tbit + 0.5)
    let ts = te + tbit
    if n ge 1
      if n lt nbits
        meas tran v0 find v(q0) at=$&ts
        meas tran v1 find v(q1) at=$&ts
        let b0 = bits[n - 1]
        let b1 = bits[n]
        let r0 = v0 gt vh
        let r1 = v1 gt vh
        let nerr = nerr + abs(r0 - b0) + abs(r1 - b1)
        let ncmp = ncmp + 2
      end
    end
    let k = k + 1
  end

  if irun = 0
    set demux_errors = "$&nerr"
    set demux_bits = "$&ncmp"
    set c2c_delay = "$&tc2c"
    set div_delay = "$&tdiv"
    meas tran tq when v(q1)=$&vh cross=1 from=$&tc
    meas tran tlaunch when v(clk640)=$&vh fall=last to=$&tq
    let tcq = tq - tlaunch
    set launch_delay = "$&tcq"
  else
    if nerr = 0
      let lo = step
    else
      let hi = step
    end
  end
  if irun = 5
    set setup_ps = "$&lo"
  end
  if irun = 10
    set hold_ps = "$&lo"
  end
  set lo = "$&lo"
  set hi = "$&hi"
  let irun = irun + 1
  set irun = "$&irun"
end

let demux_errors = $demux_errors
let demux_bits = $demux_bits
let setup_margin_ps = $setup_ps * 1e12
let hold_margin_ps = $hold_ps * 1e12
let c2c_delay_ps = $c2c_delay * 1e12
let div_delay_ps = $div_delay * 1e12
let launch_delay_ps = $launch_delay * 1e12
print demux_errors demux_bits setup_margin_ps hold_margin_ps c2c_delay_ps div_delay_ps launch_delay_ps
.endc
.end
