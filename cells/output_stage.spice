*-------------------------------------------------------------------------------
* output_stage.spice    cascode core, Vbe reference and sense steering
*-------------------------------------------------------------------------------

.subckt output_stage vcc vddl gnd rfin rfout bias isnk_vb2 isense cal vb2 inj

*---- input termination, coupling and ballast
* The shunt resistor damps the stage below the band, so K stays above 1 down
* to 0.5 GHz. At 116 ohm it takes less of the input power than the 62 ohm of
* the first cut: 1.8 dB more gain for S11 near -9 dB.
xrsh1   rfin gnd gnd rppd w=4u l=3.3u b=0      ; 232 ohm, two in parallel give 116 ohm
xrsh2   rfin gnd gnd rppd w=4u l=3.3u b=0
* C_in sets the lower corner near 27 MHz against R_b and Q1's input
* resistance (3.5 kohm at typ).
xcin    rfin b1 cap_cmim w=40u l=40u          ; 2.4 pF, 28 ohm at 2.4 GHz
xrb     bias b1 gnd rppd w=1u l=33.4u b=0     ; R_b 8.75 kohm, so the bias sags under drive even at fast_cold

*---- injection into b1
* The injection supplies Q1's added base current directly, so x and the
* replica stay at their idle levels under drive and R_b is not bounded by
* x's headroom. Any current at zero drive moves Iq by I R_b / V_T (3.4% for
* 100 nA at typ), so the source must be hard off there. The resistor keeps
* the source's drain capacitance off b1.
xriso   inj b1 gnd rppd w=1u l=7.4u b=0       ; 1.99 kohm

*---- lower device Q1, 16 x Nx=4
* 0.09 mA an emitter at idle. The area is set by the knee at the current
* peak of full injection (about 1.2 mA an emitter), not by the idle current.
xq1a    c1 b1 gnd gnd npn13G2 Nx=4
xq1b    c1 b1 gnd gnd npn13G2 Nx=4
xq1c    c1 b1 gnd gnd npn13G2 Nx=4
xq1d    c1 b1 gnd gnd npn13G2 Nx=4
xq1e    c1 b1 gnd gnd npn13G2 Nx=4
xq1f    c1 b1 gnd gnd npn13G2 Nx=4
xq1g    c1 b1 gnd gnd npn13G2 Nx=4
xq1h    c1 b1 gnd gnd npn13G2 Nx=4
xq1i    c1 b1 gnd gnd npn13G2 Nx=4
xq1j    c1 b1 gnd gnd npn13G2 Nx=4
xq1k    c1 b1 gnd gnd npn13G2 Nx=4
xq1l    c1 b1 gnd gnd npn13G2 Nx=4
xq1m    c1 b1 gnd gnd npn13G2 Nx=4
xq1n    c1 b1 gnd gnd npn13G2 Nx=4
xq1o    c1 b1 gnd gnd npn13G2 Nx=4
xq1p    c1 b1 gnd gnd npn13G2 Nx=4

*---- cascode Q2, 16 x Nx=4, and sense cascode Q2c, 4 x Nx=4
xq2a    rfout b2 c1 gnd npn13G2 Nx=4
xq2b    rfout b2 c1 gnd npn13G2 Nx=4
xq2c    rfout b2 c1 gnd npn13G2 Nx=4
xq2d    rfout b2 c1 gnd npn13G2 Nx=4
xq2e    rfout b2 c1 gnd npn13G2 Nx=4
xq2f    rfout b2 c1 gnd npn13G2 Nx=4
xq2g    rfout b2 c1 gnd npn13G2 Nx=4
xq2h    rfout b2 c1 gnd npn13G2 Nx=4
xq2i    rfout b2 c1 gnd npn13G2 Nx=4
xq2j    rfout b2 c1 gnd npn13G2 Nx=4
xq2k    rfout b2 c1 gnd npn13G2 Nx=4
xq2l    rfout b2 c1 gnd npn13G2 Nx=4
xq2m    rfout b2 c1 gnd npn13G2 Nx=4
xq2n    rfout b2 c1 gnd npn13G2 Nx=4
xq2o    rfout b2 c1 gnd npn13G2 Nx=4
xq2p    rfout b2 c1 gnd npn13G2 Nx=4
xq2ca   isense b2c c1 gnd npn13G2 Nx=4
xq2cb   isense b2c c1 gnd npn13G2 Nx=4
xq2cc   isense b2c c1 gnd npn13G2 Nx=4
xq2cd   isense b2c c1 gnd npn13G2 Nx=4

