* pi

.subckt pi_inv a y vdd vss wn=0.15u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP y a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u as={wn*0.68u} ad={wn*0.68u} ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends pi_inv

* NAND with a high threshold and a slow fall, for the polarity latches
.subckt pi_nandh a b y vdd vss
XMNa y a s1 vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNb s1 b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends pi_nandh

.subckt pi_nand2 a b y vdd vss
XMNa y a s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNb s1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pi_nand2

.subckt pi_nand2r a b y vdd vss
XMNa y a s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNb s1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPa y a vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPb y b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends pi_nand2r

.subckt pi_nor2 a b y vdd vss
XMNa y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNb y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPa s1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPb y b s1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends pi_nor2

.subckt pi_nand3 a b c y vdd vss
XMNa y a s1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNb s1 b s2 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMNc s2 c vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pi_nand3

.subckt pi_nor3 a b c y vdd vss
XMNa y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNb y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNc y c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPa s1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPb s2 b s1 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMPc y c s2 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends pi_nor3

* y = not (a and b or c)
.subckt pi_aoi21 a b c y vdd vss
XMNa y a s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNb s1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNc y c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPa s2 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPb s2 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPc y c s2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends pi_aoi21

* y = not ((a or b) and c)
.subckt pi_oai21 a b c y vdd vss
XMNa s1 a vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNb s1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNc y c s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPa s2 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPb y b s2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pi_oai21

* y = a xor b; a and an are strong lines since they power the inverter
.subckt pi_xor a an b y vdd vss
XMNt b an y vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPt b a y vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNi y b an vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPi y b a vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends pi_xor

* static flip-flop, q takes d on the falling edge of ck; qn is the slave's storage node
.subckt pi_flop d ck ckn q qn vdd vss
XMNm d ck m vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPm d ckn m vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNmi mn m vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; drives the slave through its pass gate
XMPmi mn m vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNmk m mn vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; keeper, long so the pass gate always wins
XMPmk m mn vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNs mn ckn qn vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPs mn ck qn vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNsi q qn vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPsi q qn vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMNsk qn q vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPsk qn q vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_m m vss 1f ; wire
Cw_qn qn vss 1f ; wire
.ends pi_flop

* cell select, the column line while the row is partial, the row level otherwise
* A low select only falls to a PMOS threshold, which is still far below vref.
.subckt pi_mux column row column_gate row_gate select vdd vss
XMPc column column_gate select vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPr row row_gate select vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_select select vss 2f ; wire
.ends pi_mux

* one of the 32 mixer cells: a 62.5 uA tail steered to whichever base is higher
.subckt pi_cell bq bi ei eq ng vss
XQq eq bq tail vss npn13G2 Nx=1
XQi ei bi tail vss npn13G2 Nx=1
XMt tail ng vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u    ; a quarter unit, Vdsat near 0.15 V
.ends pi_cell

.subckt pi ip in qp qn code0 code1 code2 code3 code4 code5 code6 clk ckp ckn vcc vdd vss vb

* input terminations and AC coupling
XRtip ip cti vss rsil w=4u l=27.35u     ; 50 ohm
XRtin in cti vss rsil w=4u l=27.35u
XCti cti vss cap_cmim w=26u l=26u          ; 1 pF centre tap
XCaip ip bip cap_cmim w=18u l=18u          ; 0.5 pF coupling
XCain in bin cap_cmim w=18u l=18u
XRbip bip cmi vss rppd w=0.5u l=9.46u    ; 5 kohm, 2.5 ns with the coupling cap
XRbin bin cmi vss rppd w=0.5u l=9.46u
XRai topi cmi vss rppd w=0.5u l=19.19u   ; inputs biased at the buffer's load node, keeps the polarity pair out of saturation
XCcmi cmi vss cap_cmim w=26u l=26u
Cw_bip bip vss 5f ; wire
Cw_bin bin vss 5f ; wire

