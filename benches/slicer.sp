slicer offset before and after the trim search, one mismatch sample
.param period=195.3125p
.param clock_low={vcc-1.075} clock_high={vcc-0.825}

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* 5.12 GHz clock, 50 ohm, 25 ps edges, ckp rising at 100 ps + k period
Vckp clock_p 0 PULSE({clock_low} {clock_high} 100p 25p 25p {period/2-25p} {period})
Vckn clock_n 0 PULSE({clock_high} {clock_low} 100p 25p 25p {period/2-25p} {period})
Rckp clock_p ckp 50
Rckn clock_n ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire

* bisection in one transient
* After each edge k from 1 to 8 the slicer's output is integrated on Csum through a pulse
* of area 2^-k, 60 to 90 ps after the edge, so the input moves half the last step towards
* the threshold and settles for 100 ps before the next edge. Edge 0 is left out because
* it comes straight after the operating point.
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

* trim code
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
Vcode code 0 32
Btrim0 trim0 0 V = {vdd} * bit(v(code), 1)
Btrim1 trim1 0 V = {vdd} * bit(v(code), 2)
Btrim2 trim2 0 V = {vdd} * bit(v(code), 4)
Btrim3 trim3 0 V = {vdd} * bit(v(code), 8)
Btrim4 trim4 0 V = {vdd} * bit(v(code), 16)
Btrim5 trim5 0 V = {vdd} * bit(v(code), 32)

* input at the data common mode, 50 ohm a side
Vcm cm 0 {vcc-0.125}
Bdiff diff 0 V = v(centre) + v(sum)
Binp drive_p 0 V = v(cm) + v(diff) / 2
Binn drive_n 0 V = v(cm) - v(diff) / 2
Rinp drive_p inp 50
Rinn drive_n inn 50

Xdut inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 0 0 0 0 0 0 qp qn vcc vdd 0 vb_odd slicer

* next stage: a demux latch data pair, npn13G2 Nx=2
Xload_p load_n qp load_tail 0 npn13G2 Nx=2
Xload_n load_p qn load_tail 0 npn13G2 Nx=2
Rload_p vcc load_p 500
Rload_n vcc load_n 500
Xload_tail load_tail vb_dmx load_sink 0 npn13G2 Nx=2
Xload_sink load_sink 0 0 rppd w=4e-6 l=4.4e-6
Cw_qp qp 0 10f ; wire
Cw_qn qn 0 10f ; wire

* A 1 Tohm shunt on every node. Without it about one operating point in ten failed
* at ff with the bias block on vb_odd (NaN in the HBT thermal nodes).
.option rshunt=1e12

.control
* trim search on clocked thresholds
* Every analysis is a transient, because the bias block's start holds act only on a
* transient's operating point: DC sweeps and operating points of this deck failed in up
* to six samples of twenty at ff and ss_cold. The search emulates the logic's successive
* approximation, which ends on the highest code whose threshold lies below zero input:
* from the threshold at code 32 it predicts that code with a 1.4 mV step, measures it, and
* moves on with the step measured between the last two codes until the code's threshold
* is below zero and the next code's, predicted, is not. The first search starts at zero
* input, as the slicer's input sits on average in the lane.
let codes = vector(6) * 0
let thresholds = vector(6) * 0
let trim_code = 32
let centre = 0
let span = 24e-3
let stop = 1758e-12
let step = 1.4e-3
let searches = 0
let done = 0
while done = 0
  alter vcode dc = trim_code

* one clocked threshold, a bisection inside one transient
* A search whose operating point sits some way from the threshold shifts it by about 7 %
* of the distance through the preamp's self-heating, so each search after the first starts
* from the prediction. One that ends at the edge of its span is run again from there, four
* times wider.
  let attempt = 0
  let again = 1
  while again = 1
    alter vcentre dc = centre
    alter vspan dc = span
    tran 4p $&stop
    let last = length(time) - 1
    let moved = v(sum)[last]
    let finish = v(diff)[last]
    setplot const
    let moved = tran1.moved
    let centre = tran1.finish
    destroy all
    let attempt = attempt + 1
    let again = 0
    if abs(moved) > 0.97 * span
      if attempt > 2
        echo "Error: no threshold within the widest span"
      else
        let again = 1
        let span = 4 * span
      end
    end
  end
  let codes[searches] = trim_code
  let thresholds[searches] = centre
  if searches > 0
    let measured = (centre - thresholds[searches - 1]) / (trim_code - codes[searches - 1])
    if measured > 0.7e-3
      if measured < 2.8e-3
        let step = measured
      end
    end
  end
  let searches = searches + 1

* next code
* A neighbour already measured on the other side of zero ends the search, since the
* threshold at one code can move by up to 2 mV from one search to the next.
  let next = trim_code + ceil(-centre / step) - 1
  if centre < 0
    if centre + step >= 0
      let done = 1
    end
  end
  let other = 0
  while other < searches - 1
    if centre < 0
      if codes[other] = trim_code + 1
        if thresholds[other] >= 0
          let done = 1
        end
      end
    else
      if codes[other] = trim_code - 1
        if thresholds[other] < 0
          let done = 1
          let trim_code = codes[other]
          let centre = thresholds[other]
        end
      end
    end
    let other = other + 1
  end
  if trim_code = 63
    if centre < 0
      let done = 1
    end
  end
  if trim_code = 0
    if centre >= 0
      let done = 1
    end
  end
  if done = 0
    if searches = 6
      echo "Error: the trim search found no code in six searches"
      let done = 1
    end
    let trim_code = next
    if next < 0
      let trim_code = 0
    end
    if next > 63
      let trim_code = 63
    end
    let centre = thresholds[searches - 1] + step * (trim_code - codes[searches - 1])
    let span = 3e-3
    let stop = 1563e-12
  end
end

let offset_untrimmed_mv = 1000 * thresholds[0]
let offset_trimmed_mv = 1000 * abs(centre)
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_code = $&trim_code"
echo "searches = $&searches"
.endc
.end
