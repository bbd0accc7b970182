*-------------------------------------------------------------------------------
* fixture_core.spice    core with matches, code bits from the bench
*-------------------------------------------------------------------------------
* Shared by the benches that trim the core by a search in the deck. The code
* bits are the parameters b0 to b5, driven at vddl levels through the 1 kohm
* that stands for the logic's output resistance.

.include top/robias_core.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param inj=1 rng1=1 rng0=0

*---- supplies and reference
vcc     vcc 0 {vdd}
vddl    vddl 0 {vddl}
vq      vcc vcc_coil 0
* iref comes from a cascoded PMOS mirror outside the macro. Its output
* resistance is taken as 500 Mohm, below gm x ro x ro of about 0.2 mS x 2 Mohm
* x 2 Mohm for a 20 uA cascode of 2 um devices.
iiref   vcc iref 20u
riref   vcc iref 500meg

*---- logic pins
vc0     d0 0 {vddl*b0}
vc1     d1 0 {vddl*b1}
vc2     d2 0 {vddl*b2}
vc3     d3 0 {vddl*b3}
vc4     d4 0 {vddl*b4}
vc5     d5 0 {vddl*b5}
rc0     d0 code0 1k
rc1     d1 code1 1k
rc2     d2 code2 1k
rc3     d3 code3 1k
rc4     d4 code4 1k
rc5     d5 code5 1k
vinj    dinj 0 {vddl*inj}
rinj    dinj inj_on 1k
vrng1   drng1 0 {vddl*rng1}
rrng1   drng1 inj_rng1 1k
vrng0   drng0 0 {vddl*rng0}
rrng0   drng0 inj_rng0 1k
rcal    cal 0 1k
rclk    clk 0 1k
ccomp   comp 0 5f
cready  ready 0 5f

*---- core and matches
xdut    vcc vddl 0 rfin rfout iref code0 code1 code2 code3 code4 code5 cal
+       inj_on inj_rng0 inj_rng1 clk comp ready x xg robias_core
xin     rfin 0 input_match
xout    vcc_coil rfout out 0 output_match