XRtqp qp ctq vss rsil w=4u l=27.35u     ; 50 ohm
XRtqn qn ctq vss rsil w=4u l=27.35u
XCtq ctq vss cap_cmim w=26u l=26u          ; 1 pF centre tap
XCaqp qp bqp cap_cmim w=18u l=18u          ; 0.5 pF coupling
XCaqn qn bqn cap_cmim w=18u l=18u
XRbqp bqp cmq vss rppd w=0.5u l=9.46u    ; 5 kohm, 2.5 ns with the coupling cap
XRbqn bqn cmq vss rppd w=0.5u l=9.46u
XRaq topq cmq vss rppd w=0.5u l=19.19u
XCcmq cmq vss cap_cmim w=26u l=26u
Cw_bqp bqp vss 5f ; wire
Cw_bqn bqn vss 5f ; wire

* input buffers, straight or crossed pair
XRci vcc topi vss rppd w=2u l=7.96u      ; level shift to the clock level
XRlip topi oip vss rppd w=2u l=2.30u     ; 250 mV at 750 uA
XRlin topi oin vss rppd w=2u l=2.30u
XQsi1 oin bip eis vss npn13G2 Nx=1
XQsi2 oip bin eis vss npn13G2 Nx=1
XQxi1 oip bip eix vss npn13G2 Nx=1
XQxi2 oin bin eix vss npn13G2 Nx=1
XQpsi eis polib tpi vss npn13G2 Nx=1
XQpxi eix poli tpi vss npn13G2 Nx=1
XMtpi tpi ng vss vss sg13_lv_nmos w=16u l=1u m=12 as=5.44p ad=5.44p ps=32.7u pd=32.7u   ; 750 uA, 12 cells
XRkis eis vss vss rppd w=0.5u l=192u    ; 100 kohm, the idle pair's emitter would float up and borrow the tail when it turns on
XRkix eix vss vss rppd w=0.5u l=192u
Cw_oip oip vss 10f ; wire
Cw_oin oin vss 10f ; wire

XRcq vcc topq vss rppd w=2u l=7.96u      ; level shift to the clock level
XRlqp topq oqp vss rppd w=2u l=2.30u     ; 250 mV at 750 uA
XRlqn topq oqn vss rppd w=2u l=2.30u
XQsq1 oqn bqp eqs vss npn13G2 Nx=1
XQsq2 oqp bqn eqs vss npn13G2 Nx=1
XQxq1 oqp bqp eqx vss npn13G2 Nx=1
XQxq2 oqn bqn eqx vss npn13G2 Nx=1
XQpsq eqs polqb tpq vss npn13G2 Nx=1
XQpxq eqx polq tpq vss npn13G2 Nx=1
XMtpq tpq ng vss vss sg13_lv_nmos w=16u l=1u m=12 as=5.44p ad=5.44p ps=32.7u pd=32.7u   ; 750 uA, 12 cells
XRkqs eqs vss vss rppd w=0.5u l=192u
XRkqx eqx vss vss rppd w=0.5u l=192u
Cw_oqp oqp vss 10f ; wire
Cw_oqn oqn vss 10f ; wire

* mixer
XRcm vcc topm vss rppd w=4u l=4.92u     ; level shift
XRmp topm mixp vss rppd w=4u l=3.58u
XRmn topm mixn vss rppd w=4u l=3.58u
XCmix mixp mixn cap_cmim w=8.6u l=8.6u       ; slows the mixing node
XQmi1 mixn oip ei vss npn13G2 Nx=2
XQmi2 mixp oin ei vss npn13G2 Nx=2
XQmq1 mixn oqp eq vss npn13G2 Nx=2
XQmq2 mixp oqn eq vss npn13G2 Nx=2
Cw_mixp mixp vss 5f ; wire
Cw_mixn mixn vss 5f ; wire
Cw_ei ei vss 20f ; wire
Cw_eq eq vss 20f ; wire

* keep-alive
* A pair with no cell on it would float 0.4 V up, and its first cell then takes a
* nanosecond to pull the 80 fF of cell collectors back down.
XRki ei vss vss rppd w=0.5u l=385u    ; 200 kohm, about 4 uA, a sixteenth of a cell
XRkq eq vss vss rppd w=0.5u l=385u

