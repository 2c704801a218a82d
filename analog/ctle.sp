* ctle
.subckt ctle inp inn outp outn cal_en vcc vdd vss vb

* calibration tap, the termination's divider
XRtap_top vcc tap vss rppd w=1e-6 l=11.34e-6      ; 3.0 kohm
XRtap_bottom tap vss vss rppd w=1e-6 l=36.49e-6   ; 9.5 kohm, 0.76 VCC
XCtap tap vss cap_cmim w=36e-6 l=36e-6            ; 2 pF

* select levels
* The steering switches sit on the tail collectors near 0.8 V, where a VDD gate
* leaves them almost off, so their gates swing the full VCC. Resistor loads are
* used here because a cross-coupled shifter stalled the operating point.
XMinv_n cal_enb cal_en vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
XMinv_p cal_enb cal_en vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
XMshift_main sel_main cal_en vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XMshift_cal sel_cal cal_enb vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
XRshift_main vcc sel_main vss rppd w=0.5e-6 l=190e-6  ; 100 kohm, 25 uA while low
XRshift_cal vcc sel_cal vss rppd w=0.5e-6 l=190e-6
Cw_sel_main sel_main vss 10f ; wire
Cw_sel_cal sel_cal vss 10f ; wire

* stage 1 loads
* 1.5 mA into 200 ohm keeps 0.6 V of range at two thirds of the gain, so the overshoot of an
* equalised 800 mVppd edge steers a smaller share of the tail. Stage 2 makes up the gain.
XRl1p vcc o1n vss rppd w=4e-6 l=2.808e-6          ; 200 ohm, 3 mA
XRl1n vcc o1p vss rppd w=4e-6 l=2.808e-6
XCo1 o1p o1n cap_cmim w=5.242e-6 l=5.242e-6       ; 42 fF, second pole
Cw_o1p o1p vss 10f ; wire
Cw_o1n o1n vss 10f ; wire

* stage 1 input pair
* The kit draws one area mismatch of 10 % per instance whatever its size, and at 1.5 mA in one
* Nx=1 unit the emitter resistance made that 7 mV of Vbe. Two units a side at 0.75 mA halve
* the pair's offset. Every multi-unit device below is written unit by unit for the same reason.
XQ1p_a o1n inp e1p vss npn13G2 Nx=1               ; 0.75 mA each, two units a side
XQ1p_b o1n inp e1p vss npn13G2 Nx=1
XQ1n_a o1p inn e1n vss npn13G2 Nx=1
XQ1n_b o1p inn e1n vss npn13G2 Nx=1
* Cross-coupled dummies, always off, put a copy of each unit's Cbc on the other load. With
* cal_en high they cancel the idle pair's coupling of live data onto stage 1's loads.
XQx1p_a o1p inp vcc vss npn13G2 Nx=1
XQx1p_b o1p inp vcc vss npn13G2 Nx=1
XQx1n_a o1n inn vcc vss npn13G2 Nx=1
XQx1n_b o1n inn vcc vss npn13G2 Nx=1
XRd1_p e1p shelf_p vss rppd w=2e-6 l=5.285e-6     ; 720 ohm
XRd1_mid shelf_p shelf_n vss rppd w=2e-6 l=7.137e-6  ; 960 ohm, 2.4 kohm in all, -16 dB
XCshelf shelf_p shelf_n cap_cmim w=19.61e-6 l=19.61e-6  ; 0.58 pF, low shelf near 0.3 GHz
XRd1_n shelf_n e1n vss rppd w=2e-6 l=5.285e-6
XCd1 e1p e1n cap_cmim w=6.397e-6 l=6.397e-6       ; 62 fF, peaking zero with the switches' gate capacitance
XMidle_p e1p sel_main vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6  ; holds an idle pair reverse biased
XMidle_n e1n sel_main vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
Cw_e1p e1p vss 5f ; wire
Cw_e1n e1n vss 5f ; wire

* calibration pair
* Four units a side at 0.375 mA. Its input is DC, so its size costs only collector capacitance.
XQc1p_a o1n tap ec1p vss npn13G2 Nx=1
XQc1p_b o1n tap ec1p vss npn13G2 Nx=1
XQc1p_c o1n tap ec1p vss npn13G2 Nx=1
XQc1p_d o1n tap ec1p vss npn13G2 Nx=1
XQc1n_a o1p tap ec1n vss npn13G2 Nx=1
XQc1n_b o1p tap ec1n vss npn13G2 Nx=1
XQc1n_c o1p tap ec1n vss npn13G2 Nx=1
XQc1n_d o1p tap ec1n vss npn13G2 Nx=1
XRdc1 ec1p ec1n vss rppd w=2e-6 l=18.247e-6       ; 2.4 kohm, same DC gain
XMidle_cp ec1p sel_cal vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
XMidle_cn ec1n sel_cal vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6

* tail steering
* At 1.5 mA, 20 um switches left the tails 0.42 V of Vce at ss, and the settled 800 mVppd
* step came out 2 % above twice the 400 mVppd one.
* 30 um gives back 0.52 V. Their gate capacitance on the emitters takes part of the peaking,
* so Cd1 is smaller.
XMmain_p e1p sel_main t1p vss sg13_hv_nmos w=30e-6 l=0.45e-6 as=12e-12 ad=12e-12 ps=60.8e-6 pd=60.8e-6
XMmain_n e1n sel_main t1n vss sg13_hv_nmos w=30e-6 l=0.45e-6 as=12e-12 ad=12e-12 ps=60.8e-6 pd=60.8e-6
XMcal_p ec1p sel_cal t1p vss sg13_hv_nmos w=30e-6 l=0.45e-6 as=12e-12 ad=12e-12 ps=60.8e-6 pd=60.8e-6
XMcal_n ec1n sel_cal t1n vss sg13_hv_nmos w=30e-6 l=0.45e-6 as=12e-12 ad=12e-12 ps=60.8e-6 pd=60.8e-6

