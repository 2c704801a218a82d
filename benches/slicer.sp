slicer offset through the front end, trimmed on the calibration pair, one mismatch sample
.param period=195.3125p
.param clock_low={vcc-1.075} clock_high={vcc-0.825}

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* bench transmitter, 50 ohm a side
* The script writes transmitter.inc (Vpattern, a PRBS7 stretch at 1.6 V open-circuit
* differential that holds its long-run mean until the first bit). The channel is left out,
* so the pads see the transmitter's own 25 ps edges, the most that the idle input pair can
* pass on while the slicers are trimmed. The board capacitors are left out as well, because
* at 100 nF they took three times the Newton iterations in every time step. In their place the
* source rides on the termination's own tap, so the pads rest where the board capacitors
* leave them in the lane and no DC current flows through the termination.
.include transmitter.inc
Vlive live 0 1
Btxp txp_s 0 V = v(xterm.tap) + v(live) * v(pattern) / 2
Btxn txn_s 0 V = v(xterm.tap) - v(live) * v(pattern) / 2
Rtxp txp_s padp 50
Rtxn txn_s padn 50

* front end as in rx_lane
Vcal cal 0 1
Bcal cal_en 0 V = {vdd} * v(cal)
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn fp fn cal_en vcc vdd 0 vb_ctle ctle
Cw_fp fp 0 10f ; wire to three slicers
Cw_fn fn 0 10f ; wire to three slicers

* 5.12 GHz clock, 50 ohm, 25 ps edges, ckp rising at 100 ps + k period
Vckp clock_p 0 PULSE({clock_low} {clock_high} 100p 25p 25p {period/2-25p} {period})
Vckn clock_n 0 PULSE({clock_high} {clock_low} 100p 25p 25p {period/2-25p} {period})
Rckp clock_p ckp 50
Rckn clock_n ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire

* The even data and error slicers on fp and fn are left out, which halves the CPU time.
* Their inputs would only add load to the CTLE's output.

* bisection in one transient
* After each edge k from 1 the slicer's output is integrated on Csum through a pulse of
* area 2^-k, 60 to 90 ps after the edge, so the input moves half the last step towards
* the threshold and settles for 100 ps before the next edge. Edge 0 is left out because
* it comes straight after the operating point. Each search stops after the last edge it
* needs (edges).
Vcentre centre 0 0
Vspan span 0 0
Vwindow window 0 PWL(0 0
+ {100p+1*period+60p} 0 {100p+1*period+65p} 0.5 {100p+1*period+85p} 0.5 {100p+1*period+90p} 0
+ {100p+2*period+60p} 0 {100p+2*period+65p} 0.25 {100p+2*period+85p} 0.25 {100p+2*period+90p} 0
+ {100p+3*period+60p} 0 {100p+3*period+65p} 0.125 {100p+3*period+85p} 0.125 {100p+3*period+90p} 0
+ {100p+4*period+60p} 0 {100p+4*period+65p} 0.0625 {100p+4*period+85p} 0.0625 {100p+4*period+90p} 0
+ {100p+5*period+60p} 0 {100p+5*period+65p} 0.03125 {100p+5*period+85p} 0.03125 {100p+5*period+90p} 0
+ {100p+6*period+60p} 0 {100p+6*period+65p} 0.015625 {100p+6*period+85p} 0.015625 {100p+6*period+90p} 0
+ {100p+7*period+60p} 0 {100p+7*period+65p} 0.0078125 {100p+7*period+85p} 0.0078125 {100p+7*period+90p} 0
+ {100p+8*period+60p} 0 {100p+8*period+65p} 0.00390625 {100p+8*period+85p} 0.00390625 {100p+8*period+90p} 0)
Csum sum 0 25p
Bsum 0 sum I = -v(span) * v(window) * tanh((v(qp) - v(qn)) / 0.02)
Bdiff diff 0 V = v(centre) + v(sum)

* trim code
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
Vcode code 0 32
Btrim0 trim0 0 V = {vdd} * bit(v(code), 1)
Btrim1 trim1 0 V = {vdd} * bit(v(code), 2)
Btrim2 trim2 0 V = {vdd} * bit(v(code), 4)
Btrim3 trim3 0 V = {vdd} * bit(v(code), 8)
Btrim4 trim4 0 V = {vdd} * bit(v(code), 16)
Btrim5 trim5 0 V = {vdd} * bit(v(code), 32)

* slicer under test, the odd slicer, with the search's input in series with each line
Bshift_p slicer_p fp V = v(diff) / 2
Bshift_n slicer_n fn V = -v(diff) / 2
Xdut slicer_p slicer_n ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 0 0 0 0 0 0 qp qn vcc vdd 0 vb_odd slicer

* next stage: a demux latch data pair, npn13G2 Nx=2
Xload_p load_n qp load_tail 0 npn13G2 Nx=2
Xload_n load_p qn load_tail 0 npn13G2 Nx=2
Rload_p vcc load_p 500
Rload_n vcc load_n 500
Xload_tail load_tail vb_dmx load_sink 0 npn13G2 Nx=2
Xload_sink load_sink 0 0 rppd w=4e-6 l=4.4e-6
Cw_qp qp 0 10f ; wire
Cw_qn qn 0 10f ; wire

* A 1 Gohm shunt on every node. With 1 Tohm the operating point with cal_en high failed
* in 5 of 20 samples at tt, the bias block held or not (NaN in the HBT thermal nodes).
.option rshunt=1e9

.control
* Every analysis is a transient, because the bias block's start holds act only on a
* transient's operating point: DC sweeps and operating points of the slicer deck failed
* in up to six samples of twenty at ff and ss_cold. The select lines charge through
* 100 kohm for about 20 ns, so cal_en changes only between transients, and each
* transient starts from its own operating point.

