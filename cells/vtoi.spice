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
xnref      drain_ref  envref  tail  gnd  sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=187u pd=166u  ; weak inversion, 0.3 mV sigma
xnenv      drain_env  env     tail  gnd  sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=187u pd=166u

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

* 25 uA for each 100 uA tail unit puts the threshold near 17 mV of envelope
* at every range. Injection then starts near -15 dBm of drive, where the
* stage leaves class A. A lower threshold raised the gain by 2.8 dB.
xndzbase   load      dz_gate   gnd      gnd  sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xndzbit0   dz_bit0   dz_gate   gnd      gnd  sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xndzbit1a  dz_bit1   dz_gate   gnd      gnd  sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xndzbit1b  dz_bit1   dz_gate   gnd      gnd  sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xndswbit0  load      inj_rng0  dz_bit0  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndswbit1  load      inj_rng1  dz_bit1  gnd  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*-------------------------------------------------------------------------------
* Output mirror into x
*-------------------------------------------------------------------------------
* Thick oxide on purpose. Its 0.7 V threshold keeps the output at leakage level
* while out_gate sits up to 0.14 V below vcc in the dead zone.
xpoutdiode out_gate  out_gate  vcc  vcc  sg13_hv_pmos w=240u l=0.5u ng=12 as=51.6p ad=45.6p ps=285u pd=245u  ; ratio 1:2
xpout      x         out_gate  vcc  vcc  sg13_hv_pmos w=480u l=0.5u ng=24 as=97.2p ad=91.2p ps=530u pd=489u  ; saturated at Vds = 0.2 V to 0.5 mA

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

.ends vtoi
