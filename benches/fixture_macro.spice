*-------------------------------------------------------------------------------
* fixture_macro.spice    robias macro with its pins driven
*-------------------------------------------------------------------------------
* Shared by the benches that run the live search. Each deck adds its own vcc
* source (node vcc) and sets the parameters t_release (end of reset),
* t_repulse (a second reset pulse of 100 ns), t_injoff (inj_en dropped),
* inj, rng1 and rng0. A time of 1 s puts an event past the end of the run.

.include top/robias.spice

* KLU takes a sixth off these runs. It is set per bench, because the DAC
* ratio bench's operating points go singular under it (design notes 11.4).
.option klu

*---- supplies and reference
vq      vcc vcc_coil 0
vddl    vddl 0 pwl(0 0 0.5u {vddl})
vrefsup refsup 0 {vdd}
* iref comes from a cascoded PMOS mirror outside the macro. Its output
* resistance is taken as 500 Mohm, below gm x ro x ro of about 0.2 mS x 2 Mohm
* x 2 Mohm for a 20 uA cascode of 2 um devices.
iiref   refsup iref 20u
riref   refsup iref 500meg

*---- logic pins, 1 ns edges through the pads' drivers
vclk    clk_s 0 pulse(0 {vddl} 10n 1n 1n 24n 50n)
rclk    clk_s clk 100
vrst    rst_s 0 pwl(0 0 {t_release} 0 {t_release+1n} {vddl} {t_repulse} {vddl}
+               {t_repulse+1n} 0 {t_repulse+100n} 0 {t_repulse+101n} {vddl})
rrst    rst_s rst_n 1k
vinj    inj_s 0 pwl(0 {vddl*inj} {t_injoff} {vddl*inj} {t_injoff+1n} 0)
rinj    inj_s inj_en 1k
vrng1   rng1_s 0 {vddl*rng1}
rrng1   rng1_s inj_rng1 1k
vrng0   rng0_s 0 {vddl*rng0}
rrng0   rng0_s inj_rng0 1k
cdone   cal_done 0 10f

*---- RF ports, 50 ohm; the generator stays at zero unless a deck sets vamp
vamp    amp 0 pwl(0 0 1 0)
bgen    src 0 v = v(amp)*sin(2*pi*2.4e9*time)
rsrc    src rfin 50
rload   out 0 50

*---- macro and matches
xdut    vcc vddl 0 rfin rfout iref clk rst_n inj_en inj_rng1 inj_rng0 cal_done robias
xin     rfin 0 input_match
xout    vcc_coil rfout out 0 output_match
