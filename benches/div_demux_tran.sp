cml_div2 and cml_demux2 tree, PRBS7 at 5.12 Gb/s into one even-tree branch
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
* the bias block's own operating point at this corner, held for the operating point only
.include bias_start.inc

* CK at the clock level, 50 ohm, 25 ps edges
.param period=195.3125p
.param ckcm={vcc-0.925}
Vsp srcp 0 PULSE({ckcm-0.125} {ckcm+0.125} 100p 25p 25p {period/2-25p} {period})
Vsn srcn 0 PULSE({ckcm+0.125} {ckcm-0.125} 100p 25p 25p {period/2-25p} {period})
Rsp srcp ckp 50
Rsn srcn ckn 50
Cw_ckp ckp 0 10f ; wire
Cw_ckn ckn 0 10f ; wire
Xbuf ckp ckn ckap ckan ckbp ckbn ckdp ckdn vcc 0 vb_clk clkbuf
Cw_ckap ckap 0 40f ; wire and slicer pair clock inputs
Cw_ckan ckan 0 40f ; wire and slicer pair clock inputs
Cw_ckbp ckbp 0 40f ; wire, odd slicer and dummy
Cw_ckbn ckbn 0 40f ; wire, odd slicer and dummy
Cw_ckdp ckdp 0 10f ; wire
Cw_ckdn ckdn 0 10f ; wire

* PRBS7 (x^7 + x^6 + 1, seed all ones) like the even slicer output, through its 500 ohm
* output resistance. Each bit starts 21 ps after a CK rising crossing at the source,
* the tt delay of buffer a plus the slicer's clock to output.
Vdp datasp 0 PWL(
+ 0.000p {vcc} 1488.188p {vcc} 1513.188p {vcc-0.25} 2660.062p {vcc-0.25}
+ 2685.062p {vcc} 2855.375p {vcc} 2880.375p {vcc-0.25} 3831.938p {vcc-0.25}
+ 3856.938p {vcc} 4222.562p {vcc} 4247.562p {vcc-0.25} 5003.812p {vcc-0.25}
+ 5028.812p {vcc} 5199.125p {vcc} 5224.125p {vcc-0.25} 5394.438p {vcc-0.25}
+ 5419.438p {vcc} 5589.750p {vcc} 5614.750p {vcc-0.25} 6175.688p {vcc-0.25}
+ 6200.688p {vcc} 6956.938p {vcc} 6981.938p {vcc-0.25} 7347.562p {vcc-0.25}
+ 7372.562p {vcc} 7542.875p {vcc} 7567.875p {vcc-0.25} 8128.812p {vcc-0.25}
+ 8153.812p {vcc} 8324.125p {vcc} 8349.125p {vcc-0.25} 8519.438p {vcc-0.25}
+ 8544.438p {vcc} 8910.062p {vcc} 8935.062p {vcc-0.25} 9300.688p {vcc-0.25}
+ 9325.688p {vcc} 9886.625p {vcc} 9911.625p {vcc-0.25} 10081.938p {vcc-0.25}
+ 10106.938p {vcc} 10277.250p {vcc} 10302.250p {vcc-0.25} 10472.562p {vcc-0.25}
+ 10497.562p {vcc} 10667.875p {vcc} 10692.875p {vcc-0.25} )
Vdn datasn 0 PWL(
+ 0.000p {vcc-0.25} 1488.188p {vcc-0.25} 1513.188p {vcc} 2660.062p {vcc}
+ 2685.062p {vcc-0.25} 2855.375p {vcc-0.25} 2880.375p {vcc} 3831.938p {vcc}
+ 3856.938p {vcc-0.25} 4222.562p {vcc-0.25} 4247.562p {vcc} 5003.812p {vcc}
+ 5028.812p {vcc-0.25} 5199.125p {vcc-0.25} 5224.125p {vcc} 5394.438p {vcc}
+ 5419.438p {vcc-0.25} 5589.750p {vcc-0.25} 5614.750p {vcc} 6175.688p {vcc}
+ 6200.688p {vcc-0.25} 6956.938p {vcc-0.25} 6981.938p {vcc} 7347.562p {vcc}
+ 7372.562p {vcc-0.25} 7542.875p {vcc-0.25} 7567.875p {vcc} 8128.812p {vcc}
+ 8153.812p {vcc-0.25} 8324.125p {vcc-0.25} 8349.125p {vcc} 8519.438p {vcc}
+ 8544.438p {vcc-0.25} 8910.062p {vcc-0.25} 8935.062p {vcc} 9300.688p {vcc}
+ 9325.688p {vcc-0.25} 9886.625p {vcc-0.25} 9911.625p {vcc} 10081.938p {vcc}
+ 10106.938p {vcc-0.25} 10277.250p {vcc-0.25} 10302.250p {vcc} 10472.562p {vcc}
+ 10497.562p {vcc-0.25} 10667.875p {vcc-0.25} 10692.875p {vcc} )
Rdp datasp datap 500
Rdn datasn datan 500
Cw_datap datap 0 10f ; wire
Cw_datan datan 0 10f ; wire

