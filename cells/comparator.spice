*-------------------------------------------------------------------------------
* comparator.spice    calibration comparator, sense and reference resistors
*-------------------------------------------------------------------------------

.subckt comparator vcc vddl gnd isense cref isrc_cmp clk cal comp

*-------------------------------------------------------------------------------
* Sense and reference resistors
*-------------------------------------------------------------------------------
* R_s (20 in parallel, 50 ohm) and R_ref (15 in series, 15 kohm) are built from
* one rppd unit of about 1 kohm, so the contact term and TC cancel in the ratio.
* The 2 um width keeps R_s near 0.15 mA/um at 6 mA and the ratio near 0.15%
* sigma.

*---- R_s
xrs00   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs01   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs02   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs03   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs04   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs05   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs06   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs07   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs08   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs09   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs10   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs11   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs12   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs13   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs14   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs15   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs16   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs17   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs18   vcc     isense  gnd rppd w=2u l=7.5u b=0
xrs19   vcc     isense  gnd rppd w=2u l=7.5u b=0

*---- R_ref
xrr00   vcc     ref1    gnd rppd w=2u l=7.5u b=0
xrr01   ref1    ref2    gnd rppd w=2u l=7.5u b=0
xrr02   ref2    ref3    gnd rppd w=2u l=7.5u b=0
xrr03   ref3    ref4    gnd rppd w=2u l=7.5u b=0
xrr04   ref4    ref5    gnd rppd w=2u l=7.5u b=0
xrr05   ref5    ref6    gnd rppd w=2u l=7.5u b=0
xrr06   ref6    ref7    gnd rppd w=2u l=7.5u b=0
xrr07   ref7    ref8    gnd rppd w=2u l=7.5u b=0
xrr08   ref8    ref9    gnd rppd w=2u l=7.5u b=0
xrr09   ref9    ref10   gnd rppd w=2u l=7.5u b=0
xrr10   ref10   ref11   gnd rppd w=2u l=7.5u b=0
xrr11   ref11   ref12   gnd rppd w=2u l=7.5u b=0
xrr12   ref12   ref13   gnd rppd w=2u l=7.5u b=0
xrr13   ref13   ref14   gnd rppd w=2u l=7.5u b=0
xrr14   ref14   cref    gnd rppd w=2u l=7.5u b=0

*-------------------------------------------------------------------------------
* Enable and bias
*-------------------------------------------------------------------------------

*---- cal level shifter, vddl to vcc
xmci    cal_n   cal     gnd     gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmcip   cal_n   cal     vddl    vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmln1   calh_n  cal     gnd     gnd     sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u    ; wide, since vddl barely clears the HV threshold
xmln2   calh    cal_n   gnd     gnd     sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmlp1   calh_n  calh    vcc     vcc     sg13_hv_pmos w=0.6u l=0.5u  ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u    ; weak, so the pull-downs win
xmlp2   calh    calh_n  vcc     vcc     sg13_hv_pmos w=0.6u l=0.5u  ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u

*---- isrc_cmp diode and tails
* With cal low the switch opens and isrc_cmp rises to vcc, so the 20 uA copy
* stops rather than flowing to ground. The switch is HV because it sees vcc.
xmbsw   isrc_cmp calh   bias    gnd     sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmbd    bias    bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; 20 uA diode
xmboff  bias    cal_n   gnd     gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    ; holds the tails off
xmt1    tail1   bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; 20 uA
xmt2    tail2   bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; 20 uA

*-------------------------------------------------------------------------------
* Preamplifier
*-------------------------------------------------------------------------------
* Two resistor-loaded HV pairs, gain about 50 in all. HV inputs, because
* isense rises to vcc with cal low and the stage outputs sit near vcc.

*---- stage 1, input pair
xmi1s   out1_n  isense  tail1   gnd     sg13_hv_nmos w=192u l=2u    ng=16 as=42.8p ad=39.2p ps=241.6u pd=217.0u  ; 384 um2, 0.5 mV sigma
xmi1r   out1_p  cref    tail1   gnd     sg13_hv_nmos w=192u l=2u    ng=16 as=42.8p ad=39.2p ps=241.6u pd=217.0u

