*-------------------------------------------------------------------------------
* vtoi.spice    envelope to injection current, with dead zone
*-------------------------------------------------------------------------------

.subckt vtoi vcc vddl gnd env envref isrc_tail isrc_dz inj_on inj_rng0 inj_rng1 x

*-------------------------------------------------------------------------------
* Tail current
*-------------------------------------------------------------------------------
* 100 uA units: base, one on inj_rng0, two on inj_rng1
xntdiode   isrc_tail  isrc_tail  gnd  gnd  sg13_lv_nmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; 20 uA reference
xntbase    tail_sum   isrc_tail  gnd  gnd  sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p  ps=62.1u pd=41.5u   ; 5x the diode
xntbit0    tail_bit0  isrc_tail  gnd  gnd  sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p  ps=62.1u pd=41.5u
xntbit1a   tail_bit1  isrc_tail  gnd  gnd  sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p  ps=62.1u pd=41.5u
xntbit1b   tail_bit1  isrc_tail  gnd  gnd  sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p  ps=62.1u pd=41.5u

* range and enable switches
xnswbit0   tail_sum   inj_rng0   tail_bit0  gnd  sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  ; under 20 mV drop at
xnswbit1   tail_sum   inj_rng1   tail_bit1  gnd  sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p  ad=3.8p  ps=41.4u pd=20.8u  ; vddl = 1.14 V, so the
xnswon     tail       inj_on     tail_sum   gnd  sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p  ps=62.1u pd=41.5u  ; tail keeps its headroom

*-------------------------------------------------------------------------------
* Input pair
*-------------------------------------------------------------------------------
xnref      drain_ref  envref  src_ref  gnd  sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=187u pd=166u  ; weak inversion, 0.3 mV sigma
xnenv      drain_env  env     src_env  gnd  sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=187u pd=166u

* Degeneration spreads the output over about 140 mV of envelope, 8 dB of
* drive. Undegenerated, the pair went from 10 to 250 uA within 4 dB of drive
* and the gain rose 2.4 dB above its small-signal value at slow_hot.
xrdegref   src_ref    tail    gnd  rppd w=2u l=3.5u b=0      ; 490 ohm
xrdegenv   src_env    tail    gnd  rppd w=2u l=3.5u b=0

* Cascodes hold both pair drains equal. Without them out_gate rises to vcc in
* the dead zone and the pair's output conductance eats most of the threshold.
xncasref   out_gate   isrc_dz  drain_ref  gnd  sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xncasenv   load       isrc_dz  drain_env  gnd  sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

*-------------------------------------------------------------------------------
* Load mirror
*-------------------------------------------------------------------------------
* low Vdsat and long channel, so the copy pulls out_gate within 0.14 V of vcc in the dead zone
xpload     load      load  vcc  vcc  sg13_lv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=367u pd=326u
xpcopy     out_gate  load  vcc  vcc  sg13_lv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=367u pd=326u

*-------------------------------------------------------------------------------
* Dead-zone current
*-------------------------------------------------------------------------------
* The 20 uA reference runs through two stacked diodes. The top one biases the
* cascodes, so isrc_dz sits between 0.94 and 1.16 V.
xndzcas    isrc_dz   isrc_dz   dz_gate  gnd  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndzdiode1 dz_gate   dz_gate   gnd      gnd  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndzdiode2 dz_gate   dz_gate   gnd      gnd  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The lower diodes get 20 uA less a fixed 18 uA, plus a current that follows
* the HBT current gain. The stage needs injection early where the gain is low
* (slow_hot) and none before 7 dBm out where it is high (fast at 105 C), so a
* dead zone set by temperature alone could not serve both.
xndzfix    dz_gate    isrc_tail  gnd       gnd  sg13_lv_nmos w=7.52u l=1u ng=1 as=2.56p ad=2.56p ps=15.7u pd=15.7u  ; sets the typ threshold, 44 mV