* cells
* Each cell compares its select line with vref. Columns 1, 3, 5 and 7 and cell 31 go to Q
* when their select is high, the other columns go to I. A tail carries a little more in the
* state where the select wins, so half the cells favour each side and the weights stay even.
Xcell0 vref sel0 ei eq ng vss pi_cell
Xcell1 sel1 vref ei eq ng vss pi_cell
Xcell2 vref sel2 ei eq ng vss pi_cell
Xcell3 sel3 vref ei eq ng vss pi_cell
Xcell4 vref sel4 ei eq ng vss pi_cell
Xcell5 sel5 vref ei eq ng vss pi_cell
Xcell6 vref sel6 ei eq ng vss pi_cell
Xcell7 whole0 vref ei eq ng vss pi_cell
Xcell8 vref sel8 ei eq ng vss pi_cell
Xcell9 sel9 vref ei eq ng vss pi_cell
Xcell10 vref sel10 ei eq ng vss pi_cell
Xcell11 sel11 vref ei eq ng vss pi_cell
Xcell12 vref sel12 ei eq ng vss pi_cell
Xcell13 sel13 vref ei eq ng vss pi_cell
Xcell14 vref sel14 ei eq ng vss pi_cell
Xcell15 u4 vref ei eq ng vss pi_cell
Xcell16 vref sel16 ei eq ng vss pi_cell
Xcell17 sel17 vref ei eq ng vss pi_cell
Xcell18 vref sel18 ei eq ng vss pi_cell
Xcell19 sel19 vref ei eq ng vss pi_cell
Xcell20 vref sel20 ei eq ng vss pi_cell
Xcell21 sel21 vref ei eq ng vss pi_cell
Xcell22 vref sel22 ei eq ng vss pi_cell
Xcell23 on23 vref ei eq ng vss pi_cell
Xcell24 vref sel24 ei eq ng vss pi_cell
Xcell25 sel25 vref ei eq ng vss pi_cell
Xcell26 vref sel26 ei eq ng vss pi_cell
Xcell27 sel27 vref ei eq ng vss pi_cell
Xcell28 vref sel28 ei eq ng vss pi_cell
Xcell29 sel29 vref ei eq ng vss pi_cell
Xcell30 vref sel30 ei eq ng vss pi_cell
Xcell31 carry vref ei eq ng vss pi_cell

* cell reference, a cell's Vbe plus 0.15 V
* A select at VDD then clears vref by 0.14 V at ss_cold and by 0.28 V when hot, where
* a fixed 0.88 VDD left 1.5 % of each cell leaking into an empty pair. The 2 pF holds it
* still while cell bases and tails switch under it.
XMpv vref nr vcc vcc sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; a quarter of the unit
XQv vref vref ev vss npn13G2 Nx=1
XRv ev vss vss rppd w=0.5u l=4.4u       ; 2.4 kohm, 0.15 V at 62.5 uA
XCvref vref vss cap_cmim w=36u l=36u     ; 2 pF
Cw_vref vref vss 20f ; wire

* output buffer
XRco vcc topo vss rppd w=2u l=6.10u
XRop topo ckp vss rppd w=2u l=1.66u
XRon topo ckn vss rppd w=2u l=1.66u
XRfp mixp fltp vss rppd w=0.5u l=1.67u       ; second pole, evens out the steps
XRfn mixn fltn vss rppd w=0.5u l=1.67u
XCflt fltp fltn cap_cmim w=3.0u l=3.0u
XQo1 ckn fltp eo vss npn13G2 Nx=2
XQo2 ckp fltn eo vss npn13G2 Nx=2
XQot eo vb eot vss npn13G2 Nx=4             ; 1 mA tail, 4 units
XReo eot vss vss rppd w=8u l=4.35u
Cw_ckp ckp vss 20f ; wire
Cw_ckn ckn vss 20f ; wire

