*-------------------------------------------------------------------------------
* vtoi.spice    envelope difference to injection current into x
*-------------------------------------------------------------------------------

.subckt vtoi vcc vddl gnd env envref isrc_tail isrc_dz inj_on inj_rng0 inj_rng1 x

*-------------------------------------------------------------------------------
* References
*-------------------------------------------------------------------------------
xnref      isrc_tail isrc_tail gnd gnd sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u           ; 20 uA reference
xnbias     bias_p    isrc_tail gnd gnd sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpbias     bias_p    bias_p    vcc vcc sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u           ; 1 uA a square for the sourced copies
xnsink     common    isrc_tail gnd gnd sg13_lv_nmos w=8u l=32u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u          ; 2.5 uA, the loop's supply never starves
xplow      low_gate  bias_p    vcc vcc sg13_lv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; 10 nA
xnlow      low_gate  low_gate  gnd gnd sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*-------------------------------------------------------------------------------
* Input pair
*-------------------------------------------------------------------------------
* PMOS, because env falls to about 0.2 V at 105 C under full drive. The 5:4
* size ratio sets the threshold, n V_T ln 1.25, so it is PTAT and no two
* large currents are subtracted to form it.
xptail     tail      bias_p    vcc vcc sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u          ; 80 uA, the drains slew at twice the rate
xrenv      tail      src_env   gnd rppd w=2u l=34.5u b=0                                                         ; 4.5 kohm, the same 0.36 V of range
xrref      tail      src_ref   gnd rppd w=2u l=34.5u b=0
xpenv      drain_env env       src_env src_env sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=187u pd=166u ; weak inversion, own wells
xpref      drain_ref envref    src_ref src_ref sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228u pd=208u    ; 5:4, V_th = n V_T ln 1.25

*-------------------------------------------------------------------------------
* Load mirror and rectifier
*-------------------------------------------------------------------------------
xnload     drain_env drain_env deg_env  gnd sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xncopy     drain_ref drain_env deg_copy gnd sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xrdegenv   deg_env   gnd       gnd rppd w=2u l=19.1u b=0                                                         ; 2.5 kohm, 0.1 V at 40 uA
xrdegcopy  deg_copy  gnd       gnd rppd w=2u l=19.1u b=0
xnrect     steer     rect_gate drain_ref gnd sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u       ; small source, so drain_ref slews fast

* The rectifier gate sits one rectifier Vgs above the load's drain, so that
* both mirror drains match where injection starts; the copy is steep in its
* drain voltage there. The shift current also enters the copy side, where it
* cancels.
xpshift    rect_gate bias_p    vcc vcc sg13_lv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; 80 nA
xpmatch    drain_ref bias_p    vcc vcc sg13_lv_pmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnshift    rect_gate rect_gate drain_env gnd sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

*-------------------------------------------------------------------------------
* Translinear loop
*-------------------------------------------------------------------------------
* The degenerated pair has the range but a gain set by its resistor, so its
* rectified current is scaled here by a translinear loop in weak inversion.
* steer and cell share source and bulk, so i_cell = i_steer (18/40)
* (I_beta / I_fixed), and the loop around steer holds i_steer at the
* rectified current. All four devices sit in the vcc well.
xrtop      vcc       loop_top  gnd rhigh w=0.5u l=4.8u b=0                                                       ; 14.5 kohm, the common node's headroom
xpfixed    fixed_gate fixed_gate loop_top vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xpbeta     beta_gate beta_gate loop_top vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xpsteer    steer     fixed_gate common vcc sg13_lv_pmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=226u pd=215u
xpcell     cell_out  beta_gate  common vcc sg13_lv_pmos w=99u l=0.5u ng=20 as=20p ad=19.1p ps=112u pd=107u          ; 0.525 mA/V at slow_hot, OP1dB 10 dBm there (design notes 13.12)
xpsupply   common    steer     vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u          ; steer sits 0.1 V below common at slow_hot
xnstand    steer     low_gate  gnd gnd sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; 10 nA keeps the loop biased at zero drive

* fixed current, 5.8 uA at typ, cascoded against the drain of the diode
xpfixfeed  fixed_top bias_p    vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xnfixtop   fixed_top fixed_top fixed_mir gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnfixmir   fixed_mir fixed_mir gnd gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnfixcas   fixed_gate fixed_top fixed_cas gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnfix      fixed_cas fixed_mir gnd gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

*-------------------------------------------------------------------------------
* Gain sensor
*-------------------------------------------------------------------------------
* The collector takes isrc_dz and four times as much again, 100 uA and about
* 0.1 mW at every corner, so the sensor heats itself equally everywhere. The
* follower feeds the base from a diode that carries the base current alone.
* The capacitor closes the loop as a diode at high frequency, where the
* follower is slow at tens of nA.
xqbeta     isrc_dz   beta_base gnd gnd npn13G2 Nx=1
xpcoll     isrc_dz   bias_p    vcc vcc sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u          ; 80 uA
xnfollow   base_feed isrc_dz   beta_base gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbeta     isrc_dz   beta_base cap_cmim w=18u l=18u                                                              ; 0.49 pF

* base current times 40, cascoded like the fixed current
xpbase     base_feed base_feed vcc vcc sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbasecopy beta_top  base_feed vcc vcc sg13_lv_pmos w=160u l=4u ng=40 as=31.6p ad=30.4p ps=184u pd=175u
xnbasetop  beta_top  beta_top  beta_mir gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnbasemir  beta_mir  beta_mir  gnd gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnbasecas  beta_gate beta_top  beta_cas gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnbasecopy beta_cas  beta_mir  gnd gnd sg13_lv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