* The base current of the gain sensor is the Vgs difference of a 1:4 pair in
* weak inversion over rhigh, divided by 100, so the sensor's share also rises
* with temperature and falls with the resistor corner.
xndzptat   ptat_drain isrc_tail  ptat_src  gnd  sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=49.7u pd=33.2u
xrptat     ptat_src   gnd        gnd       rhigh w=0.5u l=1.6u b=0                                               ; 5.05 kohm, 18 uA at typ
xpptdiode  ptat_drain ptat_drain vcc       vcc  sg13_lv_pmos w=20u l=1u ng=2 as=4p ad=2.4p ps=38u pd=19.6u
xpptcopy   beta_base  ptat_drain vcc       vcc  sg13_lv_pmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 1:100

* one Nx=1 device at 75 to 730 uA, near the density of Q1, so its current gain follows the stage
xqbeta     beta_coll  beta_base  gnd       gnd  npn13G2 Nx=1
* The sensor's base is fed by a 0.2 uA copy alone, so only its junctions
* held it. Without the bypass a calibration run at slow_cold stalled on the
* self-heated sensor during the search.
xcbeta     beta_base  gnd       cap_cmim w=13u l=13u                                                                  ; 0.25 pF
xpcdiode   beta_coll  beta_coll  vcc       vcc  sg13_lv_pmos w=71u l=1u ng=8 as=14.8p ad=13.5p ps=83u pd=74u
xpccopy    dz_gate    beta_coll  vcc       vcc  sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 1:71, 3.3 uA at typ

* Each 100 uA tail unit gets a dead-zone unit, 17 uA at typ. With the
* pair's degeneration that puts the threshold near 44 mV of envelope at typ,
* 31 mV at slow_hot and 56 mV at fast, 105 C.
xndzbase   load      dz_gate   gnd      gnd  sg13_lv_nmos w=18u l=4u ng=2 as=3.6p ad=2.2p ps=34u pd=17.6u
xndzbit0   dz_bit0   dz_gate   gnd      gnd  sg13_lv_nmos w=18u l=4u ng=2 as=3.6p ad=2.2p ps=34u pd=17.6u
xndzbit1a  dz_bit1   dz_gate   gnd      gnd  sg13_lv_nmos w=18u l=4u ng=2 as=3.6p ad=2.2p ps=34u pd=17.6u
xndzbit1b  dz_bit1   dz_gate   gnd      gnd  sg13_lv_nmos w=18u l=4u ng=2 as=3.6p ad=2.2p ps=34u pd=17.6u
xndswbit0  load      inj_rng0  dz_bit0  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndswbit1  load      inj_rng1  dz_bit1  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*-------------------------------------------------------------------------------
* Output mirror into x
*-------------------------------------------------------------------------------
* Thick oxide on purpose. Its 0.7 V threshold keeps the output at leakage level
* while out_gate sits up to 0.14 V below vcc in the dead zone.
xpoutdiode out_gate  out_gate  vcc  vcc  sg13_hv_pmos w=240u l=0.5u ng=12 as=51.6p ad=45.6p ps=285u pd=245u  ; diode of the output mirror
xpout      x         out_gate  vcc  vcc  sg13_hv_pmos w=800u l=0.5u ng=40 as=161.3p ad=154.7p ps=882u pd=837u  ; ratio 1:3.3, about 800 uA at the top of inj_rng 3

*-------------------------------------------------------------------------------
* Enable level shift and output clamp
*-------------------------------------------------------------------------------
xpinv      on_n      inj_on  vddl  vddl  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xninv      on_n      inj_on  gnd   gnd   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* thick oxide where a gate swings the full vcc
xnshift    on_hv_n   inj_on   gnd  gnd  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4x the PMOS, flips at vddl = 1.14 V
xnshiftn   on_hv     on_n     gnd  gnd  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpshift    on_hv_n   on_hv    vcc  vcc  sg13_hv_pmos w=1u l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpshiftn   on_hv     on_hv_n  vcc  vcc  sg13_hv_pmos w=1u l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpclamp    out_gate  on_hv    vcc  vcc  sg13_hv_pmos w=4u l=0.4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
cw_env     env       gnd  10f
cw_envref  envref    gnd  10f
cw_tail    tail      gnd  20f
cw_src     src_ref   gnd  10f
cw_srce    src_env   gnd  10f
cw_load    load      gnd  30f
cw_gate    out_gate  gnd  40f
cw_x       x         gnd  40f
cw_ptat    ptat_drain gnd 10f
cw_base    beta_base gnd  10f
cw_coll    beta_coll gnd  10f

.ends vtoi
