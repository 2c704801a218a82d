slicer figures for the lane model: offset, trim and threshold steps, aperture
.param period=195.3125p
.param clock_low={vcc-1.075} clock_high={vcc-0.825}

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* Where ngspice's own search fails (ss_cold, ff), nyanza.slicer_model holds every net of the bias
* block for the operating point only, at the block's own operating point with each line loaded
* as in this deck. Holds from the unloaded block leave each line driver's gate short of its
* load, so the lines sag after release.
.include slicer_model_start.inc

* 5.12 GHz clock, 50 ohm, 25 ps edges, ckp rising at 100 ps + k period
Vckp clock_p 0 PULSE({clock_low} {clock_high} 100p 25p 25p {period/2-25p} {period})
Vckn clock_n 0 PULSE({clock_high} {clock_low} 100p 25p 25p {period/2-25p} {period})
Rckp clock_p ckp 50
Rckn clock_n ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire

* two bisections in one transient
* The slicer's threshold depends on its last decision, so one search (down) takes every
* decision just after a decision forced high and the other (up) just after one forced low.
* Their mean is the threshold for random data. Each step takes four edges: forced high,
* down, forced low, up. After each searching edge of step k from 1 to 4 the slicer's output
* is integrated on that search's capacitor through a pulse of area 2^-k, 60 to 90 ps after
* the edge, so the input moves half the last step towards the threshold and settles for
* 100 ps before the next edge. Edge 0 is left out because it comes straight after the
* operating point.
* Each search starts half the last setting's band (vspread) from the centre, because the
* band reached 2.7 mV at ss_cold and hardly moves with the codes. The offset comes in after
* edge 0 so that the operating point, and with it the self-heating, sits at the centre.
Vcentre centre 0 0
Vspan span 0 0
Vkick kick 0 0
Vspread spread 0 0
Vstarted started 0 PWL(0 0 160p 0 190p 1)
Vwindow_down window_down 0 PWL(0 0
+ {100p+2*period+60p} 0 {100p+2*period+65p} 0.5 {100p+2*period+85p} 0.5 {100p+2*period+90p} 0
+ {100p+6*period+60p} 0 {100p+6*period+65p} 0.25 {100p+6*period+85p} 0.25 {100p+6*period+90p} 0
+ {100p+10*period+60p} 0 {100p+10*period+65p} 0.125 {100p+10*period+85p} 0.125 {100p+10*period+90p} 0
+ {100p+14*period+60p} 0 {100p+14*period+65p} 0.0625 {100p+14*period+85p} 0.0625 {100p+14*period+90p} 0)
Vwindow_up window_up 0 PWL(0 0
+ {100p+4*period+60p} 0 {100p+4*period+65p} 0.5 {100p+4*period+85p} 0.5 {100p+4*period+90p} 0
+ {100p+8*period+60p} 0 {100p+8*period+65p} 0.25 {100p+8*period+85p} 0.25 {100p+8*period+90p} 0
+ {100p+12*period+60p} 0 {100p+12*period+65p} 0.125 {100p+12*period+85p} 0.125 {100p+12*period+90p} 0
+ {100p+16*period+60p} 0 {100p+16*period+65p} 0.0625 {100p+16*period+85p} 0.0625 {100p+16*period+90p} 0)
Vforce_high force_high 0 PULSE(0 1 160p 30p 30p {period-30p} {4*period})
Vforce_low force_low 0 PULSE(0 1 {160p+2*period} 30p 30p {period-30p} {4*period})
Vfollow_down follow_down 0 PULSE(1 0 {160p+2*period} 30p 30p {2*period-30p} {4*period})
Csum_down sum_down 0 25p
Csum_up sum_up 0 25p
* vpick 1 follows the data slicer, 0 the error slicer
Vpick pick 0 1
Bdecision decision 0 V = tanh((v(pick) * (v(dp) - v(dn)) + (1 - v(pick)) * (v(ep) - v(en))) / 0.02)
Bsum_down 0 sum_down I = -v(span) * v(window_down) * v(decision)
Bsum_up 0 sum_up I = -v(span) * v(window_up) * v(decision)