* NMOS tail gate from a unit reference
XQr nr vb er vss npn13G2 Nx=1
XRr er vss vss rppd w=2u l=4.36u
XMpr nr nr vcc vcc sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XMpm ng nr vcc vcc sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; a quarter of the unit
XRx ng nd vss rppd w=0.5u l=2.86u    ; drops the reference drain to the cells' mean drain voltage
XMd nd ng vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XCng ng vss cap_cmim w=26u l=26u

* code reflected in odd quadrants, and quadrant polarities
* The reflection is taken before the flops, so a quadrant crossing flips one flop only.
Xodd code5 oddn vdd vss pi_inv wn=2u      ; six XORs switch together on these two lines
Xoddp oddn odd vdd vss pi_inv wn=3u
Xx0 odd oddn code0 d0 vdd vss pi_xor
Xx1 odd oddn code1 d1 vdd vss pi_xor
Xx2 odd oddn code2 d2 vdd vss pi_xor
Xx3 odd oddn code3 d3 vdd vss pi_xor
Xx4 odd oddn code4 d4 vdd vss pi_xor
Xxi odd oddn code6 di vdd vss pi_xor

* retiming on clk falling
Xclkn clk clkn vdd vss pi_inv wn=1.5u    ; fourteen pass gates
Xf0 d0 clk clkn u0 u0n vdd vss pi_flop
Xf1 d1 clk clkn u1 u1n vdd vss pi_flop
Xf2 d2 clk clkn u2 u2n vdd vss pi_flop
Xf3 d3 clk clkn u3 u3n vdd vss pi_flop
Xf4 d4 clk clkn u4 u4n vdd vss pi_flop
Xfi di clk clkn fi fin vdd vss pi_flop
Xfq code6 clk clkn fq fqn vdd vss pi_flop
Cw_clk clk vss 10f ; wire
Cw_clkn clkn vss 10f ; wire

* polarity lines and the quadrant carry
* Each polarity pair is driven by a NAND latch, so one base falls only after the other
* has risen. With both low for a moment the buffer's tail collapsed, both outputs jumped
* up and lifted the empty mixer pair's emitter by 0.4 V. The carry follows the flops one
* gate later, so cell 31 moves while the polarity pair is balanced.
Xpoli fin polib poli vdd vss pi_nandh
Xpolib fi poli polib vdd vss pi_nandh
Xpolq fqn polqb polq vdd vss pi_nandh
Xpolqb fq polq polqb vdd vss pi_nandh
Xfib fi fib vdd vss pi_inv wn=0.3u
Xfqb fq fqb vdd vss pi_inv wn=0.3u
Xcarry fqb fq fib carry vdd vss pi_xor

* rows, low while partial, and their complements
* A row gate rises ahead of the column lines, so a row leaving its partial turn closes its
* column pass gates before the columns move.
Xrow0 u4n u3n whole0 vdd vss pi_nand2r
Xrow1 u4n u3 whole1 vdd vss pi_nand2r
Xrow2 u4 u3n whole2 vdd vss pi_nand2r
Xrow3 u4 u3 whole3 vdd vss pi_nand2r
Xpart0 whole0 part0 vdd vss pi_inv wn=0.3u
Xpart1 whole1 part1 vdd vss pi_inv wn=0.3u
Xpart2 whole2 part2 vdd vss pi_inv wn=0.3u
Xpart3 whole3 part3 vdd vss pi_inv wn=0.3u
Xon23 whole3 on23 vdd vss pi_inv wn=0.6u    ; cell 23's base, off the row gate line

* row levels of rows 1 and 2, full from the middle of the row's partial turn
* A level then never moves at a row handover, where the row's seven cells are all on or all
* off on both sides. A full row loads its level with seven bases, and a select has only
* 0.14 V above vref at ss_cold, so the drivers are strong.
Xlevel1 u3 u2 u4 full1r vdd vss pi_aoi21
Xfull1 full1r full1 vdd vss pi_inv wn=1.5u
Xfull1n full1 full1n vdd vss pi_inv wn=1.5u
Xlevel2 u3 u2 u4 full2r vdd vss pi_oai21
Xfull2 full2r full2 vdd vss pi_inv wn=1.5u
Xfull2n full2 full2n vdd vss pi_inv wn=1.5u

