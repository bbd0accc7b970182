*-------------------------------------------------------------------------------
* robias_core.spice    analog core of robias, code bits as pins
*-------------------------------------------------------------------------------
* The follower gate xg is a pin, joined to x one level up, so that a bench
* can open the bias loop there.

.subckt robias_core vcc vddl gnd rfin rfout iref code0 code1 code2 code3 code4
+ code5 cal inj_on inj_rng0 inj_rng1 clk comp ready x xg

*---- references
xref    vcc vddl gnd iref ready isrc_dac isnk_vb2 isrc_fol isrc_tail isrc_dz
+       isnk_det isnk_cref isrc_cmp ref_mirror

*---- bias loop
xdac    vcc vddl gnd isrc_dac code0 code1 code2 code3 code4 code5 x idac
xbias   vcc gnd x xg bias vb2 isrc_fol bias_driver

*---- RF path
xstage  vcc vddl gnd rfin rfout bias isnk_vb2 isense cal vb2 inj output_stage

*---- adaptive bias, injected into Q1's base
xdet    vcc gnd rfin isnk_det env envref env_detector
xvtoi   vcc vddl gnd env envref isrc_tail isrc_dz inj_on inj_rng0 inj_rng1 inj vtoi

*---- calibration sense
xcmp    vcc vddl gnd isense isnk_cref isrc_cmp clk cal comp comparator

.ends robias_core
