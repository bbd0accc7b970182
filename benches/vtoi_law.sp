vtoi_law testbench: static injection law of vtoi on its detector at rest
*-------------------------------------------------------------------------------
* vtoi_law.sp    static law, threshold and output compliance of vtoi
*-------------------------------------------------------------------------------
* The detector sits at rest with its own offset, and a DC source between its
* env output and vtoi sets the further difference d. x is held by a source.
* The sweep is static, so mismatch samples of the threshold and the gain cost
* seconds. The threshold is where the straight line through the points
* between 3% and 40% of the top current meets zero; it includes the offset of
* the detector and of vtoi. Last, a step of d from 0 to 30 mV and to 60 mV,
* 1 ns long after 20 ns at rest, times the start from hard off to half the
* final current.

.param delta=0 vx_level=1.3

*-------------------------------------------------------------------------------
* Supplies and reference
*-------------------------------------------------------------------------------
vvcc       vcc   0  {vdd}
vvddl      vddl  0  {vddl}
vvtoi      vcc_vtoi 0 {vdd}
iiref      vcc   iref  20u
riref      vcc   iref  500meg

*-------------------------------------------------------------------------------
* Blocks
*-------------------------------------------------------------------------------
xref       vcc  vddl  0  iref  ready  isrc_dac  isnk_vb2  isrc_fol  isrc_tail  isrc_dz
+          isnk_det  isnk_cref  isrc_cmp  ref_mirror
xdet       vcc  0  rfin  isnk_det  env_det  envref  env_detector
vdelta     env_det  env  dc {delta} pwl(0 0 20n 0 21n 0.03)
xvtoi      vcc_vtoi  vddl  0  env  envref  isrc_tail  isrc_dz  inj_on  inj_rng0  inj_rng1  x  vtoi

*---- matched source at rest, the other references' loads, top range
rsource    rfin  0  25
rdac       isrc_dac  0  10k
rfol       isrc_fol  0  10k
rcmp       isrc_cmp  0  10k
rvb2       vcc  isnk_vb2  10k
rcref      vcc  isnk_cref  10k
cready     ready  0  5f
von        inj_on    0  {vddl}
vrange0    inj_rng0  0  {vddl}
vrange1    inj_rng1  0  {vddl}
vx         x  0  {vx_level}

.control
save i(vx) i(vvtoi) @n.xvtoi.xnfollow.nsg13_lv_nmos[ids]

*---- idle current and the sensor's current gain
op
let idle_ua = -i(vvtoi)*1e6
let beta_sensor = 100e-6/@n.xvtoi.xnfollow.nsg13_lv_nmos[ids]
let inj_zero_na = i(vx)*1e9
echo "idle_ua = $&idle_ua"
echo "beta_sensor = $&beta_sensor"
echo "inj_zero_na = $&inj_zero_na"

*---- law
dc vdelta -0.03 0.6 0.002
let current = i(vx)
let drive = -0.03 + 0.002*vector(length(current))
let top = vecmax(current)
let inside = (current gt 0.03*top) * (current lt 0.4*top)
let count = mean(inside)*length(inside)
let sum_d = mean(inside*drive)*length(inside)
let sum_i = mean(inside*current)*length(inside)
let sum_dd = mean(inside*drive*drive)*length(inside)
let sum_di = mean(inside*drive*current)*length(inside)
let slope = (count*sum_di - sum_d*sum_i)/(count*sum_dd - sum_d*sum_d)
let offset = (sum_i - slope*sum_d)/count
let g_ma_v = slope*1e3
let vth_mv = -offset/slope*1e3
let top_ua = top*1e6
let at300_ua = current[165]*1e6
echo "g_ma_v = $&g_ma_v"
echo "vth_mv = $&vth_mv"
echo "top_ua = $&top_ua"
echo "at300_ua = $&at300_ua"

*---- output compliance at 330 mV of d
alterparam delta = 0.33
reset
dc vx 0.8 1.5 0.05
let out = i(vx)
let at12_ua = out[8]*1e6
let ratio_15 = out[14]/out[8]
let ratio_085 = (out[0] + out[1])/2/out[8]
echo "at12_ua = $&at12_ua"
echo "ratio_15 = $&ratio_15"
echo "ratio_085 = $&ratio_085"

*---- start from hard off, d stepped at 20 ns
tran 0.1n 400n
let step30 = i(vx)
meas tran end30 find step30 at=395n
let half30 = end30/2
meas tran cross30 when step30=half30 rise=1
let start_30mv_ns = (cross30 - 20e-9)*1e9
echo "start_30mv_ns = $&start_30mv_ns"
alter @vdelta[pwl] = [ 0 0 20n 0 21n 0.06 ]
tran 0.1n 400n
let step60 = i(vx)
meas tran end60 find step60 at=395n
let half60 = end60/2
meas tran cross60 when step60=half60 rise=1
let start_60mv_ns = (cross60 - 20e-9)*1e9
echo "start_60mv_ns = $&start_60mv_ns"
.endc

.end