*---- stage 1 loads, 40 kohm
* Wide units, because their mismatch refers to the input divided only by
* gm/Id of the pair.
xrl1p0  vcc     load1p1 gnd rppd w=2u l=38u b=0
xrl1p1  load1p1 load1p2 gnd rppd w=2u l=38u b=0
xrl1p2  load1p2 load1p3 gnd rppd w=2u l=38u b=0
xrl1p3  load1p3 load1p4 gnd rppd w=2u l=38u b=0
xrl1p4  load1p4 load1p5 gnd rppd w=2u l=38u b=0
xrl1p5  load1p5 load1p6 gnd rppd w=2u l=38u b=0
xrl1p6  load1p6 load1p7 gnd rppd w=2u l=38u b=0
xrl1p7  load1p7 out1_p  gnd rppd w=2u l=38u b=0
xrl1n0  vcc     load1n1 gnd rppd w=2u l=38u b=0
xrl1n1  load1n1 load1n2 gnd rppd w=2u l=38u b=0
xrl1n2  load1n2 load1n3 gnd rppd w=2u l=38u b=0
xrl1n3  load1n3 load1n4 gnd rppd w=2u l=38u b=0
xrl1n4  load1n4 load1n5 gnd rppd w=2u l=38u b=0
xrl1n5  load1n5 load1n6 gnd rppd w=2u l=38u b=0
xrl1n6  load1n6 load1n7 gnd rppd w=2u l=38u b=0
xrl1n7  load1n7 out1_n  gnd rppd w=2u l=38u b=0

*---- stage 2
xmi2p   out2_n  out1_p  tail2   gnd     sg13_hv_nmos w=32u  l=1u    ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
xmi2n   out2_p  out1_n  tail2   gnd     sg13_hv_nmos w=32u  l=1u    ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u

*---- stage 2 loads, 40 kohm
xrl2p0  vcc     load2p1 gnd rppd w=1u l=38u b=0
xrl2p1  load2p1 load2p2 gnd rppd w=1u l=38u b=0
xrl2p2  load2p2 load2p3 gnd rppd w=1u l=38u b=0
xrl2p3  load2p3 out2_p  gnd rppd w=1u l=38u b=0
xrl2n0  vcc     load2n1 gnd rppd w=1u l=38u b=0
xrl2n1  load2n1 load2n2 gnd rppd w=1u l=38u b=0
xrl2n2  load2n2 load2n3 gnd rppd w=1u l=38u b=0
xrl2n3  load2n3 out2_n  gnd rppd w=1u l=38u b=0

*-------------------------------------------------------------------------------
* Latch and output, vddl
*-------------------------------------------------------------------------------

*---- evaluate while clk is low and cal is high
xmep1   eval_m  clk     vddl    vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmep2   eval    cal_n   eval_m  vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmen1   eval    clk     gnd     gnd     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmen2   eval    cal_n   gnd     gnd     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*---- strongARM
* The input devices are HV, because their gates sit near vcc - 0.4 V and reach
* vcc with cal low.
xmlt    common  eval    gnd     gnd     sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmlip   drain_p out2_p  common  gnd     sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmlin   drain_n out2_n  common  gnd     sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmlnp   latch_n latch_p drain_p gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmlnn   latch_p latch_n drain_n gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmlpp   latch_n latch_p vddl    vddl    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmlpn   latch_p latch_n vddl    vddl    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmrlp   latch_p eval    vddl    vddl    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmrln   latch_n eval    vddl    vddl    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmrdp   drain_p eval    vddl    vddl    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmrdn   drain_n eval    vddl    vddl    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*---- buffers
* Inverters isolate the latch from the SR latch, whose input load depends on
* its state and would otherwise give about 2 mV of hysteresis.
xmbp1   set     latch_n vddl    vddl    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmbn1   set     latch_n gnd     gnd     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmbp2   reset   latch_p vddl    vddl    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmbn2   reset   latch_p gnd     gnd     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*---- SR latch, holds the decision through the reset phase
xmsp1   hold_m  reset   vddl    vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmsp2   hold    hold_n  hold_m  vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmsn1   hold    reset   gnd     gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmsn2   hold    hold_n  gnd     gnd     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmsp3   hold_nm set     vddl    vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmsp4   hold_n  hold    hold_nm vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmsn3   hold_n  set     gnd     gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmsn4   hold_n  hold    gnd     gnd     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

*---- output, low while cal is low
xmop1   comp_n  hold    vddl    vddl    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmop2   comp_n  cal     vddl    vddl    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmon1   comp_n  hold    comp_m  gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmon2   comp_m  cal     gnd     gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmop3   comp    comp_n  vddl    vddl    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmon3   comp    comp_n  gnd     gnd     sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

*---- estimated wire loads
cw_isense isense  gnd 40f
cw_cref   cref    gnd 20f
cw_out1p  out1_p  gnd 10f
cw_out1n  out1_n  gnd 10f
cw_out2p  out2_p  gnd 10f
cw_out2n  out2_n  gnd 10f

.ends comparator