.include analog/cml_div2.sp
.include analog/cml_demux2.sp

* first divider
Xdiv1 ckdp ckdn c2ip c2in c2qp c2qn vcc 0 vb_div cml_div2 follow_i=2 follow_q=3
Cw_c2qp c2qp 0 25f ; wire
Cw_c2qn c2qn 0 25f ; wire
Cw_c2ip c2ip 0 15f ; wire
Cw_c2in c2in 0 15f ; wire

* first-level cell under test
Xfirst datap datan c2qp c2qn m0p m0n m1p m1n vcc 0 vb_dmx cml_demux2 itail=500u
Cw_m0p m0p 0 10f ; wire
Cw_m0n m0n 0 10f ; wire
Cw_m1p m1p 0 10f ; wire
Cw_m1n m1n 0 10f ; wire

* Latch clock inputs of the other trees, as clock pairs on their tails. The collectors sit
* where a latch's data-pair emitters would, one Vbe below the top level.
.subckt clock_load ckp ckn track vss params: itail=500u
XQp track ckp tail vss npn13G2 Nx=1
XQn track ckn tail vss npn13G2 Nx=1
Itail tail vss {itail}
Ctail tail vss 10f
.ends clock_load
Vtrack track 0 {vcc-0.85}

* rest of the C2Q load, error first-level cell and odd retiming latches (7)
Xerror1 c2qp c2qn track 0 clock_load
Xerror2 c2qn c2qp track 0 clock_load
Xerror3 c2qn c2qp track 0 clock_load
Xerror4 c2qp c2qn track 0 clock_load
Xerror5 c2qn c2qp track 0 clock_load
Xretime1 c2qn c2qp track 0 clock_load
Xretime2 c2qn c2qp track 0 clock_load

* C2I load, odd first-level cell
Xodd1 c2ip c2in track 0 clock_load
Xodd2 c2in c2ip track 0 clock_load
Xodd3 c2in c2ip track 0 clock_load
Xodd4 c2ip c2in track 0 clock_load
Xodd5 c2in c2ip track 0 clock_load

* second divider on C2Q, C4 from its i output
Xdiv2 c2qp c2qn c4p c4n c4qp c4qn vcc 0 vb_div cml_div2 itail=200u follow_i=3 follow_q=1
Cw_c4p c4p 0 40f ; wire
Cw_c4n c4n 0 40f ; wire

* second-level cells under test
Xsecond0 m0p m0n c4p c4n a0p a0n a1p a1n vcc 0 vb_dmx cml_demux2 itail=200u
Xsecond1 m1p m1n c4p c4n b0p b0n b1p b1n vcc 0 vb_dmx cml_demux2 itail=200u

* rest of the C4 load, the other trees' four second-level cells (20)
Xload01 c4p c4n track 0 clock_load itail=200u
Xload02 c4n c4p track 0 clock_load itail=200u
Xload03 c4n c4p track 0 clock_load itail=200u
Xload04 c4p c4n track 0 clock_load itail=200u
Xload05 c4n c4p track 0 clock_load itail=200u
Xload11 c4p c4n track 0 clock_load itail=200u
Xload12 c4n c4p track 0 clock_load itail=200u
Xload13 c4n c4p track 0 clock_load itail=200u
Xload14 c4p c4n track 0 clock_load itail=200u
Xload15 c4n c4p track 0 clock_load itail=200u
Xload21 c4p c4n track 0 clock_load itail=200u
Xload22 c4n c4p track 0 clock_load itail=200u
Xload23 c4n c4p track 0 clock_load itail=200u
Xload24 c4p c4n track 0 clock_load itail=200u
Xload25 c4n c4p track 0 clock_load itail=200u
Xload31 c4p c4n track 0 clock_load itail=200u
Xload32 c4n c4p track 0 clock_load itail=200u
Xload33 c4n c4p track 0 clock_load itail=200u
Xload34 c4p c4n track 0 clock_load itail=200u
Xload35 c4n c4p track 0 clock_load itail=200u

* next stage
Xc2c_a0 a0p a0n ya0 vcc vdd 0 vb_c2c cml2cmos
Xc2c_b0 b0p b0n yb0 vcc vdd 0 vb_c2c cml2cmos
Xc2c_a1 a1p a1n ya1 vcc vdd 0 vb_c2c cml2cmos
Xc2c_b1 b1p b1n yb1 vcc vdd 0 vb_c2c cml2cmos