* input at the data common mode, 50 ohm a side, with a step for the aperture
Vedge edge 0 PULSE(0 0 0 25p 25p 10n 20n)
Vcm cm 0 {vcc-0.125}
Bdiff diff 0 V = v(centre) + v(follow_down) * (v(sum_down) - v(started) * v(spread))
+ + (1 - v(follow_down)) * (v(sum_up) + v(started) * v(spread))
+ + v(kick) * (v(force_high) - v(force_low)) + v(edge)
Binp drive_p 0 V = v(cm) + v(diff) / 2
Binn drive_n 0 V = v(cm) - v(diff) / 2
Rinp drive_p inp 50
Rinn drive_n inn 50

* trim and threshold codes
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
Vtrim trim_code 0 32
Vdlev dlev_code 0 0
Btrim0 trim0 0 V = {vdd} * bit(v(trim_code), 1)
Btrim1 trim1 0 V = {vdd} * bit(v(trim_code), 2)
Btrim2 trim2 0 V = {vdd} * bit(v(trim_code), 4)
Btrim3 trim3 0 V = {vdd} * bit(v(trim_code), 8)
Btrim4 trim4 0 V = {vdd} * bit(v(trim_code), 16)
Btrim5 trim5 0 V = {vdd} * bit(v(trim_code), 32)
Bdlev0 dlev0 0 V = {vdd} * bit(v(dlev_code), 1)
Bdlev1 dlev1 0 V = {vdd} * bit(v(dlev_code), 2)
Bdlev2 dlev2 0 V = {vdd} * bit(v(dlev_code), 4)
Bdlev3 dlev3 0 V = {vdd} * bit(v(dlev_code), 8)
Bdlev4 dlev4 0 V = {vdd} * bit(v(dlev_code), 16)
Bdlev5 dlev5 0 V = {vdd} * bit(v(dlev_code), 32)

Vtrim_error trim_error_code 0 32
Btrim_error0 trim_error0 0 V = {vdd} * bit(v(trim_error_code), 1)
Btrim_error1 trim_error1 0 V = {vdd} * bit(v(trim_error_code), 2)
Btrim_error2 trim_error2 0 V = {vdd} * bit(v(trim_error_code), 4)
Btrim_error3 trim_error3 0 V = {vdd} * bit(v(trim_error_code), 8)
Btrim_error4 trim_error4 0 V = {vdd} * bit(v(trim_error_code), 16)
Btrim_error5 trim_error5 0 V = {vdd} * bit(v(trim_error_code), 32)

Xdut inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5
+ trim_error0 trim_error1 trim_error2 trim_error3 trim_error4 trim_error5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ dp dn ep en vcc vdd 0 vb_pair slicer_pair

* next stage on each slicer: a demux latch data pair, npn13G2 Nx=2
.subckt latch_load qp qn vcc vss vb
Xload_p load_n qp load_tail vss npn13G2 Nx=2
Xload_n load_p qn load_tail vss npn13G2 Nx=2
Rload_p vcc load_p 500
Rload_n vcc load_n 500
Xload_tail load_tail vb load_sink vss npn13G2 Nx=2
Xload_sink load_sink vss vss rppd w=4e-6 l=4.4e-6
Cw_qp qp vss 10f ; wire
Cw_qn qn vss 10f ; wire
.ends latch_load
Xload_data dp dn vcc 0 vb_dmx latch_load
Xload_error ep en vcc 0 vb_dmx latch_load