*-------------------------------------------------------------------------------
* Cell mirror and range units
*-------------------------------------------------------------------------------
* Thick oxide, so that the units leak nothing with their gate near ground.
* Each unit copies the cell current twice, cascoded to match the diode.
xncasdiode cell_out  cas_gate  cell_mid gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xncell     cell_mid  cell_out  cell_sw  gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xnswcell   cell_sw   vddl      gnd      gnd sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; the units' switch drop, scaled
xncas0     out_gate  cas_gate  mid0     gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xncas1     out_gate  cas_gate  mid1     gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xncas2     out_gate  cas_gate  mid2     gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xnunit0    mid0      cell_out  unit0    gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnunit1    mid1      cell_out  unit1    gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xnunit2    mid2      cell_out  unit2    gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xnswbase   unit0     inj_on    gnd      gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnswbit0   unit1     on_bit0   gnd      gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnswbit1   unit2     on_bit1   gnd      gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* cascode gate, 5 uA through a diode and 39.9 kohm
xpcasfeed  cas_gate  bias_p    vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xncasbias  cas_gate  cas_gate  cas_deg gnd sg13_hv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrcas      cas_deg   gnd       gnd rppd w=1u l=153u b=0

* range bits, each gated by inj_on
xpand0a    on_bit0_n inj_on    vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpand0b    on_bit0_n inj_rng0  vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand0a    on_bit0_n inj_on    and0_mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand0b    and0_mid  inj_rng0  gnd  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv0     on_bit0   on_bit0_n vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninv0     on_bit0   on_bit0_n gnd  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpand1a    on_bit1_n inj_on    vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpand1b    on_bit1_n inj_rng1  vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand1a    on_bit1_n inj_on    and1_mid gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand1b    and1_mid  inj_rng1  gnd  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv1     on_bit1   on_bit1_n vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninv1     on_bit1   on_bit1_n gnd  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*-------------------------------------------------------------------------------
* Output mirror into Q1's base
*-------------------------------------------------------------------------------
* Thick oxide. The widths of xpout and xpcell set G, 0.205 mA/V at typ and
* inj_rng 2 (vtoi_law, 2026-12-24). A G 20% lower let slow_cold's gain at
* 7 dBm output fall 1.09 dB (design notes 13.6). The output's port keeps the
* name x of the first design, whose injection went into the replica.
xpoutdiode out_gate  out_gate  vcc vcc sg13_hv_pmos w=350u l=0.7u ng=18 as=72.3p ad=66.5p ps=396u pd=357u
xpout      out_drain out_gate  vcc vcc sg13_hv_pmos w=108u l=0.7u ng=5 as=23.2p ad=23.2p ps=135u pd=135u

*-------------------------------------------------------------------------------
* Standby and hard off
*-------------------------------------------------------------------------------
* A standby current keeps the cell mirror and the output diode near their
* working point at zero drive, so injection starts without the 0.6 V slew of
* out_gate from vcc. A series switch keeps the standby and any leakage of the
* loop from the output: it closes once the cell current passes twice the
* standby, read by four cell copies against eight standby units. At zero
* drive the loop adds 3 to 36 nA to the cell at the four corners. The
* output steps by twice the standby times the output ratio where the switch
* closes, about 0.4 uA at typ, and at fast_cold, where 1 uA into Q1's base
* moves the gain by about 0.7 dB, a 0.3 uA standby's step raised the gain by
* 0.2 dB more.
xpstandby  cell_out  bias_p    vcc  vcc  sg13_lv_pmos w=0.5u l=7.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; 0.1 uA at typ, a small step where the switch closes
xncasdet   detect    cas_gate  det_mid gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xnunitdet  det_mid   cell_out  det_sw  gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u        ; four cell copies, the current that slews detect
xnswdet    det_sw    vddl      gnd     gnd sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xpdetpull  detect    bias_p    vcc  vcc  sg13_lv_pmos w=4u l=7.5u ng=8 as=0.85p ad=0.75p ps=9.8u pd=8.5u         ; eight standby units, twice the copied standby
xpdetinv   off_n     detect    vcc  vcc  sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; strong, trips soon after detect leaves vcc
xndetinv   off_n     detect    gnd  gnd  sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the switch closes while off_n and on_hv are both high
xpnanda    sw_n      off_n     vcc  vcc  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnandb    sw_n      on_hv     vcc  vcc  sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnanda    sw_n      off_n     nand_mid gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnnandb    nand_mid  on_hv     gnd  gnd  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsw       x         sw_n      out_drain vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u ; low drop at the top current

* inj_on low holds out_gate at vcc; thick oxide where a gate swings the full vcc
xpinv      on_n      inj_on    vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninv      on_n      inj_on    gnd  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlvl      on_hv_n   inj_on    gnd  gnd  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 4x the PMOS, flips at vddl = 1.14 V
xnlvln     on_hv     on_n      gnd  gnd  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xplvl      on_hv_n   on_hv     vcc  vcc  sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplvln     on_hv     on_hv_n   vcc  vcc  sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpclamp    out_gate  on_hv     vcc  vcc  sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
cw_env     env       gnd  10f
cw_envref  envref    gnd  10f
cw_tail    tail      gnd  20f
cw_denv    drain_env gnd  20f
cw_dref    drain_ref gnd  20f
cw_steer   steer     gnd  20f
cw_common  common    gnd  30f
cw_cell    cell_out  gnd  30f
cw_gate    out_gate  gnd  60f
cw_x       x         gnd  40f
cw_det     detect    gnd  10f
cw_base    beta_base gnd  10f
cw_coll    isrc_dz   gnd  10f

.ends vtoi
