slicer offset against trim code
.param period=195.3125p
.param clock_low={vcc-1.075} clock_high={vcc-0.825}

* supplies and bias
Vcc vcc 0 {vcc}
Vcc_dut vcc_dut 0 {vcc}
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

* DC input at the data common mode, 50 ohm a side
Vinp drive_p 0 {vcc-0.125}
Vinn drive_n 0 {vcc-0.125}
Rinp drive_p inp 50
Rinn drive_n inn 50

* codes: trim set below, dlev 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0

Xdut inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 0 0 0 0 0 0 qp qn vcc_dut vdd 0 vb_odd slicer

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
op
let vcc_value = v(vcc)
let vdd_value = v(vdd)
setplot const
let common = op1.vcc_value - 0.125
let high = op1.vdd_value
destroy all

foreach code 0 31 32 63
  setplot const
  let value = $code
  foreach bit 0 1 2 3 4 5
    let level = floor(value / 2^$bit) - 2 * floor(value / 2^($bit + 1))
    alter vtrim$bit dc = high * level
  end

* threshold: the preamp's balance point from two operating points, then a
* bisection of the decision within 4 mV of it, one decision a transient of three cycles
  let guess = 1.5 * (value - 32)
  alter vinp dc = common + guess / 2000
  alter vinn dc = common - guess / 2000
  op
  let first = v(xdut.xcore.amp_p) - v(xdut.xcore.amp_n)
  setplot const
  let first = op1.first
  destroy all
  alter vinp dc = common + (guess + 2) / 2000
  alter vinn dc = common - (guess + 2) / 2000
  op
  let second = v(xdut.xcore.amp_p) - v(xdut.xcore.amp_n)
  setplot const
  let guess = guess - 2 * first / (op1.second - first)
  destroy all
  let low_mv = guess - 4
  let high_mv = guess + 4
  repeat 8
    setplot const
    let trial = (low_mv + high_mv) / 2000
    alter vinp dc = common + trial / 2
    alter vinn dc = common - trial / 2
    tran 2p 660p
    let last = length(time) - 1
    let decision = v(qp)[last] - v(qn)[last]
    if decision > 0
      setplot const
      let high_mv = (low_mv + high_mv) / 2
    else
      setplot const
      let low_mv = (low_mv + high_mv) / 2
    end
    destroy all
  end
  setplot const
  let threshold = (low_mv + high_mv) / 2

  echo "offset_trim{$code}_mv = $&threshold"
  if value = 0
    let bottom = threshold
  end
  if value = 32
    let nominal = threshold
  end
  if value = 63
    let top = threshold
  end
end

let lsb = (top - bottom) / 63
echo "offset_nominal_mv = $&nominal"
echo "trim_lsb_mv = $&lsb"
.endc
.end
