slicer resolution, aperture and clock-to-output delay at 5.12 GHz
.param period=195.3125p
.param clock_low={vcc-1.075} clock_high={vcc-0.825}
.param amplitude=0.01 step_delay=0 pattern=1

* supplies and bias
Vcc vcc 0 {vcc}
Vcc_dut vcc_dut 0 {vcc}
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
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

* input, 50 ohm a side, 25 ps edges
* Pattern 1 alternates each clock cycle with its edges on ckp falling. Pattern 0 is one
* rising step, centred step_delay after the ckp edge at 100 ps + 2 periods.
Vinp drive_p 0 PULSE({vcc-0.125-amplitude/2} {vcc-0.125+amplitude/2} {pattern ? 100p+period/2-12.5p : 100p+2*period+step_delay-12.5p} 25p 25p {pattern ? period-25p : 10n} {pattern ? 2*period : 20n})
Vinn drive_n 0 PULSE({vcc-0.125+amplitude/2} {vcc-0.125-amplitude/2} {pattern ? 100p+period/2-12.5p : 100p+2*period+step_delay-12.5p} 25p 25p {pattern ? period-25p : 10n} {pattern ? 2*period : 20n})
Rinp drive_p inp 50
Rinn drive_n inn 50

* codes: trim 32, dlev 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}

Xdut inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 0 0 0 0 0 0 qp qn vcc_dut vdd_dut 0 vb_odd slicer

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
set period = 195.3125e-12
set total_wrong = 0
set swing = 1

* alternating input at 10 mV and 5 mV, 13 decisions each from the third edge on
* The edge at 100 ps + k periods samples 0 for even k and 1 for odd k, and the output
* is read just before the next edge.
foreach millivolts 10 5
  let amplitude = $millivolts / 1000
  alterparam amplitude = $&amplitude
  reset
  tran 1p 3.2n
  let output = v(qp) - v(qn)
  let wrong = 0
  let swing = $swing
  let expected = 0
  let edge = 2
  while edge < 15
    let read_time = 100e-12 + (edge + 1) * $period - 5e-12
    meas tran held find output at=$&read_time
    if expected > 0.5
      if held < 0
        let wrong = wrong + 1
      end
    else
      if held > 0
        let wrong = wrong + 1
      end
    end
    if abs(held) < swing
      let swing = abs(held)
    end
    let expected = 1 - expected
    let edge = edge + 1
  end

  let clock = v(ckp) - v(ckn)
  meas tran clock_edge when clock=0 rise=6
  meas tran output_edge when output=0 cross=1 td=$&clock_edge
  let delay_ps = (output_edge - clock_edge) * 1e12
  meas tran supply avg i(vcc_dut) from=1n to=3.1n
  meas tran logic_supply avg i(vdd_dut) from=1n to=3.1n
  let vcc_ma = -1000 * supply
  let vdd_ma = -1000 * logic_supply
  let total_wrong = $total_wrong + wrong
  echo "decisions_wrong_{$millivolts}mv = $&wrong"
  echo "clock_to_output_ps_{$millivolts}mv = $&delay_ps"
  set total_wrong = "$&total_wrong"
  set swing = "$&swing"
  set vcc_ma = "$&vcc_ma"
  set vdd_ma = "$&vdd_ma"
  destroy all
end
let swing_mv = 1000 * $swing
echo "decisions_wrong = $total_wrong"
echo "output_swing_mv = $&swing_mv"
echo "vcc_ma = $vcc_ma"
echo "vdd_ma = $vdd_ma"

* aperture: bisection on the delay of a 10 mV step against the edge at 100 ps + 2 periods
alterparam pattern = 0
alterparam amplitude = 0.01
let early = -60e-12
let late = 60e-12
repeat 10
  setplot const
  let trial = (early + late) / 2
  alterparam step_delay = $&trial
  reset
  tran 1p 680p
  let output = v(qp) - v(qn)
  meas tran held find output at=675e-12
  if held > 0
    setplot const
    let early = trial
  else
    setplot const
    let late = trial
  end
  destroy all
end

* sampling instant against the ckp crossing, both read at the slicer's pins
setplot const
let trial = (early + late) / 2
alterparam step_delay = $&trial
reset
tran 1p 680p
let clock = v(ckp) - v(ckn)
let input = v(inp) - v(inn)
meas tran clock_edge when clock=0 rise=3
meas tran input_edge when input=0 rise=1
let aperture = (input_edge - clock_edge) * 1e12
echo "aperture_ps = $&aperture"
.endc
.end
