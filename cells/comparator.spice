*-------------------------------------------------------------------------------
* comparator.spice    calibration comparator, sense and reference resistors
*-------------------------------------------------------------------------------

.subckt comparator vcc vddl gnd isense cref isrc_cmp clk cal comp

*-------------------------------------------------------------------------------
* Sense and reference resistors
*-------------------------------------------------------------------------------
* R_s (20 in parallel, 49.6 ohm) and R_ref (15 in series, 14.9 kohm) are built
* from one rppd unit of 992 ohm, so the contact term and TC cancel in the ratio.
* The 4 x 15 um unit has 0.21% mismatch sigma (the kit's rsh, w and l terms),
* which puts the ratio at 0.07% sigma, and R_s carries 0.075 mA/um at 6 mA.

*---- R_s
xrs00   vcc     isense  gnd rppd w=4u l=15u b=0
xrs01   vcc     isense  gnd rppd w=4u l=15u b=0
xrs02   vcc     isense  gnd rppd w=4u l=15u b=0
xrs03   vcc     isense  gnd rppd w=4u l=15u b=0
xrs04   vcc     isense  gnd rppd w=4u l=15u b=0
xrs05   vcc     isense  gnd rppd w=4u l=15u b=0
xrs06   vcc     isense  gnd rppd w=4u l=15u b=0
xrs07   vcc     isense  gnd rppd w=4u l=15u b=0
xrs08   vcc     isense  gnd rppd w=4u l=15u b=0
xrs09   vcc     isense  gnd rppd w=4u l=15u b=0
xrs10   vcc     isense  gnd rppd w=4u l=15u b=0
xrs11   vcc     isense  gnd rppd w=4u l=15u b=0
xrs12   vcc     isense  gnd rppd w=4u l=15u b=0
xrs13   vcc     isense  gnd rppd w=4u l=15u b=0
xrs14   vcc     isense  gnd rppd w=4u l=15u b=0
xrs15   vcc     isense  gnd rppd w=4u l=15u b=0
xrs16   vcc     isense  gnd rppd w=4u l=15u b=0
xrs17   vcc     isense  gnd rppd w=4u l=15u b=0
xrs18   vcc     isense  gnd rppd w=4u l=15u b=0
xrs19   vcc     isense  gnd rppd w=4u l=15u b=0

*---- R_ref
xrr00   vcc     ref1    gnd rppd w=4u l=15u b=0
xrr01   ref1    ref2    gnd rppd w=4u l=15u b=0
xrr02   ref2    ref3    gnd rppd w=4u l=15u b=0
xrr03   ref3    ref4    gnd rppd w=4u l=15u b=0
xrr04   ref4    ref5    gnd rppd w=4u l=15u b=0
xrr05   ref5    ref6    gnd rppd w=4u l=15u b=0
xrr06   ref6    ref7    gnd rppd w=4u l=15u b=0
xrr07   ref7    ref8    gnd rppd w=4u l=15u b=0
xrr08   ref8    ref9    gnd rppd w=4u l=15u b=0
xrr09   ref9    ref10   gnd rppd w=4u l=15u b=0
xrr10   ref10   ref11   gnd rppd w=4u l=15u b=0
xrr11   ref11   ref12   gnd rppd w=4u l=15u b=0
xrr12   ref12   ref13   gnd rppd w=4u l=15u b=0
xrr13   ref13   ref14   gnd rppd w=4u l=15u b=0
xrr14   ref14   cref    gnd rppd w=4u l=15u b=0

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
xmt1a   tail1   bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; 40 uA with xmt1b
xmt1b   tail1   bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xmt2    tail2   bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; 20 uA
xmt3    tail3   bias    gnd     gnd     sg13_lv_nmos w=8u   l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; 20 uA

*-------------------------------------------------------------------------------
* Preamplifier
*-------------------------------------------------------------------------------
* Three resistor-loaded HV pairs with a gain of 300 to 640 over the corners,
* so the latch's own offset (about 27 mV sigma at its input) refers to under
* 0.1 mV. HV inputs, because isense rises to vcc with cal low and the stage
* outputs sit near vcc.

*---- stage 1, input pair
* The pair sets the offset, 7 mV um over 1024 um2 or 0.31 mV sigma (0.10% of
* the 298 mV across R_s). It is no larger because its gate capacitance hangs
* on cref, which only R_ref holds, and each further ns of delay moves the trip
* on a ramped input by 0.01 mV.
xmi1s   out1_n  isense  tail1   gnd     sg13_hv_nmos w=512u l=2u    ng=32 as=102p ad=97.3p ps=556.8u pd=524.2u
xmi1r   out1_p  cref    tail1   gnd     sg13_hv_nmos w=512u l=2u    ng=32 as=102p ad=97.3p ps=556.8u pd=524.2u

*---- stage 1 loads, 20 kohm
* 20 uA a side into 20 kohm, half the time constant of 10 uA into 40 kohm at
* the same gain. Wide units, because their mismatch refers to the input
* divided only by gm/Id of the pair.
xrl1p0  vcc     load1p1 gnd rppd w=2u l=38u b=0
xrl1p1  load1p1 load1p2 gnd rppd w=2u l=38u b=0
xrl1p2  load1p2 load1p3 gnd rppd w=2u l=38u b=0
xrl1p3  load1p3 out1_p  gnd rppd w=2u l=38u b=0
xrl1n0  vcc     load1n1 gnd rppd w=2u l=38u b=0
xrl1n1  load1n1 load1n2 gnd rppd w=2u l=38u b=0
xrl1n2  load1n2 load1n3 gnd rppd w=2u l=38u b=0
xrl1n3  load1n3 out1_n  gnd rppd w=2u l=38u b=0

*---- stage 2
* 64 um2, 1.2 mV sigma, divided by stage 1's gain of about 10
xmi2p   out2_n  out1_p  tail2   gnd     sg13_hv_nmos w=64u  l=1u    ng=8  as=14.6p ad=12.2p ps=83.64u pd=67.04u
xmi2n   out2_p  out1_n  tail2   gnd     sg13_hv_nmos w=64u  l=1u    ng=8  as=14.6p ad=12.2p ps=83.64u pd=67.04u

*---- stage 2 loads, 40 kohm
xrl2p0  vcc     load2p1 gnd rppd w=1u l=38u b=0
xrl2p1  load2p1 load2p2 gnd rppd w=1u l=38u b=0
xrl2p2  load2p2 load2p3 gnd rppd w=1u l=38u b=0
xrl2p3  load2p3 out2_p  gnd rppd w=1u l=38u b=0
xrl2n0  vcc     load2n1 gnd rppd w=1u l=38u b=0
xrl2n1  load2n1 load2n2 gnd rppd w=1u l=38u b=0
xrl2n2  load2n2 load2n3 gnd rppd w=1u l=38u b=0
xrl2n3  load2n3 out2_n  gnd rppd w=1u l=38u b=0

*---- stage 3
xmi3p   out3_n  out2_p  tail3   gnd     sg13_hv_nmos w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmi3n   out3_p  out2_n  tail3   gnd     sg13_hv_nmos w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u

*---- stage 3 loads, 40 kohm
xrl3p0  vcc     load3p1 gnd rppd w=1u l=38u b=0
xrl3p1  load3p1 load3p2 gnd rppd w=1u l=38u b=0
xrl3p2  load3p2 load3p3 gnd rppd w=1u l=38u b=0
xrl3p3  load3p3 out3_p  gnd rppd w=1u l=38u b=0
xrl3n0  vcc     load3n1 gnd rppd w=1u l=38u b=0
xrl3n1  load3n1 load3n2 gnd rppd w=1u l=38u b=0
xrl3n2  load3n2 load3n3 gnd rppd w=1u l=38u b=0
xrl3n3  load3n3 out3_n  gnd rppd w=1u l=38u b=0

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
xmlip   drain_p out3_p  common  gnd     sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmlin   drain_n out3_n  common  gnd     sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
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
cw_out3p  out3_p  gnd 10f
cw_out3n  out3_n  gnd 10f

.ends comparator
