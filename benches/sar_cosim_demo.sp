* sar_cosim_demo : calibration search RTL in ngspice, normal and supply fault
* ============================================================================
* sar_cosim_demo.sp : search RTL through its ngspice wrapper
* ============================================================================
* Needs scripts/build_sar.sh run first and ROOT set to the project root.

.include $ROOT/top/sar_cosim.spice

.param vddl = 1.2
.param tclk = 50n

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
v_vddl vddl 0 {vddl}

v_clk clk_src 0 pulse(0 {vddl} 25n 1n 1n {tclk/2-1n} {tclk})
r_clk clk_src clk 1k

* normal release at 200 ns, second search at 6.2 us, fresh reset at 15.2 us
v_rst_n rst_n_src 0 pwl(0 0 200n 0 201n {vddl} 6u {vddl} 6.001u 0 6.2u 0 6.201u {vddl}
+                      15u {vddl} 15.001u 0 15.2u 0 15.201u {vddl})
r_rst_n rst_n_src rst_n 1k

* supply-ready falls in the middle of the second search and returns
v_ready ready_src 0 pwl(0 {vddl} 7.5u {vddl} 7.501u 0 8.5u 0 8.501u {vddl})
r_ready ready_src ready 1k

v_inj_en inj_en_src 0 {vddl}
r_inj_en inj_en_src inj_en 1k

* ----------------------------------------------------------------------------
* Stand-in of the analog loop
* ----------------------------------------------------------------------------
* A binary ladder turns the code into dac = vddl*code/63. The sensed current
* is below target for codes under 41, so the search must end at 40.
r_ladder0 code0 dac 6.4Meg
r_ladder1 code1 dac 3.2Meg
r_ladder2 code2 dac 1.6Meg
r_ladder3 code3 dac 800k
r_ladder4 code4 dac 400k
r_ladder5 code5 dac 200k
c_ladder  dac   0   10f

* demo stimulus only: a smooth threshold at 40.5 codes
b_comp comp_src 0 v = {vddl}*0.5*(1 - tanh((v(dac) - {vddl}*40.5/63)/({vddl}*0.05/63)))
r_comp comp_src comp 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
x_sar vddl 0 clk rst_n ready comp inj_en code0 code1 code2 code3 code4 code5
+     cal inj_on cal_done sar_cosim

* next-stage loads of the outputs
c_code0    code0    0 20f
c_code1    code1    0 20f
c_code2    code2    0 20f
c_code3    code3    0 20f
c_code4    code4    0 20f
c_code5    code5    0 20f
c_cal      cal      0 20f
c_inj_on   inj_on   0 20f
c_cal_done cal_done 0 20f

.control
save clk rst_n ready comp cal cal_done inj_on code0 code1 code2 code3 code4 code5 vddl
tran 1n 20.5u 0 5n

* ----------------------------------------------------------------------------
* Normal search
* ----------------------------------------------------------------------------
let half = v(vddl)[0]/2
let tclk = 50n
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done    when v(cal_done)=$&half rise=1
let cal_cycles = ceil((t_done - t_release)/tclk)

* code at a given time, in steps of the comparison against vddl/2
meas tran b0 find v(code0) at=5.5u
meas tran b1 find v(code1) at=5.5u
meas tran b2 find v(code2) at=5.5u
meas tran b3 find v(code3) at=5.5u
meas tran b4 find v(code4) at=5.5u
meas tran b5 find v(code5) at=5.5u
let final_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
meas tran inj_a find v(inj_on) at=5.5u

* ----------------------------------------------------------------------------
* Supply fault in mid-search
* ----------------------------------------------------------------------------
* After ready falls the outputs must hold the reset values until rst_n is
* pulsed again, also past the time a restarted search would have ended.
meas tran cal_before  find v(cal) at=7.4u
meas tran cal_held    max v(cal)      from=7.7u to=14.9u
meas tran done_held   max v(cal_done) from=7.7u to=14.9u
meas tran inj_held    max v(inj_on)   from=7.7u to=14.9u
meas tran code5_low   min v(code5)    from=7.7u to=14.9u
meas tran lower_held  max v(code4)    from=7.7u to=14.9u
meas tran lower_held1 max v(code3)    from=7.7u to=14.9u
meas tran lower_held2 max v(code2)    from=7.7u to=14.9u
meas tran lower_held3 max v(code1)    from=7.7u to=14.9u
meas tran lower_held4 max v(code0)    from=7.7u to=14.9u
let lower_low = (lower_held lt half) * (lower_held1 lt half) * (lower_held2 lt half) * (lower_held3 lt half) * (lower_held4 lt half)
let fault_held = (cal_before gt half) * (cal_held lt half) * (done_held lt half) * (inj_held lt half) * (code5_low gt half) * lower_low

meas tran f0 find v(code0) at=20.3u
meas tran f1 find v(code1) at=20.3u
meas tran f2 find v(code2) at=20.3u
meas tran f3 find v(code3) at=20.3u
meas tran f4 find v(code4) at=20.3u
meas tran f5 find v(code5) at=20.3u
meas tran done_again find v(cal_done) at=20.3u
let code_again = (f0 gt half) + 2*(f1 gt half) + 4*(f2 gt half) + 8*(f3 gt half) + 16*(f4 gt half) + 32*(f5 gt half)
let fault_ok = fault_held * (code_again eq 40) * (done_again gt half)

let demo_ok = (final_code eq 40) * (cal_cycles lt 128) * (inj_a gt half) * fault_ok
print cal_cycles final_code code_again fault_ok demo_ok
.endc

.end
