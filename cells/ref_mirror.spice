*-------------------------------------------------------------------------------
* ref_mirror.spice    iref mirrors to every block, supply-ready detector
*-------------------------------------------------------------------------------

.subckt ref_mirror vcc vddl gnd iref ready isrc_dac isnk_vb2 isrc_fol isrc_tail
+ isrc_dz isnk_det isnk_cref isrc_cmp

*---- iref diode, stacked so every copy is cascoded
* Long and wide for matching: 160 um2 keeps the copy into isnk_cref near
* 0.35% sigma. The cascode devices hold each copy's drain at the diode's Vgs.
xmd     n0 n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u    ; 20 uA at Vgs 0.7 V
xmdc    iref iref n0 gnd sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u     ; cascode diode, Vgs 0.45 V

*---- sunk copies, 20 uA each
xmk0    nk0 n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmkc0   isnk_vb2 iref nk0 gnd sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmk1    nk1 n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmkc1   isnk_det iref nk1 gnd sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmk2    nk2 n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmkc2   isnk_cref iref nk2 gnd sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmk3    nk3 n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmkc3   npd iref nk3 gnd sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u

*---- PMOS diode for the sourced copies
xmpd    npd npd vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u    ; Vsg 0.6 V at 20 uA
xmp0    isrc_dac npd vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmp1    isrc_fol npd vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmp2    isrc_tail npd vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmp3    isrc_dz npd vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmp4    isrc_cmp npd vcc vcc sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=21.36u pd=21.36u

*---- supply-ready detector
* ready needs iref flowing and vcc above I x R_det plus an HV threshold,
* from 1.40 V (fast_cold) to 1.63 V (slow_cold) on the ready bench. It only has
* to sit below the 1.71 V minimum at every corner, because rst_n is held low
* until the supplies are valid. HV devices wherever a gate can see the whole
* of vcc.
xmrd    nrd n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u    ; 20 uA through R_det
xrdet0  vcc nrdet1 gnd rppd w=0.5u l=7u b=0     ; R_det 33.6 kohm
xrdet1  nrdet1 nrdet2 gnd rppd w=0.5u l=19u b=0
xrdet2  nrdet2 nrdet3 gnd rppd w=0.5u l=19u b=0
xrdet3  nrdet3 nrd gnd rppd w=0.5u l=19u b=0
* Hysteresis. Once ready is high the switch shorts the top 3.6 kohm, so vcc
* must fall some 60 mV below the rising threshold before ready drops, and
* noise on vcc near 1.71 V at slow_cold can't make it chatter. The switch sits
* at vcc and takes its gate from a vcc inverter of rdyh. Driven from rdyb
* instead, its gate load held ready high while vddl rose with vcc absent.
xmhy    nrdet1 rdyh_n vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 as=10.8p ad=10.8p ps=85.4u pd=85.4u
xmth    nth nrd gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=5.36u pd=5.36u    ; on once nrd clears its threshold
xmtl    nth npd vcc vcc sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=6.36u pd=6.36u    ; 5 uA load

* iref sense. The pull-up is a resistor, so that it holds nir high from a
* vcc of about 1 V with no iref at all. 219 kohm passes 5 to 8 uA, under
* half of the 20 uA copy.
xrir0   vcc nir1 gnd rhigh w=0.5u l=37u b=0
xrir1   nir1 nir gnd rhigh w=0.5u l=37u b=0
xmis    nir n0 gnd gnd sg13_lv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u

*---- nor of 'vcc low' and 'iref missing', then down to vddl
xmo1    no1 nth vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmo2    rdyh nir no1 vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmo3    rdyh nth gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xmo4    rdyh nir gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xmhi1   rdyh_n rdyh vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u    ; gate of the hysteresis switch
xmhi2   rdyh_n rdyh gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xml1    rdyb rdyh vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=5.36u pd=5.36u    ; vddl inverter, HV gates take vcc levels
xml2    rdyb rdyh gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xml3    ready rdyb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xml4    ready rdyb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u

*---- estimated wire loads
cw_n0     n0 gnd 20f
cw_npd    npd gnd 20f

.ends ref_mirror
