nyanza front-end settling from empty board capacitors
* The script writes frontend_settle_start.inc (the start-up holds and the channel's resistance)
* and frontend_settle_control.inc.
* The board capacitors, the channel and the pads start at 0 V, and the transmitter idles at its
* mean level, so the run shows how long the slicer inputs take to settle after power-up.

* supplies, ramped from zero over 1 ns
Vcc vcc 0 pwl(0 0 1n {vcc})
Vdd vdd 0 pwl(0 0 1n {vdd})

* idle transmitter, 50 ohm a side, empty board capacitors
Vtxp txp_s 0 0
Vtxn txn_s 0 0
Rtxp txp_s txp_o 50
Rtxn txn_s txn_o 50
Cbp txp_o chp 100n ic=0
Cbn txn_o chn 100n ic=0
* the channel as its DC resistance, since its nanosecond dynamics play no part in a
* millisecond settling and its ladder holds the step near a picosecond
Rchp chp padp {channel_r}
Rchn chn padn {channel_r}

.include frontend_settle_start.inc
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
Xterm padp padn inp inn vcc 0 rx_term
Xctle inp inn fp fn 0 vcc vdd 0 vb_ctle ctle

* three slicer inputs as capacitance
Cload_p fp 0 100f
Cload_n fn 0 100f

.include frontend_settle_control.inc
.end
