robias cal_ramp: search with vcc still ramping after reset release
*-------------------------------------------------------------------------------
* cal_ramp.sp    calibration under a slow vcc ramp
*-------------------------------------------------------------------------------
* rst_n is released before vcc starts, which breaks the pin rule on purpose.
* vcc then ramps over 20 us, so ready alone must hold the search back until
* the supply and iref are valid.

.param t_release=1u t_repulse=1 t_injoff=1 inj=1 rng1=1 rng0=0
.include benches/fixture_macro.spice

vcc     vcc 0 pwl(0 0 1.5u 0 21.5u {vdd})

.control
set noaskquit
* Step control as in the calibration bench.
tran 0.5n 28u 0 5n

meas tran t_rel when v(rst_n)=0.6 rise=1
meas tran t_ready when v(xdut.ready)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran vcc_ready find v(vcc) at=t_ready
meas tran vcc_done find v(vcc) at=t_done
let cycles = (t_done - t_ready)*20e6
echo "ramp_vcc_ready_v = $&vcc_ready"
echo "ramp_vcc_done_v = $&vcc_done"
echo "ramp_cal_cycles = $&cycles"

*---- current once vcc has settled
meas tran iq_end avg i(vq) from=26u to=28u
let iq = iq_end*1e3
echo "ramp_iq_ma = $&iq"
.endc
.end
