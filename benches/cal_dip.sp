robias cal_dip: vcc dip in mid-search, then a new reset pulse
*-------------------------------------------------------------------------------
* cal_dip.sp    supply dip during the search
*-------------------------------------------------------------------------------
* vcc falls to 1.2 V for 1 us while the search runs. ready drops, and the
* search must park with the reset code, cal and cal_done low, and stay there
* after vcc returns. A second rst_n pulse then starts a clean search.

.param t_release=1.5u t_repulse=7u t_injoff=1 inj=1 rng1=1 rng0=0
.include benches/fixture_macro.spice

vcc     vcc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.2u 1.2 4.2u 1.2 4.4u {vdd})

.control
set noaskquit
* Step control as in the calibration bench.
tran 0.2n 13u 0 5n

*---- parked after the dip, before the second pulse
meas tran t_fall when v(xdut.ready)=0.6 fall=1
meas tran done_parked max v(cal_done) from=3.2u to=6.9u
meas tran cal_parked max v(xdut.cal) from=5u to=6.9u
meas tran iq_parked avg i(vq) from=6u to=6.9u
let parked_ma = iq_parked*1e3
let fall_us = t_fall*1e6
echo "dip_ready_fall_us = $&fall_us"
echo "dip_cal_done_parked_v = $&done_parked"
echo "dip_cal_parked_v = $&cal_parked"
echo "dip_iq_parked_ma = $&parked_ma"

*---- second search
meas tran t_rel when v(rst_n)=0.6 rise=2
meas tran t_done when v(cal_done)=0.6 rise=1
let cycles = (t_done - t_rel)*20e6
echo "dip_cal_cycles = $&cycles"
meas tran iq_end avg i(vq) from=12u to=13u
let iq = iq_end*1e3
echo "dip_iq_ma = $&iq"
.endc
.end