*---- vb2 Vbe reference
* The diode runs at Q2's density (0.09 mA an emitter), so c1 = I_vb2 x R_vb2
* and follows neither Vbe nor supply. About 1 mA keeps the source resistance
* low enough to sink Q2's reverse base current.
xmvd    isnk_vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=10u l=2u ng=2 as=2.7p ad=2.7p ps=21.08u pd=21.08u      ; 20 uA diode, Vsg 0.55 V
xmv1    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xmv2    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xmv3    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xmv4    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xqvb    vb2 vb2 nve gnd npn13G2 Nx=10                 ; 0.96 mA at Q2's density
xrvb1   nve gnd gnd rppd w=2u l=18.3u b=0             ; R_vb2 about 800 ohm with the next two in parallel, c1 near 0.7 V
xrvb2   nve gnd gnd rppd w=2u l=18.3u b=0
xrvb3   nve gnd gnd rppd w=2u l=18.3u b=0
xcvb    vb2 gnd cap_cmim w=30u l=30u                  ; 1.35 pF, keeps the reference quiet

*---- cal level shifter, vddl to vcc
* HV devices, because the shifted levels reach 1.89 V across LV gates.
xmli    calb cal gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlip   calb cal vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmln1   calh_n cal gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; wide, since vddl barely clears the HV threshold
xmln2   calh calb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlp1   calh_n calh vcc vcc sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u     ; weak, so the pull-downs win
xmlp2   calh calh_n vcc vcc sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u

*---- base steering
* Normal mode: b2 on vb2, b2c on nve. Calibration: b2 grounded, b2c on vb2,
* so Q1's whole current leaves through Q2c into isense.
* b2c is held at nve, c1's own DC level, rather than grounded. A grounded base
* took c1's whole swing as reverse Veb on Q2c (0.9 V at 7 dBm output against
* BVebo of 1.0 V), while at nve Q2c sees only the swing and stays off at its
* trough.
xms2    b2s calh vb2 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.4p ad=5.4p ps=42.7u pd=42.7u      ; small against R_b2
xmd2    b2 cal gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2c   b2c calh_n vb2 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.4p ad=5.4p ps=42.7u pd=42.7u
xmh2c   b2c calh_n nve gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; HV, gate at vcc; carries only leakage
xcb2c   b2c gnd cap_cmim w=25u l=25u                  ; 0.94 pF

*---- Q2 base divider
* Q2's base follows a share of the collector swing set by C_f against C_b2,
* so c1 swings with it and Q1 takes its part of the Vce. Q2's own Cbc (about
* 60 fF) is too small and too nonlinear to set the share alone. R_b2 keeps
* vb2's bypass off the divider at RF and holds b2 on vb2 at DC.
* R_f damps the loop that C_f closes around Q2. Without it K fell to 0.9
* between 6 and 16 GHz.
xrb2    b2s b2 gnd rppd w=2u l=1.7u b=0               ; R_b2 0.25 kohm, 5 times C_b2's reactance at 2.4 GHz
xrf2    rfout nf gnd rppd w=10u l=1u b=0              ; R_f 33 ohm
xcf2    nf b2 cap_cmim w=17u l=17u                    ; C_f 0.43 pF
xcb2a   b2 gnd cap_cmim w=21u l=21u                   ; C_b2 0.66 pF
xcb2b   b2 gnd cap_cmim w=21u l=21u                   ; 0.66 pF, 1.32 pF in all

.ends output_stage
