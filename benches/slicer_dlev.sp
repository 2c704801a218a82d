slicer threshold and preamp gain over dlev codes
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

* codes: trim 32, dlev set below
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vdlev0 dlev0 0 0
Vdlev1 dlev1 0 0
Vdlev2 dlev2 0 0
Vdlev3 dlev3 0 0
Vdlev4 dlev4 0 0
Vdlev5 dlev5 0 0

Xdut inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 qp qn vcc_dut vdd 0 vb_odd slicer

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

foreach code 0 8 16 32 48 63
  setplot const
  let value = $code
  foreach bit 0 1 2 3 4 5
    let level = floor(value / 2^$bit) - 2 * floor(value / 2^($bit + 1))
    alter vdlev$bit dc = high * level
  end

* threshold: the preamp's balance point from two operating points, then a
* bisection of the decision within 4 mV of it, one decision a transient of three cycles
  let guess = 5 * value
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

* preamp gain at the threshold, from operating points 1 mV either side
  alter vinp dc = common + (threshold + 1) / 2000
  alter vinn dc = common - (threshold + 1) / 2000
  op
  let above = v(xdut.xcore.amp_p) - v(xdut.xcore.amp_n)
  let supply = -1000 * i(vcc_dut)
  setplot const
  let above = op1.above
  let supply = op1.supply
  destroy all
  alter vinp dc = common + (threshold - 1) / 2000
  alter vinn dc = common - (threshold - 1) / 2000
  op
  let below = v(xdut.xcore.amp_p) - v(xdut.xcore.amp_n)
  setplot const
  let gain = (above - op1.below) / 0.002
  destroy all

  echo "threshold_mv_code$code = $&threshold"
  echo "gain_code$code = $&gain"
  echo "vcc_ma_code$code = $&supply"
end
.endc
.end
