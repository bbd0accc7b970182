* ============================================================================
* sar_cosim.spice : calibration search RTL in d_cosim
* ============================================================================
* The RTL is compiled by scripts/build_sar.sh into build/sar/. Its model card
* (sar_rtl) is included through the environment variable ROOT, which signoff
* sets to the project root for every run folder; set it by hand for a plain
* ngspice run. ngspice expands ROOT in an .include path but not in a model
* card, which is why the card is generated with the path written out.
.include $ROOT/build/sar/sar_rtl.model

.subckt sar_cosim vddl gnd clk rst_n ready comp inj_en code0 code1 code2 code3 code4 code5 cal inj_on cal_done

* ----------------------------------------------------------------------------
* Input receivers
* ----------------------------------------------------------------------------
* Both thresholds sit at vddl/2. A band between in_low and in_high would give
* X for the nanoseconds of every edge, and Icarus takes 0-X-1 on clk as two
* rising edges.
abridge_in [%vd(clk gnd) %vd(rst_n gnd) %vd(ready gnd) %vd(comp gnd) %vd(inj_en gnd)]
+          [clk_d rst_n_d ready_d comp_d inj_en_d] sar_receiver
.model sar_receiver adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1e-10 fall_delay=1e-10

* estimated gate and wire load of each input
c_clk    clk    gnd 5f
c_rst_n  rst_n  gnd 5f
c_ready  ready  gnd 5f
c_comp   comp   gnd 5f
c_inj_en inj_en gnd 5f

* ----------------------------------------------------------------------------
* RTL
* ----------------------------------------------------------------------------
* Icarus maps inputs, then outputs, in declaration order, and a vector
* most significant bit first.
adut [clk_d rst_n_d ready_d comp_d inj_en_d]
+    [code5_d code4_d code3_d code2_d code1_d code0_d cal_d inj_on_d cal_done_d] sar_rtl

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* The bridge is the driver's swing and edge, held at the vddl parameter since
* a dac_bridge cannot follow its supply node. r_drive is the driver's output
* resistance, a model of the logic cell rather than a drawn resistor.
abridge_out [code0_d code1_d code2_d code3_d code4_d code5_d cal_d inj_on_d cal_done_d]
+           [%vd(code0_s gnd) %vd(code1_s gnd) %vd(code2_s gnd) %vd(code3_s gnd) %vd(code4_s gnd)
+            %vd(code5_s gnd) %vd(cal_s gnd) %vd(inj_on_s gnd) %vd(cal_done_s gnd)] sar_driver
.model sar_driver dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1e-15
+                            t_rise=1e-9 t_fall=1e-9

r_drive_code0    code0_s    code0    1k
r_drive_code1    code1_s    code1    1k
r_drive_code2    code2_s    code2    1k
r_drive_code3    code3_s    code3    1k
r_drive_code4    code4_s    code4    1k
r_drive_code5    code5_s    code5    1k
r_drive_cal      cal_s      cal      1k
r_drive_inj_on   inj_on_s   inj_on   1k
r_drive_cal_done cal_done_s cal_done 1k

.ends sar_cosim
