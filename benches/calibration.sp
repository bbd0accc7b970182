robias calibration: power-up, live search, idle current and power
*-------------------------------------------------------------------------------
* calibration.sp    quiescent current before and after the search
*-------------------------------------------------------------------------------
* Supplies ramp first, and reset is held until they and iref are settled.
* A 0.5 us vcc ramp stalled the replica's cascode at fast_cold.
* Injection is enabled at the top range, where a detector offset would show
* most. Late in the run inj_en is dropped to show that the injection adds
* nothing at zero drive.

.param t_release=2.5u t_repulse=1 t_injoff=7.7u inj=1 rng1=1 rng0=1
.include benches/fixture_macro.spice

vcc     vcc 0 pwl(0 0 1u {vdd})

.control
set noaskquit

* vtoi's series switch; its ids is the current injected into Q1's base.
* The output device before it read 13 to 23 nA in the window below with the
* switch open, a current that ends on its own drain and not in Q1's base
* (design notes 13.13).
save all @n.xdut.xcore.xvtoi.xpsw.nsg13_hv_pmos[ids]
* The step is held to a tenth of the 50 ns clock period, since every clock
* and logic edge is a breakpoint anyway. Keep the trtol of 1 that the XSPICE
* bridges impose: with xtrtol=7 each run took half the time, but vtoi's gain
* sensor then stalled in some mismatch runs at typ and slow_cold.
tran 0.2n 8.6u 0 5n

meas tran t_rel when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let cycles = (t_done - t_rel)*20e6
echo "cal_cycles = $&cycles"

*---- reset code 32, before the search
meas tran iq_reset avg i(vq) from=2.2u to=2.45u
let iq_untrimmed = iq_reset*1e3
echo "iq_untrimmed_ma = $&iq_untrimmed"

*---- after the search, injection enabled
let power = -(v(vcc)*i(vcc) + v(vddl)*i(vddl))
let t1 = t_done + 0.3u
let t2 = t_done + 0.8u
meas tran iq_on avg i(vq) from=$&t1 to=$&t2
meas tran p_on avg power from=$&t1 to=$&t2
let inj_current = @n.xdut.xcore.xvtoi.xpsw.nsg13_hv_pmos[ids]
meas tran inj_on avg inj_current from=$&t1 to=$&t2
let iq = iq_on*1e3
let p_idle = p_on*1e3
let inj_zero = inj_on*1e9
echo "iq_ma = $&iq"
echo "p_idle_mw = $&p_idle"
echo "inj_zero_na = $&inj_zero"

*---- injection disabled
meas tran iq_off avg i(vq) from=8.1u to=8.6u
let iq_inj_off = iq_off*1e3
let shift = 100*(iq_on - iq_off)/iq_off
echo "iq_inj_off_ma = $&iq_inj_off"
echo "iq_shift_inj_pct = $&shift"

*---- final code
meas tran c0 find v(xdut.code0) at=$&t2
meas tran c1 find v(xdut.code1) at=$&t2
meas tran c2 find v(xdut.code2) at=$&t2
meas tran c3 find v(xdut.code3) at=$&t2
meas tran c4 find v(xdut.code4) at=$&t2
meas tran c5 find v(xdut.code5) at=$&t2
let code = (c0 gt 0.6) + 2*(c1 gt 0.6) + 4*(c2 gt 0.6) + 8*(c3 gt 0.6) + 16*(c4 gt 0.6) + 32*(c5 gt 0.6)
echo "final_code = $&code"
.endc
.end
