robias comparator: trip current through the real sources, ramped up and down
*-------------------------------------------------------------------------------
* comparator.sp    trip point, hysteresis and supply current of the comparator
*-------------------------------------------------------------------------------
* The sensed current is ramped through 6 mA in 60 clock cycles, up and then
* down, so each decision moves the input by about 0.5 mV. isense moves by
* 10 uV/ns, so each ns of delay in the preamplifier or on cref adds 0.01 mV
* to the trip error on the up ramp and takes it from the down ramp.

.param t_cal=200n t_up=450n t_top=3450n t_down=3550n t_bottom=6550n t_off=6600n
.param i_low=5.7m i_high=6.3m

*---- supplies, with ammeters on the comparator only
vcc     vcc 0 {vdd}
vddl    vddl 0 {vddl}
vmcc    vcc vcc_cmp 0
vmdl    vddl vddl_cmp 0

*---- reference, 20 uA sunk by the macro
* iref comes from a cascoded PMOS mirror outside the macro. Its output
* resistance is taken as 500 Mohm, below gm x ro x ro of about 0.2 mS x 2 Mohm
* x 2 Mohm for a 20 uA cascode of 2 um devices.
iiref   vcc iref 20u
riref   vcc iref 500meg
xref    vcc vddl 0 iref ready isrc_dac isnk_vb2 isrc_fol isrc_tail isrc_dz
+       isnk_det cref_sink isrc_cmp ref_mirror
vmref   cref cref_sink 0

*---- unused mirror outputs, loaded so their devices stay saturated
rdac    isrc_dac 0 20k
rfol    isrc_fol 0 20k
rtail   isrc_tail 0 20k
rdz     isrc_dz 0 20k
rvb2    vcc isnk_vb2 20k
rdet    vcc isnk_det 20k
cready  ready 0 5f

*---- sensed current, Q2c collectors
* The output resistance returns to the trip voltage, so it adds no DC current.
* Q2c conducts only while cal is high.
vmsense isense sense 0
isink   sense 0 pwl(0 0 {t_cal} 0 {t_cal+1n} {i_low} {t_up} {i_low} {t_top} {i_high}
+                   {t_down} {i_high} {t_bottom} {i_low} {t_off} {i_low} {t_off+1n} 0)
rsense  sense trip 10k
vtrip   trip 0 {vdd-0.3}
csense  sense 0 100f

*---- logic pins, 1 ns edges
vclk    clk_s 0 pulse(0 {vddl} 10n 1n 1n 24n 50n)
rclk    clk_s clk 100
vcal    cal_s 0 pwl(0 0 {t_cal} 0 {t_cal+1n} {vddl} {t_off} {vddl} {t_off+1n} 0)
rcal    cal_s cal 1k
* wire and one logic input
ccomp   comp 0 8f

xdut    vcc_cmp vddl_cmp 0 isense cref isrc_cmp clk cal comp comparator

* Gear here, not the sign-off's trapezoidal rule: under trap one mismatch
* sample at typ stopped on a falling clk edge (timestep too small on iref).
.options method=gear reltol=1e-4

.control
set noaskquit
save v(comp) v(isense) v(cref) i(vmsense) i(vmref) i(vmcc) i(vmdl) v(vcc) v(xdut.out1_p) v(xdut.out1_n) v(xdut.out3_p) v(xdut.out3_n)
* With a 1 ns or 0.5 ns maximum step ngspice stalls at a falling clk edge
* at slow_cold (timestep too small, reported on iref).
tran 0.2n 7.2u 0 0.25n
linearize
let dt = 0.2n

*---- timing, as in the sources above
* A decision is made on each falling clk edge (35.5 ns + k x 50 ns) and read
* at the next rising edge, 0.5 ns before it starts.
let period = 50n
let fall0 = 35.5n
let t_up = 450n
let t_down = 3550n
let cycles = 60
let threshold = 0.6

*---- supply current with cal high, four cycles before the ramp
* R_s and R_ref currents leave through isense and cref, so they are taken off.
let own_vcc = i(vmcc) - i(vmsense) - i(vmref)
let own = own_vcc + i(vmdl)
let first = floor(250n/dt + 0.5)
let last = floor(450n/dt + 0.5)
let i_on_ua = mean(own[first,last])*1e6
let i_on_vddl_ua = mean(i(vmdl)[first,last])*1e6
echo "i_on_ua = $&i_on_ua"
echo "i_on_vddl_ua = $&i_on_vddl_ua"

*---- reference current, the first term of the trip current
let cref_ua = mean(i(vmref)[first,last])*1e6
echo "cref_ua = $&cref_ua"

*---- cref disturbance over 80 ns at constant current
let first = floor(3460n/dt + 0.5)
let last = floor(3540n/dt + 0.5)
let cref_window = v(cref)[first,last]
let cref_kick_mv = (vecmax(cref_window) - vecmin(cref_window))*1e3
echo "cref_kick_mv = $&cref_kick_mv"

