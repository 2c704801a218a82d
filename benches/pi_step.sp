PI code steps through the retiming
.param tper=195.3125p
.param tclk={8*tper}
.param tfirst=100p
.param skew=50p
.param amp=0.4
.csparam vdd={vdd}

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* quadrature 5.12 GHz clocks, 50 ohm a side, 0.8 Vppd open circuit, 20 ps from 10 to 90 %
Bip ip_source 0 V=({amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bin in_source 0 V=({-amp})*tanh(3.5*sin(2*pi*time/({tper})))
Bqp qp_source 0 V=({amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Bqn qn_source 0 V=({-amp})*tanh(3.5*sin(2*pi*(time-({tper/4}))/({tper})))*(time>({tper/4}))
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50

* clk high at t = 0 and falling at tfirst + m tclk, as the lane drives it
Bclk clk 0 V=({vdd/2})*(1-tanh(5*sin(2*pi*(time-({tfirst}))/({tclk}))))

* codes by falling edge m
* 0 and 1: 15 from t = 0, the power-up case
* 2 to 4: 16, 15, 16; 5: 31; 6 to 8: 32, 31, 32
* 9: 95; 10 and 11: 96, 95; 12: 127; 13 and 14: 0, 127
* Code m is launched half a clk period before edge m. In the skewed launches bit k moves
* k skews after the first bit (LSB first, edges 2, 3, 6, 7, 10, 11, 13) or 6 - k skews
* after it (MSB first, edges 4, 8, 14). Without retiming, 31 to 32 LSB first would pass
* through 30, 28, 24, 16, 0 and 32 MSB first through 63.
.param launch1={tfirst+0.5*tclk}
.param launch2={tfirst+1.5*tclk}
.param launch3={tfirst+2.5*tclk}
.param launch4={tfirst+3.5*tclk}
.param launch5={tfirst+4.5*tclk}
.param launch6={tfirst+5.5*tclk}
.param launch7={tfirst+6.5*tclk}
.param launch8={tfirst+7.5*tclk}
.param launch9={tfirst+8.5*tclk}
.param launch10={tfirst+9.5*tclk}
.param launch11={tfirst+10.5*tclk}
.param launch12={tfirst+11.5*tclk}
.param launch13={tfirst+12.5*tclk}
.param launch14={tfirst+13.5*tclk}
Vcode0 code0 0 PWL(0 {vdd}
+ {launch2} {vdd} {launch2+20p} 0
+ {launch3} 0 {launch3+20p} {vdd}
+ {launch4+6*skew} {vdd} {launch4+6*skew+20p} 0
+ {launch5} 0 {launch5+20p} {vdd}
+ {launch6} {vdd} {launch6+20p} 0
+ {launch7} 0 {launch7+20p} {vdd}
+ {launch8+6*skew} {vdd} {launch8+6*skew+20p} 0
+ {launch9} 0 {launch9+20p} {vdd}
+ {launch10} {vdd} {launch10+20p} 0
+ {launch11} 0 {launch11+20p} {vdd}
+ {launch13} {vdd} {launch13+20p} 0
+ {launch14+6*skew} 0 {launch14+6*skew+20p} {vdd})
Vcode1 code1 0 PWL(0 {vdd}
+ {launch2+1*skew} {vdd} {launch2+1*skew+20p} 0
+ {launch3+1*skew} 0 {launch3+1*skew+20p} {vdd}
+ {launch4+5*skew} {vdd} {launch4+5*skew+20p} 0
+ {launch5} 0 {launch5+20p} {vdd}
+ {launch6+1*skew} {vdd} {launch6+1*skew+20p} 0
+ {launch7+1*skew} 0 {launch7+1*skew+20p} {vdd}
+ {launch8+5*skew} {vdd} {launch8+5*skew+20p} 0
+ {launch9} 0 {launch9+20p} {vdd}
+ {launch10+1*skew} {vdd} {launch10+1*skew+20p} 0
+ {launch11+1*skew} 0 {launch11+1*skew+20p} {vdd}
+ {launch13+1*skew} {vdd} {launch13+1*skew+20p} 0
+ {launch14+5*skew} 0 {launch14+5*skew+20p} {vdd})
Vcode2 code2 0 PWL(0 {vdd}
+ {launch2+2*skew} {vdd} {launch2+2*skew+20p} 0
+ {launch3+2*skew} 0 {launch3+2*skew+20p} {vdd}
+ {launch4+4*skew} {vdd} {launch4+4*skew+20p} 0
+ {launch5} 0 {launch5+20p} {vdd}
+ {launch6+2*skew} {vdd} {launch6+2*skew+20p} 0
+ {launch7+2*skew} 0 {launch7+2*skew+20p} {vdd}
+ {launch8+4*skew} {vdd} {launch8+4*skew+20p} 0
+ {launch9} 0 {launch9+20p} {vdd}
+ {launch10+2*skew} {vdd} {launch10+2*skew+20p} 0
+ {launch11+2*skew} 0 {launch11+2*skew+20p} {vdd}
+ {launch13+2*skew} {vdd} {launch13+2*skew+20p} 0
+ {launch14+4*skew} 0 {launch14+4*skew+20p} {vdd})
Vcode3 code3 0 PWL(0 {vdd}
+ {launch2+3*skew} {vdd} {launch2+3*skew+20p} 0
+ {launch3+3*skew} 0 {launch3+3*skew+20p} {vdd}
+ {launch4+3*skew} {vdd} {launch4+3*skew+20p} 0
+ {launch5} 0 {launch5+20p} {vdd}
+ {launch6+3*skew} {vdd} {launch6+3*skew+20p} 0
+ {launch7+3*skew} 0 {launch7+3*skew+20p} {vdd}
+ {launch8+3*skew} {vdd} {launch8+3*skew+20p} 0
+ {launch9} 0 {launch9+20p} {vdd}
+ {launch10+3*skew} {vdd} {launch10+3*skew+20p} 0
+ {launch11+3*skew} 0 {launch11+3*skew+20p} {vdd}
+ {launch13+3*skew} {vdd} {launch13+3*skew+20p} 0
+ {launch14+3*skew} 0 {launch14+3*skew+20p} {vdd})
Vcode4 code4 0 PWL(0 0
+ {launch2+4*skew} 0 {launch2+4*skew+20p} {vdd}
+ {launch3+4*skew} {vdd} {launch3+4*skew+20p} 0
+ {launch4+2*skew} 0 {launch4+2*skew+20p} {vdd}
+ {launch6+4*skew} {vdd} {launch6+4*skew+20p} 0
+ {launch7+4*skew} 0 {launch7+4*skew+20p} {vdd}
+ {launch8+2*skew} {vdd} {launch8+2*skew+20p} 0
+ {launch9} 0 {launch9+20p} {vdd}
+ {launch10+4*skew} {vdd} {launch10+4*skew+20p} 0
+ {launch11+4*skew} 0 {launch11+4*skew+20p} {vdd}
+ {launch13+4*skew} {vdd} {launch13+4*skew+20p} 0
+ {launch14+2*skew} 0 {launch14+2*skew+20p} {vdd})
Vcode5 code5 0 PWL(0 0
+ {launch6+5*skew} 0 {launch6+5*skew+20p} {vdd}
+ {launch7+5*skew} {vdd} {launch7+5*skew+20p} 0
+ {launch8+1*skew} 0 {launch8+1*skew+20p} {vdd}
+ {launch9} {vdd} {launch9+20p} 0
+ {launch10+5*skew} 0 {launch10+5*skew+20p} {vdd}
+ {launch11+5*skew} {vdd} {launch11+5*skew+20p} 0
+ {launch12} 0 {launch12+20p} {vdd}
+ {launch13+5*skew} {vdd} {launch13+5*skew+20p} 0
+ {launch14+1*skew} 0 {launch14+1*skew+20p} {vdd})
Vcode6 code6 0 PWL(0 0
+ {launch9} 0 {launch9+20p} {vdd}
+ {launch13+6*skew} {vdd} {launch13+6*skew+20p} 0
+ {launch14} 0 {launch14+20p} {vdd})

Xpi ip in qp qn code0 code1 code2 code3 code4 code5 code6 clk ckp ckn vcc vdd 0 vb_pi pi

* load: the clock buffers that the PI drives in the lane
Xclkbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf

.control
save v(ckp) v(ckn)
save v(xpi.u0) v(xpi.u1) v(xpi.u2) v(xpi.u3) v(xpi.u4) v(xpi.fi) v(xpi.fq)
save v(xpi.sel0) v(xpi.sel1) v(xpi.sel2) v(xpi.sel3) v(xpi.sel4) v(xpi.sel5) v(xpi.sel6) v(xpi.whole0)
save v(xpi.sel8) v(xpi.sel9) v(xpi.sel10) v(xpi.sel11) v(xpi.sel12) v(xpi.sel13) v(xpi.sel14)
save v(xpi.sel16) v(xpi.sel17) v(xpi.sel18) v(xpi.sel19) v(xpi.sel20) v(xpi.sel21) v(xpi.sel22) v(xpi.on23)
save v(xpi.sel24) v(xpi.sel25) v(xpi.sel26) v(xpi.sel27) v(xpi.sel28) v(xpi.sel29) v(xpi.sel30) v(xpi.carry)
tran 4p 23.7n
let tper = 195.3125e-12
let tclk = 8*tper
let tfirst = 100e-12
let lsb = tper/128
let vo = v(ckp) - v(ckn)

* settled phase of code 15 just before edge 2, against the first crossing 2 ns after edge 0
let edge = tfirst + 2*tclk
let tfrom = edge - tper
meas tran tsettled when vo=0 rise=1 from=$&tfrom
let tfrom = tfirst + 2n
meas tran tpowerup when vo=0 rise=1 from=$&tfrom
let offset = (tpowerup - tsettled)/tper
let offset = (tpowerup - tsettled) - tper*floor(offset + 0.5)
let powerup_error_lsb = abs(offset)/lsb
echo "powerup_error_lsb = $&powerup_error_lsb"

* for each step, the crossing before the edge, then the eight that follow it
* Crossing j is looked for from half a period past its slot, so a step of a few ps
* never moves it into the next window. The excursion is the largest distance of any
* crossing from either the old or the new phase.
compose cases values 2 3 4 6 7 8 10 11 13 14
let excursion = vector(10)
let step = vector(10)
let c = 0
while c < 10
  let m = cases[c]
  let edge = tfirst + m*tclk
  let tfrom = edge - tper
  meas tran tbefore when vo=0 rise=1 from=$&tfrom
  let shift = vector(9)
  let j = 1
  while j < 9
    let tfrom = tbefore + (j - 0.5)*tper
    meas tran tj when vo=0 rise=1 from=$&tfrom
    let shift[j] = tj - tbefore - j*tper
    let j = j + 1
  end
  let worst = 0
  let j = 1
  while j < 9
    let away = abs(shift[j])
    if abs(shift[j] - shift[8]) > away
      let away = abs(shift[j] - shift[8])
    end
    if away > worst
      let worst = away
    end
    let j = j + 1
  end
  let excursion[c] = worst/lsb
  let step[c] = shift[8]/lsb
  let c = c + 1
end

let step_excursion_lsb = vecmax(excursion)
echo "step_excursion_lsb = $&step_excursion_lsb"
let excursion_15_16_lsb_first = excursion[0]
echo "excursion_15_16_lsb_first = $&excursion_15_16_lsb_first"
let excursion_16_15 = excursion[1]
echo "excursion_16_15 = $&excursion_16_15"
let excursion_15_16_msb_first = excursion[2]
echo "excursion_15_16_msb_first = $&excursion_15_16_msb_first"
let excursion_31_32_lsb_first = excursion[3]
echo "excursion_31_32_lsb_first = $&excursion_31_32_lsb_first"
let excursion_32_31 = excursion[4]
echo "excursion_32_31 = $&excursion_32_31"
let excursion_31_32_msb_first = excursion[5]
echo "excursion_31_32_msb_first = $&excursion_31_32_msb_first"
let excursion_95_96 = excursion[6]
echo "excursion_95_96 = $&excursion_95_96"
let excursion_96_95 = excursion[7]
echo "excursion_96_95 = $&excursion_96_95"
let excursion_127_0 = excursion[8]
echo "excursion_127_0 = $&excursion_127_0"
let excursion_0_127 = excursion[9]
echo "excursion_0_127 = $&excursion_0_127"
let step_15_16_lsb = step[0]
echo "step_15_16_lsb = $&step_15_16_lsb"
let step_31_32_lsb = step[3]
echo "step_31_32_lsb = $&step_31_32_lsb"
let step_127_0_lsb = step[8]
echo "step_127_0_lsb = $&step_127_0_lsb"
* select settling over the same steps
* A line switches when its levels at the edge and 20 ps before the next edge differ by more
* than half VDD. A cell's base has settled from the last moment it lies more than a tenth of
* VDD from its level before the next edge, and the retimed code's edge is the first flop
* output to pass half VDD.
let settle_from_clk = 0
let settle_from_code = 0
let worst_edge = 0
set worst_select = none
let c = 0
while c < 10
  let m = cases[c]
  let edge = tfirst + m*tclk
  let tend = edge + tclk - 20e-12
  let inwin = (time ge edge) * (time lt tend)
  let at_edge = abs(time - edge) eq vecmin(abs(time - edge))
  let at_end = abs(time - tend) eq vecmin(abs(time - tend))

  let code_edge = tend
  foreach line u0 u1 u2 u3 u4 fi fq
    let level = v(xpi.$line)
    let start = vecmax(level*at_edge)
    let final = vecmax(level*at_end)
    if abs(final - start) > vdd/2
      let crossed = (abs(level - start) gt vdd/2) * inwin
      let tcross = vecmin(crossed*time + (1 - crossed)*1)
      if tcross < code_edge
        let code_edge = tcross
      end
    end
  end

  let last = edge
  set last_select = none
  foreach line sel0 sel1 sel2 sel3 sel4 sel5 sel6 whole0 sel8 sel9 sel10 sel11 sel12 sel13 sel14 u4 sel16 sel17 sel18 sel19 sel20 sel21 sel22 on23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 carry
    let level = v(xpi.$line)
    let start = vecmax(level*at_edge)
    let final = vecmax(level*at_end)
    if abs(final - start) > vdd/2
      let outside = (abs(level - final) gt 0.1*vdd) * inwin
      let tlast = vecmax(outside*time)
      if tlast > last
        let last = tlast
        set last_select = $line
      end
    end
  end

  if last - edge > settle_from_clk
    let settle_from_clk = last - edge
    let worst_edge = m
    set worst_select = $last_select
  end
  if last - code_edge > settle_from_code
    let settle_from_code = last - code_edge
  end
  let c = c + 1
end

let select_settle_from_clk_ps = settle_from_clk*1e12
echo "select_settle_from_clk_ps = $&select_settle_from_clk_ps"
let select_settle_from_code_ps = settle_from_code*1e12
echo "select_settle_from_code_ps = $&select_settle_from_code_ps"
echo "select_settle_worst_edge = $&worst_edge"
echo "select_settle_worst_line: $worst_select"
let quarter_ck_ps = tper/4*1e12
echo "quarter_ck_ps = $&quarter_ck_ps"
.endc
.end
