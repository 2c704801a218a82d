* slicer_core
.subckt slicer_core inp inn ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 qp qn vcc vdd vss vb
* degenerated preamp
XQamp_p amp_n inp amp_emit_p vss npn13G2 Nx=1                   ; 0.38 mA each, small load on the CTLE
XQamp_n amp_p inn amp_emit_n vss npn13G2 Nx=1
XRdeg_p amp_emit_p amp_tail vss rppd w=2e-6 l=3.78e-6           ; 520 ohm, I*R_E = 0.39 V at 0.75 mA
XRdeg_n amp_emit_n amp_tail vss rppd w=2e-6 l=3.78e-6
XQamp_tail amp_tail vb amp_sink vss npn13G2 Nx=1 m=3            ; 0.75 mA, 3 units
XRamp_sink amp_sink vss vss rppd w=6e-6 l=4.4e-6                ; 200 ohm, 600 ohm / 3
XRload_p vcc amp_p vss rppd w=2e-6 l=3.78e-6                    ; 520 ohm like R_E, gain 0.8
XRload_n vcc amp_n vss rppd w=2e-6 l=3.78e-6

* DAC cascodes
* Every DAC collector hangs on dac_p or dac_n, about 0.25 pF in all, so the
* cascodes keep that off the preamp outputs.
XQcas_p amp_p cascode dac_p vss npn13G2 Nx=1
XQcas_n amp_n cascode dac_n vss npn13G2 Nx=1
XRcas_top vcc cascode vss rppd w=1e-6 l=97.4e-6                 ; 25 kohm, base at 0.8 VCC
XRcas_bottom cascode vss vss rppd w=1e-6 l=390e-6               ; 100 kohm, 20 uA
XCcas cascode vss cap_cmim w=10e-6 l=10e-6                      ; 0.15 pF