*---- up and down ramps
* The trip is the first decision read with comp flipped. Its current and input
* difference are the mean of that decision and the one before, which brackets
* the threshold within one 10 uA step. trip_err_mv is v(cref) - v(isense) at
* the trip, positive when the comparator trips late on the up ramp, and zero
* for an ideal comparator fed by ideal sources.
let pass = 0
let trips = vector(2)
let errors = vector(2)
while pass < 2
  if pass = 0
    let start = t_up
  else
    let start = t_down
  end
  let k = floor((start - fall0)/period) + 1
  let stop = k + cycles
  let found = 0
  while k < stop
    let t_read = fall0 + k*period + period/2 - 1n
    let read = floor(t_read/dt + 0.5)
    let level = v(comp)[read]
    if found = 0
      if pass = 0
        let flipped = level lt threshold
      else
        let flipped = level gt threshold
      end
      if flipped
        let now = floor((fall0 + k*period)/dt + 0.5)
        let before = floor((fall0 + (k - 1)*period)/dt + 0.5)
        let trips[pass] = (i(vmsense)[now] + i(vmsense)[before])/2
        if pass = 0
          let trip_at = fall0 + k*period
        end
        let errors[pass] = ((v(cref)[now] - v(isense)[now]) + (v(cref)[before] - v(isense)[before]))/2
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "Error: comp did not flip during ramp $&pass"
  end
  let pass = pass + 1
end

let trip_ma = trips[0]*1e3
let trip_err_mv = errors[0]*1e3
let trip_err_pct = (trip_ma - 6.0)/6.0*100
let trip_dn_ma = trips[1]*1e3
let trip_dn_err_mv = errors[1]*1e3
let hysteresis_mv = trip_err_mv - trip_dn_err_mv
echo "trip_ma = $&trip_ma"
echo "trip_err_mv = $&trip_err_mv"
echo "trip_err_pct = $&trip_err_pct"
echo "trip_dn_ma = $&trip_dn_ma"
echo "trip_dn_err_mv = $&trip_dn_err_mv"
echo "hysteresis_mv = $&hysteresis_mv"

*---- decision time at the trip
* From the falling clk edge of the trip decision to comp crossing mid-rail,
* the decision with the least overdrive on the up ramp.
let k = floor((trip_at - fall0)/period + 0.5)
let edge = floor(trip_at/dt + 0.5)
let read = floor((fall0 + k*period + period/2 - 1n)/dt + 0.5)
let index = edge
let crossed = 0
while index < read
  if crossed = 0
    if v(comp)[index] lt threshold
      let crossed = index
    end
  end
  let index = index + 1
end
if crossed = 0
  echo "Error: no decision found at the trip"
end
let decision_ns = (crossed - edge)*dt*1e9
echo "decision_ns = $&decision_ns"

*---- parts of the trip error
* ratio_err_pct is R_ref/R_s against 300, from means over one clock period at
* the top of the ramp, so the latch's kick currents average out. cref_err_pct
* is the reference current against 20 uA. pair_os_mv and preamp_os_mv are
* v(cref) - v(isense) where the outputs of stage 1 and of stage 3 cross on the
* up ramp, read 1 ns before each decision. trip_err_pct is close to
* cref_err_pct + ratio_err_pct + trip_err_mv/3.
let first = floor(3485.5n/dt + 0.5)
let last = floor(3535.5n/dt + 0.5)
let r_s = mean(v(vcc)[first,last] - v(isense)[first,last])/mean(i(vmsense)[first,last])
let r_ref = mean(v(vcc)[first,last] - v(cref)[first,last])/mean(i(vmref)[first,last])
let ratio_err_pct = (r_ref/r_s/300 - 1)*100
let cref_err_pct = (cref_ua/20 - 1)*100
echo "ratio_err_pct = $&ratio_err_pct"
echo "cref_err_pct = $&cref_err_pct"

let stage = 1
let offsets = vector(2)
while stage < 3
  let k = floor((t_up - fall0)/period) + 1
  let stop = k + cycles
  let found = 0
  let before_out = 0
  let before_in = 0
  while k < stop
    let at = floor((fall0 + k*period - 1n)/dt + 0.5)
    if stage = 1
      let out = v(xdut.out1_p)[at] - v(xdut.out1_n)[at]
    else
      let out = v(xdut.out3_p)[at] - v(xdut.out3_n)[at]
    end
    let input = v(cref)[at] - v(isense)[at]
    if found = 0
      if out lt 0
        if before_out > 0
          let offsets[stage - 1] = before_in + (input - before_in)*before_out/(before_out - out)
          let found = 1
        end
      end
    end
    let before_out = out
    let before_in = input
    let k = k + 1
  end
  if found = 0
    echo "Error: preamplifier output did not cross during the up ramp"
  end
  let stage = stage + 1
end
let pair_os_mv = offsets[0]*1e3
let preamp_os_mv = offsets[1]*1e3
echo "pair_os_mv = $&pair_os_mv"
echo "preamp_os_mv = $&preamp_os_mv"

*---- cal low: leakage and output
let first = floor(7.0u/dt + 0.5)
let last = floor(7.2u/dt + 0.5) - 1
let i_off_ua = mean(own[first,last])*1e6
let comp_off_v = v(comp)[last]
echo "i_off_ua = $&i_off_ua"
echo "comp_off_v = $&comp_off_v"
.endc
.end