Cw_whole0 whole0 vss 5f ; wire
Cw_whole1 whole1 vss 5f ; wire
Cw_whole2 whole2 vss 5f ; wire
Cw_whole3 whole3 vss 5f ; wire
Cw_part0 part0 vss 5f ; wire
Cw_part1 part1 vss 5f ; wire
Cw_part2 part2 vss 5f ; wire
Cw_part3 part3 vss 5f ; wire

* columns, true on the Q columns and inverted on the I columns
Xcol0 u2 u1 u0 col0 vdd vss pi_nor3
Xcol1 u2n u1n col1 vdd vss pi_nand2
Xcol2 u1 u0 u2 col2 vdd vss pi_aoi21
Xcol4 u1 u0 u2 col4 vdd vss pi_oai21
Xcol5 u2n u1n col5 vdd vss pi_nor2
Xcol6 u2 u1 u0 col6 vdd vss pi_nand3
Xcol3 u2n col3 vdd vss pi_inv wn=0.3u
Cw_col0 col0 vss 5f ; wire
Cw_col1 col1 vss 5f ; wire
Cw_col2 col2 vss 5f ; wire
Cw_col3 col3 vss 5f ; wire
Cw_col4 col4 vss 5f ; wire
Cw_col5 col5 vss 5f ; wire
Cw_col6 col6 vss 5f ; wire

* cell selects
* Cell 8 r + c takes row r from u4 u3 and column c from u2 u1 u0, so u of cells 0 to 30 sit
* on Q. Column 7 needs no select, since its cell is on Q exactly when its row is full
* (whole0, u4, on23), and cell 31 takes the quadrant carry, so the Q weight is u + carry.
* Outside its partial turn a row holds its cells full or empty.
Xs0 col0 vss whole0 part0 sel0 vdd vss pi_mux
Xs1 col1 vdd whole0 part0 sel1 vdd vss pi_mux
Xs2 col2 vss whole0 part0 sel2 vdd vss pi_mux
Xs3 col3 vdd whole0 part0 sel3 vdd vss pi_mux
Xs4 col4 vss whole0 part0 sel4 vdd vss pi_mux
Xs5 col5 vdd whole0 part0 sel5 vdd vss pi_mux
Xs6 col6 vss whole0 part0 sel6 vdd vss pi_mux
Xs8 col0 full1n whole1 part1 sel8 vdd vss pi_mux
Xs9 col1 full1 whole1 part1 sel9 vdd vss pi_mux
Xs10 col2 full1n whole1 part1 sel10 vdd vss pi_mux
Xs11 col3 full1 whole1 part1 sel11 vdd vss pi_mux
Xs12 col4 full1n whole1 part1 sel12 vdd vss pi_mux
Xs13 col5 full1 whole1 part1 sel13 vdd vss pi_mux
Xs14 col6 full1n whole1 part1 sel14 vdd vss pi_mux
Xs16 col0 full2n whole2 part2 sel16 vdd vss pi_mux
Xs17 col1 full2 whole2 part2 sel17 vdd vss pi_mux
Xs18 col2 full2n whole2 part2 sel18 vdd vss pi_mux
Xs19 col3 full2 whole2 part2 sel19 vdd vss pi_mux
Xs20 col4 full2n whole2 part2 sel20 vdd vss pi_mux
Xs21 col5 full2 whole2 part2 sel21 vdd vss pi_mux
Xs22 col6 full2n whole2 part2 sel22 vdd vss pi_mux
Xs24 col0 vdd whole3 part3 sel24 vdd vss pi_mux
Xs25 col1 vss whole3 part3 sel25 vdd vss pi_mux
Xs26 col2 vdd whole3 part3 sel26 vdd vss pi_mux
Xs27 col3 vss whole3 part3 sel27 vdd vss pi_mux
Xs28 col4 vdd whole3 part3 sel28 vdd vss pi_mux
Xs29 col5 vss whole3 part3 sel29 vdd vss pi_mux
Xs30 col6 vdd whole3 part3 sel30 vdd vss pi_mux
.ends pi
