*-------------------------------------------------------------------------------
* robias.spice    robias macro, analog core with its search logic
*-------------------------------------------------------------------------------

.include top/robias_core.spice
.include top/sar_cosim.spice

.subckt robias vcc vddl gnd rfin rfout iref clk rst_n inj_en inj_rng1 inj_rng0
+ cal_done
xcore   vcc vddl gnd rfin rfout iref code0 code1 code2 code3 code4 code5 cal
+       inj_on inj_rng0 inj_rng1 clk comp ready x x robias_core
xsar    vddl gnd clk rst_n ready comp inj_en code0 code1 code2 code3 code4 code5
+       cal inj_on cal_done sar_cosim
.ends robias