* the odd slicer, not drawn, on the same clock with an input of its own, for its own aperture
Vedge_odd edge_odd 0 PULSE(0 0 0 25p 25p 10n 20n)
Bodd_p drive_odd_p 0 V = v(cm) + v(edge_odd) / 2
Bodd_n drive_odd_n 0 V = v(cm) - v(edge_odd) / 2
Rodd_p drive_odd_p odd_inp 50
Rodd_n drive_odd_n odd_inn 50
Xodd odd_inp odd_inn ckp ckn 0 0 0 0 0 vdd 0 0 0 0 0 0 odd_p odd_n vcc vdd 0 vb_odd slicer
Xload_odd odd_p odd_n vcc 0 vb_dmx latch_load

* A 1 Tohm shunt on every node. Without it about one operating point in ten failed
* at ff with the bias block on vb_odd (NaN in the HBT thermal nodes).
.option rshunt=1e12

.control
* clocked thresholds: the data slicer at trim 32, 0 and 63, then the error slicer at
* dlev 63 and trim 32
* The error slicer's threshold at dlev 0 read 0.06 mV from the data slicer's at tt, so the
* dlev step is taken from the data slicer's.
* Every analysis is a transient, because the bias block's start holds act only on a
* transient's operating point. A search whose operating point sits some way from the
* threshold shifts it by about 7 % of the distance through the preamp's self-heating,
* so a rough guess gets a coarse search first and the fine search starts where that ended.
let trim_codes = vector(4) * 0 + 32
let dlev_codes = vector(4) * 0
let picks = vector(4) * 0
let thresholds = vector(4) * 0
let bands = vector(4) * 0
let spread = 0
alter vkick dc = 10e-3
let trim_codes[1] = 0
let trim_codes[2] = 63
let dlev_codes[3] = 63
let picks[0] = 1
let picks[1] = 1
let picks[2] = 1
let setting = 0
while setting < 4
  setplot const
  alter vtrim dc = trim_codes[setting]
  alter vdlev dc = dlev_codes[setting]
  alter vpick dc = picks[setting]

* starting points
* A trim code moves the threshold by 1.78 to 2.21 mV over the corners. The threshold cell
* carries about 2.5 times the trim cell's current.
  let coarse = 0
  if setting = 0
    let centre = 0
  end
  if setting = 1
    let centre = thresholds[0] - 64e-3
    let coarse = 16e-3
  end
  if setting = 2
    let centre = thresholds[0] + (thresholds[0] - thresholds[1]) * 31 / 32
  end
  if setting = 3
    let centre = thresholds[0] + 2.52 * (thresholds[2] - thresholds[1])
    let coarse = 16e-3
  end

* searches, four decisions each way, or three in a coarse search
* A search that ends at the edge of its span is run again from there, four times wider.
  foreach pass 0 1
    setplot const
    if $pass = 0
      let span = coarse
      let reach = 0.875
    else
      let span = 3e-3
      let reach = 0.9375
    end
    let attempt = 0
    let again = 0
    if span > 0
      let again = 1
    end
    while again = 1
      alter vcentre dc = centre
      alter vspan dc = span
      alter vspread dc = spread
      if $pass = 0
        tran 4p 2540p
      else
        tran 4p 3320p
      end
      let last = length(time) - 1
      let moved = (abs(v(sum_down)[last]) + abs(v(sum_up)[last]) + abs(abs(v(sum_down)[last]) - abs(v(sum_up)[last]))) / 2
      let finish = v(centre)[last] + (v(sum_down)[last] + v(sum_up)[last]) / 2
      let band = v(sum_up)[last] - v(sum_down)[last] + 2 * v(spread)[last]
      setplot const
      let moved = tran1.moved
      let centre = tran1.finish
      let band = tran1.band
      destroy all
      let attempt = attempt + 1
      let again = 0
      if moved > 0.97 * reach * span
        if attempt > 2
          echo "Error: no threshold within the widest span"
        else
          let again = 1
          let span = 4 * span
        end
      end
    end
  end
  let thresholds[setting] = centre
  let bands[setting] = band
  let spread = band / 2
  let setting = setting + 1