* threshold DAC, 5 mV a code, current pulled from amp_p raises the threshold
* Bit k is 2^k copies of the LSB cell (npn13G2 Nx=1 near 9 uA, rppd, NMOS), so every bit
* runs at one current density. A bit that is off has its emitter held at VDD by the PMOS,
* which keeps the operating point defined.
XQdlev0 dac_p vb dlev_emit0 vss npn13G2 Nx=1
XRdlev0 dlev_emit0 dlev_switch0 vss rppd w=1e-6 l=118e-6        ; 30 kohm
XMdlev0 dlev_switch0 dlev0 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 1.6 kohm on, 6 % of the bit's resistor
XMdlev0_off dlev_emit0 dlev0 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQdlev1 dac_p vb dlev_emit1 vss npn13G2 Nx=1 m=2
XRdlev1 dlev_emit1 dlev_switch1 vss rppd w=1e-6 l=58.7e-6
XMdlev1 dlev_switch1 dlev1 vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMdlev1_off dlev_emit1 dlev1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQdlev2 dac_p vb dlev_emit2 vss npn13G2 Nx=1 m=4
XRdlev2 dlev_emit2 dlev_switch2 vss rppd w=1e-6 l=29.2e-6
XMdlev2 dlev_switch2 dlev2 vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMdlev2_off dlev_emit2 dlev2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQdlev3 dac_p vb dlev_emit3 vss npn13G2 Nx=1 m=8
XRdlev3 dlev_emit3 dlev_switch3 vss rppd w=1e-6 l=14.5e-6
XMdlev3 dlev_switch3 dlev3 vss vss sg13_hv_nmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u
XMdlev3_off dlev_emit3 dlev3 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQdlev4 dac_p vb dlev_emit4 vss npn13G2 Nx=1 m=16
XRdlev4 dlev_emit4 dlev_switch4 vss rppd w=1e-6 l=7.1e-6
XMdlev4 dlev_switch4 dlev4 vss vss sg13_hv_nmos w=48u l=0.45u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
XMdlev4_off dlev_emit4 dlev4 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQdlev5 dac_p vb dlev_emit5 vss npn13G2 Nx=1 m=32
XRdlev5 dlev_emit5 dlev_switch5 vss rppd w=1e-6 l=3.41e-6
XMdlev5 dlev_switch5 dlev5 vss vss sg13_hv_nmos w=96u l=0.45u ng=8 as=21.8p ad=18.2p ps=124u pd=99u
XMdlev5_off dlev_emit5 dlev5 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* offset trim DAC, 2.0 mV a code at tt, offset binary
* With 1.5 mV a code the range was +-41 mV at ff and ss_cold, against an offset before trim
* of 40 mV at 3 sigma, mostly the slicer's own. 1.4 times the current gives +-55 mV there
* and leaves at most one code, 2.2 mV at ss, after trim.
* The bits pull from amp_p against a fixed 32-LSB cell on amp_n, so code 32 is zero
* and a higher code raises the threshold.
XQtrim0 dac_p vb trim_emit0 vss npn13G2 Nx=1                    ; near 3.5 uA
XRtrim0 trim_emit0 trim_switch0 vss rppd w=1e-6 l=317.8e-6        ; 82 kohm
XMtrim0 trim_switch0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 4.9 kohm on, 6 % of the bit's resistor
XMtrim0_off trim_emit0 trim0 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQtrim1 dac_p vb trim_emit1 vss npn13G2 Nx=1 m=2
XRtrim1 trim_emit1 trim_switch1 vss rppd w=1e-6 l=158.5e-6
XMtrim1 trim_switch1 trim1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrim1_off trim_emit1 trim1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQtrim2 dac_p vb trim_emit2 vss npn13G2 Nx=1 m=4
XRtrim2 trim_emit2 trim_switch2 vss rppd w=1e-6 l=79.21e-6
XMtrim2 trim_switch2 trim2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtrim2_off trim_emit2 trim2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQtrim3 dac_p vb trim_emit3 vss npn13G2 Nx=1 m=8
XRtrim3 trim_emit3 trim_switch3 vss rppd w=1e-6 l=39.49e-6
XMtrim3 trim_switch3 trim3 vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtrim3_off trim_emit3 trim3 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQtrim4 dac_p vb trim_emit4 vss npn13G2 Nx=1 m=16
XRtrim4 trim_emit4 trim_switch4 vss rppd w=1e-6 l=19.64e-6
XMtrim4 trim_switch4 trim4 vss vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMtrim4_off trim_emit4 trim4 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQtrim5 dac_p vb trim_emit5 vss npn13G2 Nx=1 m=32
XRtrim5 trim_emit5 trim_switch5 vss rppd w=1e-6 l=9.637e-6
XMtrim5 trim_switch5 trim5 vss vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMtrim5_off trim_emit5 trim5 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XQtrim_mid dac_n vb trim_emit_mid vss npn13G2 Nx=1 m=32         ; copy of bit 5, always on
XRtrim_mid trim_emit_mid trim_switch_mid vss rppd w=1e-6 l=9.637e-6
XMtrim_mid trim_switch_mid vdd vss vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMtrim_mid_off trim_emit_mid vdd vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* master latch, tracks while ckp is low and holds the sample from ckp rising
XQmaster_dp master_n amp_p master_track vss npn13G2 Nx=1
XQmaster_dn master_p amp_n master_track vss npn13G2 Nx=1
XQmaster_hp master_n master_p master_hold vss npn13G2 Nx=1
XQmaster_hn master_p master_n master_hold vss npn13G2 Nx=1
XQmaster_ct master_track ckn master_tail vss npn13G2 Nx=1
XQmaster_ch master_hold ckp master_tail vss npn13G2 Nx=1
XQmaster_tail master_tail vb master_sink vss npn13G2 Nx=1 m=2   ; 0.5 mA, 2 units
XRmaster_sink master_sink vss vss rppd w=4e-6 l=4.4e-6          ; 300 ohm, 600 ohm / 2
XRmaster_load_p vcc master_p vss rppd w=2e-6 l=2.53e-6          ; 360 ohm, 180 mV is enough for the slave
XRmaster_load_n vcc master_n vss rppd w=2e-6 l=2.53e-6

* slave latch, passes the sample while ckp is high and holds it while ckp is low
* The slave's outputs swing just as the master starts to regenerate. Through the data
* pair's Cbc that swing pushed the master towards the previous bit (2 to 5 mV of
* hysteresis at the input), so each master node also gets a Cbc to the other output.
XQslave_dp qn master_p slave_track vss npn13G2 Nx=1
XQslave_dn qp master_n slave_track vss npn13G2 Nx=1
XQslave_xp qp master_p master_p vss npn13G2 Nx=1                ; base-collector junction only
XQslave_xn qn master_n master_n vss npn13G2 Nx=1
XQslave_hp qn qp slave_hold vss npn13G2 Nx=1
XQslave_hn qp qn slave_hold vss npn13G2 Nx=1
XQslave_ct slave_track ckp slave_tail vss npn13G2 Nx=1
XQslave_ch slave_hold ckn slave_tail vss npn13G2 Nx=1
XQslave_tail slave_tail vb slave_sink vss npn13G2 Nx=1 m=2      ; 0.5 mA, 2 units
XRslave_sink slave_sink vss vss rppd w=4e-6 l=4.4e-6            ; 300 ohm, 600 ohm / 2
XRslave_load_p vcc qp vss rppd w=2e-6 l=3.62e-6                 ; 500 ohm, 250 mV
XRslave_load_n vcc qn vss rppd w=2e-6 l=3.62e-6
.ends slicer_core
