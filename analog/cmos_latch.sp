* cmos latch, transparent while clk is high
* Transmission gates rather than clocked inverters: a stacked clocked inverter leaves the node
* between its two devices floating, and the clock and data edges then kick it 0.25 V past a
* rail for a whole half period, which puts 1.5 V across the thin oxide at ff.
.subckt cmos_latch d clk q vdd vss

* local clock complement
XMclk_p clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclk_n clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input buffer, one gate of hold time against the skew of the local clock inverters
XMin_p d_b d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin_n d_b d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input gate, on while clk is high
* Equal widths, so the kicks of its two gates on store nearly cancel as the clocks cross.
XMpass_p store clk_b d_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpass_n store clk d_b vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* storage inverter and keeper inverter
XMstore_p store_b store vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstore_n store_b store vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkeep_p keep store_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkeep_n keep store_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* keeper gate, on while clk is low
XMhold_p store clk keep vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhold_n store clk_b keep vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output driver, from store since the input gate does not invert
XMq_p q store vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMq_n q store vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cmos_latch