* stage 1 tails, 1.5 mA a side in six units of 600 ohm
XQt1p_1 t1p vb te1p_1 vss npn13G2 Nx=1
XRt1p_1 te1p_1 vss vss rppd w=2e-6 l=4.3e-6
XQt1p_2 t1p vb te1p_2 vss npn13G2 Nx=1
XRt1p_2 te1p_2 vss vss rppd w=2e-6 l=4.3e-6
XQt1p_3 t1p vb te1p_3 vss npn13G2 Nx=1
XRt1p_3 te1p_3 vss vss rppd w=2e-6 l=4.3e-6
XQt1p_4 t1p vb te1p_4 vss npn13G2 Nx=1
XRt1p_4 te1p_4 vss vss rppd w=2e-6 l=4.3e-6
XQt1p_5 t1p vb te1p_5 vss npn13G2 Nx=1
XRt1p_5 te1p_5 vss vss rppd w=2e-6 l=4.3e-6
XQt1p_6 t1p vb te1p_6 vss npn13G2 Nx=1
XRt1p_6 te1p_6 vss vss rppd w=2e-6 l=4.3e-6
XQt1n_1 t1n vb te1n_1 vss npn13G2 Nx=1
XRt1n_1 te1n_1 vss vss rppd w=2e-6 l=4.3e-6
XQt1n_2 t1n vb te1n_2 vss npn13G2 Nx=1
XRt1n_2 te1n_2 vss vss rppd w=2e-6 l=4.3e-6
XQt1n_3 t1n vb te1n_3 vss npn13G2 Nx=1
XRt1n_3 te1n_3 vss vss rppd w=2e-6 l=4.3e-6
XQt1n_4 t1n vb te1n_4 vss npn13G2 Nx=1
XRt1n_4 te1n_4 vss vss rppd w=2e-6 l=4.3e-6
XQt1n_5 t1n vb te1n_5 vss npn13G2 Nx=1
XRt1n_5 te1n_5 vss vss rppd w=2e-6 l=4.3e-6
XQt1n_6 t1n vb te1n_6 vss npn13G2 Nx=1
XRt1n_6 te1n_6 vss vss rppd w=2e-6 l=4.3e-6

* stage 2
* 240 ohm loads give 0.6 V of range at the same tail current. With 100 ohm, the equalised
* 800 mVppd edge steered most of the tail through Rd2 and the stage compressed.
XRl2p vcc outn vss rppd w=4e-6 l=3.423e-6         ; 240 ohm, 2.5 mA
XRl2n vcc outp vss rppd w=4e-6 l=3.423e-6
XCo2 outp outn cap_cmim w=4.637e-6 l=4.637e-6     ; 33 fF, output pole near 5 GHz with the slicers
Cw_outp outp vss 10f ; wire
Cw_outn outn vss 10f ; wire
XQ2p_a outn o1p e2p vss npn13G2 Nx=1                ; 1.25 mA, two units a side
XQ2p_b outn o1p e2p vss npn13G2 Nx=1
XQ2n_a outp o1n e2n vss npn13G2 Nx=1
XQ2n_b outp o1n e2n vss npn13G2 Nx=1
XRd2 e2p e2n vss rppd w=4e-6 l=6.984e-6           ; 470 ohm, -1.3 dB
* stage 2 tails, 1.25 mA a side in five units
XQt2p_1 e2p vb te2p_1 vss npn13G2 Nx=1
XRt2p_1 te2p_1 vss vss rppd w=2e-6 l=4.3e-6
XQt2p_2 e2p vb te2p_2 vss npn13G2 Nx=1
XRt2p_2 te2p_2 vss vss rppd w=2e-6 l=4.3e-6
XQt2p_3 e2p vb te2p_3 vss npn13G2 Nx=1
XRt2p_3 te2p_3 vss vss rppd w=2e-6 l=4.3e-6
XQt2p_4 e2p vb te2p_4 vss npn13G2 Nx=1
XRt2p_4 te2p_4 vss vss rppd w=2e-6 l=4.3e-6
XQt2p_5 e2p vb te2p_5 vss npn13G2 Nx=1
XRt2p_5 te2p_5 vss vss rppd w=2e-6 l=4.3e-6
XQt2n_1 e2n vb te2n_1 vss npn13G2 Nx=1
XRt2n_1 te2n_1 vss vss rppd w=2e-6 l=4.3e-6
XQt2n_2 e2n vb te2n_2 vss npn13G2 Nx=1
XRt2n_2 te2n_2 vss vss rppd w=2e-6 l=4.3e-6
XQt2n_3 e2n vb te2n_3 vss npn13G2 Nx=1
XRt2n_3 te2n_3 vss vss rppd w=2e-6 l=4.3e-6
XQt2n_4 e2n vb te2n_4 vss npn13G2 Nx=1
XRt2n_4 te2n_4 vss vss rppd w=2e-6 l=4.3e-6
XQt2n_5 e2n vb te2n_5 vss npn13G2 Nx=1
XRt2n_5 te2n_5 vss vss rppd w=2e-6 l=4.3e-6
.ends ctle
