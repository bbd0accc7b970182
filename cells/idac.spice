*-------------------------------------------------------------------------------
* idac.spice    6-bit binary current DAC into the replica
*-------------------------------------------------------------------------------

.subckt idac vcc vddl gnd isrc_dac code0 code1 code2 code3 code4 code5 x

*-------------------------------------------------------------------------------
* NMOS unit array
*-------------------------------------------------------------------------------
* Every sink is built from one 1u x 10u finger, so each weight is a finger
* count. 28 fingers carry isrc_dac, giving 0.714 uA a unit.

* reference diode
xnref  isrc_dac isrc_dac gnd gnd sg13_lv_nmos w=28u l=10u ng=28 as=5.62p ad=5.32p ps=41.24u pd=38.64u

* bit sinks
xnb0   sink0 isrc_dac gnd gnd sg13_lv_nmos w=1u  l=10u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xnb1   sink1 isrc_dac gnd gnd sg13_lv_nmos w=2u  l=10u ng=2  as=0.68p ad=0.38p ps=5.36u  pd=2.76u
xnb2   sink2 isrc_dac gnd gnd sg13_lv_nmos w=4u  l=10u ng=4  as=1.06p ad=0.76p ps=8.12u  pd=5.52u
xnb3   sink3 isrc_dac gnd gnd sg13_lv_nmos w=8u  l=10u ng=8  as=1.82p ad=1.52p ps=13.64u pd=11.04u
xnb4   sink4 isrc_dac gnd gnd sg13_lv_nmos w=16u l=10u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xnb5   sink5 isrc_dac gnd gnd sg13_lv_nmos w=32u l=10u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u

* base, 42 units
xnbase sinkb isrc_dac gnd gnd sg13_lv_nmos w=42u l=10u ng=42 as=8.28p ad=7.98p ps=60.56u pd=57.96u

* cascode bias, 7 units
xnbias bias  isrc_dac gnd gnd sg13_lv_nmos w=7u  l=10u ng=7  as=1.48p ad=1.48p ps=10.96u pd=10.96u

*-------------------------------------------------------------------------------
* switches
*-------------------------------------------------------------------------------
* One 0.5u finger a unit, so every on switch runs at the same density and
* every sink sees the same drain voltage. The base sink has an always-on
* copy for the same reason.

xsw0   sum code0 sink0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xsw1   sum code1 sink1 gnd sg13_lv_nmos w=1u   l=0.13u ng=2  as=0.34p ad=0.19p ps=3.36u  pd=1.76u
xsw2   sum code2 sink2 gnd sg13_lv_nmos w=2u   l=0.13u ng=4  as=0.53p ad=0.38p ps=5.12u  pd=3.52u
xsw3   sum code3 sink3 gnd sg13_lv_nmos w=4u   l=0.13u ng=8  as=0.91p ad=0.76p ps=8.64u  pd=7.04u
xsw4   sum code4 sink4 gnd sg13_lv_nmos w=8u   l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xsw5   sum code5 sink5 gnd sg13_lv_nmos w=16u  l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xswb   sum vddl  sinkb gnd sg13_lv_nmos w=21u  l=0.13u ng=42 as=4.14p ad=3.99p ps=38.56u pd=36.96u

*-------------------------------------------------------------------------------
* PMOS output mirror, 1:4
*-------------------------------------------------------------------------------
* Wide-swing cascode: x has only 0.26 V of headroom at 1.71 V, so both
* devices run near weak inversion. The cascode gate sits a 30k drop
* (7 units, 0.15 V) plus one Vgs below vcc, which holds the lower devices
* at equal Vds on both sides.

* cascode gate
xrbias vcc   rbias gnd rppd w=1u l=115u
xpbias bias  bias  rbias vcc sg13_lv_pmos w=50u   l=1u ng=5   as=11p  ad=11p  ps=62.2u  pd=62.2u

* input side
xpin   midin sum   vcc   vcc sg13_lv_pmos w=250u  l=2u ng=25  as=49p  ad=49p  ps=269.8u pd=269.8u
xpinc  sum   bias  midin vcc sg13_lv_pmos w=500u  l=1u ng=50  as=98p  ad=95p  ps=539.6u pd=519u

* output side
xpout  midout sum  vcc    vcc sg13_lv_pmos w=1000u l=2u ng=100 as=193p ad=190p ps=1059u  pd=1038u
xpoutc x      bias midout vcc sg13_lv_pmos w=2000u l=1u ng=200 as=383p ad=380p ps=2097u  pd=2076u

*-------------------------------------------------------------------------------
* estimated wire loads
*-------------------------------------------------------------------------------
* The output mirror is about 100 um across, and x runs on to the bias driver.
cw_x        x        gnd 60f
cw_sum      sum      gnd 30f
cw_midout   midout   gnd 30f
cw_midin    midin    gnd 10f
cw_bias     bias     gnd 20f
cw_isrc     isrc_dac gnd 20f

.ends idac
