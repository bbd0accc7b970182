*-------------------------------------------------------------------------------
* output_stage.spice    cascode core, Vbe reference and sense steering
*-------------------------------------------------------------------------------

.subckt output_stage vcc vddl gnd rfin rfout bias isnk_vb2 isense cal vb2

*---- input termination, coupling and ballast
* The shunt resistor sets the input match and damps the stage below the band,
* so K stays above 1 down to 0.5 GHz. The input coil resonates the rest.
xrsh1   rfin gnd gnd rppd w=4u l=1.65u b=0     ; 124 ohm, two in parallel give 62 ohm
xrsh2   rfin gnd gnd rppd w=4u l=1.65u b=0
* C_in sets the lower corner near 100 MHz against the 1 kohm ballast.
xcin    rfin b1 cap_cmim w=40u l=40u          ; 2.4 pF, 28 ohm at 2.4 GHz
xrb     bias b1 gnd rppd w=1u l=3.7u b=0      ; R_b 1 kohm, ballast against thermal runaway and rectified-current rise

*---- lower device Q1, 8 x Nx=4
* 0.19 mA an emitter at idle keeps fT high and re x Ic drops small at the
* 0.85 mA an emitter current peak.
xq1a    c1 b1 gnd gnd npn13G2 Nx=4
xq1b    c1 b1 gnd gnd npn13G2 Nx=4
xq1c    c1 b1 gnd gnd npn13G2 Nx=4
xq1d    c1 b1 gnd gnd npn13G2 Nx=4
xq1e    c1 b1 gnd gnd npn13G2 Nx=4
xq1f    c1 b1 gnd gnd npn13G2 Nx=4
xq1g    c1 b1 gnd gnd npn13G2 Nx=4
xq1h    c1 b1 gnd gnd npn13G2 Nx=4

*---- cascode Q2, 8 x Nx=4, and sense cascode Q2c, 4 x Nx=4
* Each of Q2 and Q2c is off in one mode, so self-heating is off on both to
* avoid the zero-current stall.
xq2a    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2b    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2c    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2d    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2e    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2f    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2g    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2h    rfout b2 c1 gnd npn13G2 Nx=4 selft=0
xq2ca   isense b2c c1 gnd npn13G2 Nx=4 selft=0
xq2cb   isense b2c c1 gnd npn13G2 Nx=4 selft=0
xq2cc   isense b2c c1 gnd npn13G2 Nx=4 selft=0
xq2cd   isense b2c c1 gnd npn13G2 Nx=4 selft=0

*---- vb2 Vbe reference
* The diode runs at Q2's density (0.19 mA an emitter), so c1 = I_vb2 x R_vb2
* and follows neither Vbe nor supply. About 1 mA keeps the source resistance
* near 0.45 kohm, so Q2's base current moves c1 by under 20 mV.
xmvd    isnk_vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=10u l=2u ng=2 as=2.7p ad=2.7p ps=21.08u pd=21.08u      ; 20 uA diode, Vsg 0.55 V
xmv1    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xmv2    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xmv3    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xmv4    vb2 isnk_vb2 vcc vcc sg13_lv_pmos w=120u l=2u ng=24 as=32.4p ad=32.4p ps=252.96u pd=252.96u  ; x12, 240 uA
xqvb    vb2 vb2 nve gnd npn13G2 Nx=5 selft=0         ; 0.96 mA at Q2's density; no self-heating, like Q2, as it starts from zero current
xrvb1   nve gnd gnd rppd w=2u l=9.4u b=0              ; R_vb2 about 420 ohm with the next two in parallel
xrvb2   nve gnd gnd rppd w=2u l=9.4u b=0
xrvb3   nve gnd gnd rppd w=2u l=9.4u b=0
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
* Normal mode: b2 on vb2, b2c grounded. Calibration: b2 grounded, b2c on vb2,
* so Q1's whole current leaves through Q2c into isense.
xms2    b2 calh vb2 vcc sg13_hv_pmos w=40u l=0.45u ng=8 as=10.8p ad=10.8p ps=85.4u pd=85.4u     ; 30 ohm at Q2's base current
xmd2    b2 cal gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2c   b2c calh_n vb2 vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=5.4p ad=5.4p ps=42.7u pd=42.7u
xmd2c   b2c calb gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Q2's base must sit at RF ground, so the bypass is on b2 itself, after the switch.
xcb2a   b2 gnd cap_cmim w=60u l=60u                   ; 5.4 pF
xcb2b   b2 gnd cap_cmim w=60u l=60u                   ; 5.4 pF, 10.8 pF in all
xcb2c   b2c gnd cap_cmim w=25u l=25u                  ; 0.94 pF

.ends output_stage