.tran 2p 11.5500n
.control
run
* meas results go to /dev/null, so only the figures below are printed
let c2q = v(c2qp) - v(c2qn)
let c4 = v(c4p) - v(c4n)
let din = v(datap) - v(datan)
let m0 = v(m0p) - v(m0n)
let m1 = v(m1p) - v(m1n)
let a0 = v(a0p) - v(a0n)
let a1 = v(a1p) - v(a1n)
let b0 = v(b0p) - v(b0n)
let b1 = v(b1p) - v(b1n)

* bits as sent, bit k launched at t0 + k tbit
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
let nbits = length(expected)
let t0 = 1.335000e-10
let tbit = 1.953125e-10
let tstart = 2.5n
let tend = 10.6500n

* words, sampled 290 ps after each C4 falling crossing
let words = vector(4 * 64)
let nwords = 0
let k = 1
while k lt 64
  meas tran tf when c4=0 fall=$&k > /dev/null
  if tf gt tend
    break
  end
  if tf gt tstart
    let ts = tf + 290p
    meas tran sa0 find a0 at=$&ts > /dev/null
    meas tran sb0 find b0 at=$&ts > /dev/null
    meas tran sa1 find a1 at=$&ts > /dev/null
    meas tran sb1 find b1 at=$&ts > /dev/null
    let words[4 * nwords] = sa0 gt 0
    let words[4 * nwords + 1] = sb0 gt 0
    let words[4 * nwords + 2] = sa1 gt 0
    let words[4 * nwords + 3] = sb1 gt 0
    let nwords = nwords + 1
  end
  let k = k + 1
end

* The word boundary depends on the dividers' start states, so the first word's start bit
* is searched. The order inside a word and the 4-bit step between words are fixed.
let demux_errors = 4 * nwords
let word_start = -1
let j = 0
while (j + 4 * nwords) le nbits
  let errors = 0
  let w = 0
  while w lt (4 * nwords)
    if words[w] ne expected[j + w]
      let errors = errors + 1
    end
    let w = w + 1
  end
  if errors lt demux_errors
    let demux_errors = errors
    let word_start = j
  end
  let j = j + 1
end
let demux_bits = 4 * nwords

* level 1, data at the first-level input against C2Q crossings
let setup1 = 1
let hold1 = 1
let transitions1 = 0
let k = 1
while k lt nbits
  let td_nominal = t0 + k * tbit
  if expected[k] ne expected[k - 1]
    if td_nominal gt tstart
      if td_nominal lt tend
        let window_start = td_nominal - 40p
        let window_end = td_nominal + 80p
        meas tran td when din=0 cross=1 from=$&window_start to=$&window_end > /dev/null
        let before = td - 250p
        meas tran tp when c2q=0 cross=last from=$&before to=$&td > /dev/null
        meas tran tn when c2q=0 cross=1 from=$&td > /dev/null
        let transitions1 = transitions1 + 1
        if (tn - td) lt setup1
          let setup1 = tn - td
        end
        if (td - tp) lt hold1
          let hold1 = td - tp
        end
      end
    end
  end
  let k = k + 1
end

* level 2, first-level outputs against C4 crossings
let setup2 = 1
let hold2 = 1
let transitions2 = 0
let k = 1
while k lt 64
  meas tran tq when c2q=0 fall=$&k > /dev/null
  if tq gt tend
    break
  end
  if tq gt tstart
    let after = tq + 150p
    foreach output m0 m1
      meas tran level_before find $output at=$&tq > /dev/null
      meas tran level_after find $output at=$&after > /dev/null
      if (level_before * level_after) lt 0
        meas tran td when $output=0 cross=1 from=$&tq to=$&after > /dev/null
        let before = td - 450p
        meas tran tp when c4=0 cross=last from=$&before to=$&td > /dev/null
        meas tran tn when c4=0 cross=1 from=$&td > /dev/null
        let transitions2 = transitions2 + 1
        if (tn - td) lt setup2
          let setup2 = tn - td
        end
        if (td - tp) lt hold2
          let hold2 = td - tp
        end
      end
    end
  end
  let k = k + 1
end

let setup1_ps = setup1 * 1e12
let hold1_ps = hold1 * 1e12
let setup2_ps = setup2 * 1e12
let hold2_ps = hold2 * 1e12

* a figure with nothing behind it is left out, so its row fails
if nwords gt 0
  echo "demux_errors = $&demux_errors"
  echo "demux_bits = $&demux_bits"
  echo "word_start_bit = $&word_start"
end
if transitions1 gt 0
  echo "setup1_ps = $&setup1_ps"
  echo "hold1_ps = $&hold1_ps"
end
if transitions2 gt 0
  echo "setup2_ps = $&setup2_ps"
  echo "hold2_ps = $&hold2_ps"
end
echo "transitions1 = $&transitions1"
echo "transitions2 = $&transitions2"
.endc
.end