* trim search with cal_en high and data at the pads
* The search emulates the logic's successive approximation, which ends on the highest
* code whose threshold lies below zero input: from the threshold at code 32 it predicts
* that code with a 2.0 mV step and measures it. Each threshold is the input added in
* series at the slicer, so it is already referred to the slicer input. The first search
* starts at zero input, as the slicer's input sits on average in the lane.
let codes = vector(2) * 0
let thresholds = vector(2) * 0
let trim_code = 32
let centre = 0
let span = 24e-3
let edges = 5
let step = 2.0e-3
let searches = 0
let calibrating = 1
let checks = 0
let cal_rest = 0
let data_rest = 0
let leak = 0
let rest_ripple = 0
let offset_cal = 0
let offset_data = 0
let done = 0
while done = 0
  alter vcode dc = trim_code

* one clocked threshold, a bisection inside one transient
* A search whose operating point sits some way from the threshold shifts it by about 7 %
* of the distance through the preamp's self-heating, so each search after the first starts
* from the prediction. One that ends at the edge of its span is run again from there, four
* times wider.
  let stop = 100e-12 + edges * 195.3125e-12 + 96e-12
  let attempt = 0
  let again = 1
  while again = 1
    alter vcentre dc = centre
    alter vspan dc = span
    tran 4p $&stop
    let last = length(time) - 1
    let moved = v(sum)[last]
    let finish = v(diff)[last]
    let front_rest = v(fp)[0] - v(fn)[0]
    let front = v(fp) - v(fn)
    meas tran front_high max front from=250p to=$&stop
    meas tran front_low min front from=250p to=$&stop
    let front_ripple = front_high - front_low
    setplot const
    let moved = tran1.moved
    let centre = tran1.finish
    let front_rest = tran1.front_rest
    let front_ripple = tran1.front_ripple
    destroy all
    let attempt = attempt + 1
    let again = 0
    if abs(moved) > (1 - 1.5 * 2^(-edges)) * span
      if attempt > 2
        echo "Error: no threshold within the widest span"
      else
        let again = 1
        let span = 4 * span
      end
    end
  end

* offset on the data pair with the trimmed code
* The first check starts where the threshold was with cal_en high. Where the two CTLE
* pairs differ by more than 3 mV, it is run again from its own result, so that
* self-heating moves the threshold by 0.2 mV at most.
  if calibrating = 0
    let data_rest = front_rest
    let rest_ripple = front_ripple
    let offset_data = centre
    let checks = checks + 1
    let done = 1
    if checks = 1
      if abs(centre - offset_cal) > 3e-3
        let done = 0
        let span = 3e-3
        let edges = 5
      end
    end
  end

  if calibrating = 1
    let cal_rest = front_rest
    if front_ripple > leak
      let leak = front_ripple
    end
    let codes[searches] = trim_code
    let thresholds[searches] = centre
    if searches > 0
      let measured = (centre - thresholds[searches - 1]) / (trim_code - codes[searches - 1])
      if measured > 1.0e-3
        if measured < 4.0e-3
          let step = measured
        end
      end
    end
    echo "search at code $&trim_code: $&centre V"
    let searches = searches + 1

* next code
* A neighbour already measured on the other side of zero ends the search, since the
* threshold at one code can move by up to 2 mV from one search to the next, and with
* data at the pads by the leak's ripple as well.
    let next = trim_code + ceil(-centre / step) - 1
    let found = 0
    if centre < 0
      if centre + step >= 0
        let found = 1
      end
    end
    let other = 0
    while other < searches - 1
      if centre < 0
        if codes[other] = trim_code + 1
          if thresholds[other] >= 0
            let found = 1
          end
        end
      else
        if codes[other] = trim_code - 1
          if thresholds[other] < 0
            let found = 1
            let trim_code = codes[other]
            let centre = thresholds[other]
          end
        end
      end
      let other = other + 1
    end
    if trim_code = 63
      if centre < 0
        let found = 1
      end
    end
    if trim_code = 0
      if centre >= 0
        let found = 1
      end
    end

* With data at the pads a clocked threshold carries the leak's ripple at the few edges
* that decide it, which a third code measured would not average out. The search therefore
* stops after two codes, on the code predicted from the second.
    if found = 0
      if searches = 2
        let found = 1
        let trim_code = next
        if next < 0
          let trim_code = 0
        end
        if next > 63
          let trim_code = 63
        end
        let centre = thresholds[1] + step * (trim_code - codes[1])
      end
    end

* With the code found, the pads go to rest and cal_en low.
    if found = 1
      let calibrating = 0
      let offset_cal = centre
      alter vcal dc = 0
      alter vlive dc = 0
      let span = 12e-3
      let edges = 6
    else
      let trim_code = next
      if next < 0
        let trim_code = 0
      end
      if next > 63
        let trim_code = 63
      end
      let centre = thresholds[searches - 1] + step * (trim_code - codes[searches - 1])
      let span = 3e-3
      let edges = 4
    end
  end
end

let offset_untrimmed_mv = 1000 * thresholds[0]
let offset_trimmed_mv = 1000 * abs(offset_data)
let offset_cal_mv = 1000 * offset_cal
let offset_data_mv = 1000 * offset_data
let cal_difference_mv = 1000 * (cal_rest - data_rest)
let leak_mv = 1000 * leak
let rest_ripple_mv = 1000 * rest_ripple
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "offset_cal_mv = $&offset_cal_mv"
echo "offset_data_mv = $&offset_data_mv"
echo "cal_difference_mv = $&cal_difference_mv"
echo "leak_mv = $&leak_mv"
echo "rest_ripple_mv = $&rest_ripple_mv"
echo "trim_code = $&trim_code"
echo "searches = $&searches"
echo "checks = $&checks"
.endc
.end