end
alter vcentre dc = 0
alter vspan dc = 0
alter vkick dc = 0
alter vspread dc = 0
alter vtrim dc = 32
alter vdlev dc = 0
alter vpick dc = 1

let offset_nominal_mv = 1000 * thresholds[0]
let offset_trim0_mv = 1000 * thresholds[1]
let offset_trim63_mv = 1000 * thresholds[2]
let threshold_dlev63_mv = 1000 * thresholds[3]
let trim_lsb_mv = (offset_trim63_mv - offset_trim0_mv) / 63
let dlev_lsb_mv = (threshold_dlev63_mv - offset_nominal_mv) / 63
let band_nominal_mv = 1000 * bands[0]
let band_trim0_mv = 1000 * bands[1]
let band_trim63_mv = 1000 * bands[2]
let band_dlev63_mv = 1000 * bands[3]

* aperture: a 20 mV step centred at a delay from the ckp edge at 100 ps + 2 periods,
* bisected on whether the edge sampled it, for the data slicer and the odd one at once
let early = -60e-12
let late = 60e-12
let found_early = 0
let found_late = 0
let odd_early = -60e-12
let odd_late = 60e-12
let odd_found_early = 0
let odd_found_late = 0
repeat 8
  let trial = (early + late) / 2
  let odd_trial = (odd_early + odd_late) / 2
  let start = 100e-12 + 2 * 195.3125e-12 + trial - 12.5e-12
  let odd_start = 100e-12 + 2 * 195.3125e-12 + odd_trial - 12.5e-12
  alter @vedge[pulse] = [ -0.01 0.01 $&start 25e-12 25e-12 10e-9 20e-9 ]
  alter @vedge_odd[pulse] = [ -0.01 0.01 $&odd_start 25e-12 25e-12 10e-9 20e-9 ]
  tran 1p 680p
  let output = v(dp) - v(dn)
  let odd_output = v(odd_p) - v(odd_n)
  meas tran held find output at=675e-12
  meas tran odd_held find odd_output at=675e-12
  let clock = v(ckp) - v(ckn)
  let input = v(inp) - v(inn)
  let odd_input = v(odd_inp) - v(odd_inn)
  meas tran clock_edge when clock=0 rise=3
  meas tran input_edge when input=0 rise=1
  meas tran odd_input_edge when odd_input=0 rise=1
  setplot const
  if tran1.held > 0
    let early = trial
    let found_early = 1
  else
    let late = trial
    let found_late = 1
  end
  if tran1.odd_held > 0
    let odd_early = odd_trial
    let odd_found_early = 1
  else
    let odd_late = odd_trial
    let odd_found_late = 1
  end
  let crossing = tran1.input_edge - tran1.clock_edge - trial
  let odd_crossing = tran1.odd_input_edge - tran1.clock_edge - odd_trial
  destroy all
end
if found_early + found_late + odd_found_early + odd_found_late < 4
  echo "Error: the sampling instant lies outside 60 ps of the clock edge"
end

* sampling instant against the ckp crossing, both read at the slicer's pins
let aperture_ps = 1e12 * ((early + late) / 2 + crossing)
let aperture_odd_ps = 1e12 * ((odd_early + odd_late) / 2 + odd_crossing)

echo "offset_nominal_mv = $&offset_nominal_mv"
echo "offset_trim0_mv = $&offset_trim0_mv"
echo "offset_trim63_mv = $&offset_trim63_mv"
echo "threshold_dlev63_mv = $&threshold_dlev63_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "dlev_lsb_mv = $&dlev_lsb_mv"
echo "aperture_ps = $&aperture_ps"
echo "aperture_odd_ps = $&aperture_odd_ps"
echo "band_nominal_mv = $&band_nominal_mv"
echo "band_trim0_mv = $&band_trim0_mv"
echo "band_trim63_mv = $&band_trim63_mv"
echo "band_dlev63_mv = $&band_dlev63_mv"
.endc
.end
