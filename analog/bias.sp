* bias
.subckt bias vcc vdd vss vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c

* delta-Vbe core
XQ1 q1_collector core_base vss vss npn13G2 Nx=1
XQ2 q2_collector core_base core_emitter vss npn13G2 Nx=1 m=8      ; 8:1 area, VT ln 8 = 54 mV across R1
XR1 core_emitter vss vss rppd w=1e-6 l=21.5e-6                     ; 5.6 kohm, 10 uA PTAT
XR2 core_base vss vss rppd w=1e-6 l=116.4e-6                       ; 30 kohm, 24 uA CTAT from Vbe of Q1
XQhelp ctat_gate core_top core_base vss npn13G2 Nx=1               ; beta helper, carries the CTAT current
XMp1 core_top ptat_gate vcc vcc sg13_hv_pmos w=20e-6 l=2e-6 m=2 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XMp2 ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=20e-6 l=2e-6 m=2 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XMc ctat_gate ctat_gate vcc vcc sg13_hv_pmos w=20e-6 l=2e-6 m=4 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6   ; 6 uA a unit, holds Qhelp's Vbc to 0.2 V at ss_cold
XCcore core_top vss cap_cmim w=10e-6 l=10e-6                       ; 0.15 pF, helper loop
Cw_core_top core_top vss 5f ; wire
Cw_ptat_gate ptat_gate vss 10f ; wire
Cw_ctat_gate ctat_gate vss 10f ; wire

* Q1 and Q2 collector limits
* A resistor under core_top lets Q1 saturate, which gives the core a second operating
* point near 570 uA of I0 (seen at ff, 95 C). Q1 therefore sits under a diode-connected
* cascode, and only Q2, which cannot run away that way, takes a resistor.
XQcas1 core_top core_top q1_collector vss npn13G2 Nx=1             ; Q1 at Vce = Vbe
XRcas2 ptat_gate q2_collector vss rppd w=0.5e-6 l=87e-6            ; 45 kohm, Q2 under 1.45 V at ff

* start-up
* The core can rest with no current, and near 20 nA it also balances with Q1 almost off while
* core_top is already at 2 Vbe, so a copy of Q2's current releases the kick, not a core voltage.
* The kick feeds core_top and never passes through Mp2, so the copy reads only what the core holds
* by itself. A kick on ptat_gate released itself and oscillated on a slow VCC ramp.
XMrun running ptat_gate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6   ; 2.5 uA copy of Q2
XMrun_diode running running vss vss sg13_hv_nmos w=1e-6 l=2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XMrun_hold hold running vss vss sg13_hv_nmos w=2e-6 l=2e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6   ; sense gain 4/3 until release, then 4
XMhold running kick hold vss sg13_hv_nmos w=1e-6 l=2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6       ; on while kicking, hold then rests at 0 V
XMsense kick running vss vss sg13_hv_nmos w=4e-6 l=2e-6 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6        ; 4x, beats the pull-up
XMpull kick vss vcc vcc sg13_hv_pmos w=0.5e-6 l=20e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6          ; 0.8 to 1.8 uA
XMinv_p released kick vcc vcc sg13_hv_pmos w=0.5e-6 l=1e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMinv_n released kick vss vss sg13_hv_nmos w=0.5e-6 l=1e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XMkick core_top released vcc vcc sg13_hv_pmos w=1e-6 l=2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6    ; 4 uA at 1.6 V, 17 to 29 uA at VCC
Cw_kick kick vss 3f ; wire
Cw_released released vss 3f ; wire

* unit reference, I0 = 8 PTAT + 7 CTAT
XMout_ptat ptat_out ptat_gate vcc vcc sg13_hv_pmos w=20e-6 l=2e-6 m=16 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XRout_ptat ptat_out vb_ref vss rppd w=1e-6 l=16e-6                 ; 4.2 kohm, brings Vds near the diode's
XMout_ctat ctat_out ctat_gate vcc vcc sg13_hv_pmos w=20e-6 l=2e-6 m=28 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
XRout_ctat ctat_out vb_ref vss rppd w=1e-6 l=13e-6                 ; 3.4 kohm
XQ0 vb_ref vb_ref ref_emitter vss npn13G2 Nx=1                     ; 250 uA, the density of every tail
XRe0 ref_emitter vss vss rppd w=2e-6 l=4.4e-6                      ; 600 ohm, 0.15 V
XCref vb_ref vss cap_cmim w=36e-6 l=36e-6                          ; 2 pF
Cw_vb_ref vb_ref vss 50f ; wire to eight line drivers

* cascode bias, 2 Vbe + 0.12 V
XMstack cascode ptat_gate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 as=3.4e-12 ad=3.4e-12 ps=20.68e-6 pd=20.68e-6  ; 2.5 uA
XRstack cascode stack_mid vss rppd w=0.5e-6 l=100e-6               ; 50 kohm
XQstack1 stack_mid stack_mid stack_low vss npn13G2 Nx=1
XQstack2 stack_low stack_low vss vss npn13G2 Nx=1
XCstack cascode vss cap_cmim w=10e-6 l=10e-6
Cw_cascode cascode vss 30f ; wire

* line drivers
Xctle vcc vss vb_ref cascode vb_ctle bias_line
Xpair vcc vss vb_ref cascode vb_pair bias_line
Xodd vcc vss vb_ref cascode vb_odd bias_line
Xpi vcc vss vb_ref cascode vb_pi bias_line
Xclk vcc vss vb_ref cascode vb_clk bias_line
Xdiv vcc vss vb_ref cascode vb_div bias_line
Xdmx vcc vss vb_ref cascode vb_dmx bias_line
Xc2c vcc vss vb_ref cascode vb_c2c bias_line
.ends bias

* One line driver. A bare follower moves by VT ln(1 + I_load / I_standing). With 25 uA
* standing and the demux line's 50 uA of base current at 105 C that is 36 mV, a fifth of
* the tail current. The follower therefore sits in a loop that holds the line on vb_ref
* whatever base current its tails draw.
.subckt bias_line vcc vss vb_ref cascode line

* error amplifier
XQref ref_collector vb_ref tail vss npn13G2 Nx=1
XQline line_collector line tail vss npn13G2 Nx=1
XRtail tail vss vss rppd w=0.5e-6 l=126e-6                         ; 64 kohm, 2 uA a side
XQcas_ref mirror cascode ref_collector vss npn13G2 Nx=1            ; keeps the pair near Vce = Vbe
XQcas_line gate cascode line_collector vss npn13G2 Nx=1
XMmirror mirror mirror vcc vcc sg13_hv_pmos w=16e-6 l=2e-6 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6
XMout gate mirror vcc vcc sg13_hv_pmos w=16e-6 l=2e-6 as=5.44e-12 ad=5.44e-12 ps=32.68e-6 pd=32.68e-6
XCcomp gate vss cap_cmim w=36e-6 l=36e-6                           ; 2 pF, dominant pole
Cw_gate gate vss 5f ; wire

* follower
XMfollow vcc gate line vss sg13_hv_nmos w=40e-6 l=1e-6 as=13.6e-12 ad=13.6e-12 ps=80.68e-6 pd=80.68e-6      ; no gate current, holds 200 uA within 1 mV at ss_cold
XQpull line line pull vss npn13G2 Nx=1
XRpull pull vss vss rppd w=0.5e-6 l=93e-6                          ; 47 kohm, 5 uA standing
XCline line vss cap_cmim w=36e-6 l=36e-6                           ; 2 pF decoupling
Cw_line line vss 100f ; wire to the block
.ends bias_line
