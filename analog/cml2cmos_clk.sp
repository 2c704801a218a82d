* cml to cmos converter for the clock, at the C4 follower level
.subckt cml2cmos_clk inp inn out vcc vdd vss vb

* preamp
* The inputs sit about 1 V below vcc, where the data converter's tail saturates and its pair
* sees up to 1.9 V Vce. Here the tail mirrors ref_n, and a cascode with its base 0.2 V below
* vcc holds the pair's collectors near the input level. The tail runs above the data
* converter's 40 uA into lower loads to make up the cascode's delay.
XQpre_a mid_n inp pre_e vss npn13G2 Nx=1
XQpre_b mid_p inn pre_e vss npn13G2 Nx=1
XQcas_a pre_n cas mid_n vss npn13G2 Nx=1
XQcas_b pre_p cas mid_p vss npn13G2 Nx=1
XMpre_t pre_e ref_n vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=5 ; about 55 uA
XRpre_p vcc pre_p vss rppd w=0.5e-6 l=15e-6        ; 7.8 kohm, 0.45 V swing
XRpre_n vcc pre_n vss rppd w=0.5e-6 l=15e-6

* cascode base
XQcas_s cas_c vb cas_e vss npn13G2 Nx=1            ; 10 uA
XRcas_e cas_e vss vss rppd w=0.5e-6 l=46e-6
XRcas vcc cas vss rppd w=0.5e-6 l=39e-6            ; 20 kohm, 0.2 V
XRcas_c cas cas_c vss rppd w=0.5e-6 l=156e-6       ; 0.8 V, keeps vce under 1.6 V at ff

* followers
XQfol_p vcc pre_p fol_p vss npn13G2 Nx=1
XQfol_n vcc pre_n fol_n vss npn13G2 Nx=1
XQsink_p sink_pc vb sink_pe vss npn13G2 Nx=1       ; 20 uA, sets the falling slew
XRsink_pc fol_p sink_pc vss rppd w=0.5e-6 l=19e-6  ; 0.2 V, keeps vce under 1.6 V at ff
XRsink_p sink_pe vss vss rppd w=0.5e-6 l=21e-6
XQsink_n sink_nc vb sink_ne vss npn13G2 Nx=1
XRsink_nc fol_n sink_nc vss rppd w=0.5e-6 l=19e-6
XRsink_n sink_ne vss vss rppd w=0.5e-6 l=21e-6

* dividers into the vdd domain
* The pair's gates sit at 0.62 of the follower level, 0.95 to 1.11 V over the corners,
* below the 1.32 V that the thin oxide allows. The capacitors keep the step flat.
XRdiv_pt fol_p div_p vss rppd w=0.5e-6 l=44e-6      ; 0.62 of the follower level, 28 uA
XRdiv_pb div_p vss vss rppd w=0.5e-6 l=72e-6
XCdiv_pt fol_p div_p cap_cmim w=4.1e-6 l=4.1e-6     ; 25 fF
XCdiv_pb div_p vss cap_cmim w=3.0e-6 l=3.0e-6       ; 14 fF, plus the pair's gate
XRdiv_nt fol_n div_n vss rppd w=0.5e-6 l=44e-6
XRdiv_nb div_n vss vss rppd w=0.5e-6 l=72e-6
XCdiv_nt fol_n div_n cap_cmim w=4.1e-6 l=4.1e-6
XCdiv_nb div_n vss cap_cmim w=3.0e-6 l=3.0e-6

* tail reference
* The thick mirror feeds a thin diode, which holds ref_n near 0.5 V.
XQref ref_p vb ref_e vss npn13G2 Nx=1              ; 10 uA
XRref ref_e vss vss rppd w=0.5e-6 l=46e-6
XMref_p ref_p ref_p vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_m ref_n ref_p vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_n ref_n ref_n vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator
* Each side reaches cmp through its own mirror, so cmp swings rail to rail and
* the first inverter switches near the middle of its swing at every corner.
XMtail tail ref_n vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=3 ; 30 uA
XMin_p load_p div_p tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin_n load_n div_n tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_p load_p load_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_n load_n load_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMup cmp load_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the load current
XMturn turn load_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMturn_d turn turn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdown cmp turn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the load current

* output inverters
XMinv1_p cmp_b cmp vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; threshold sets the duty cycle
XMinv1_n cmp_b cmp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMinv2_p out cmp_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinv2_n out cmp_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cml2cmos_clk
