env_vtoi testbench: envelope detector and vtoi under stepped 2.4 GHz drive
*-------------------------------------------------------------------------------
* env_vtoi.sp    detector and vtoi under stepped RF drive
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vvcc       vcc   0  {vdd}
vvddl      vddl  0  {vddl}

*-------------------------------------------------------------------------------
* RF drive
*-------------------------------------------------------------------------------
* amp is the peak voltage at rfin. The matched source is open-circuit at twice
* that. Steps of 0, 25, 50, 75, 100 and 150 mV, then 100 mV with injection off.
vamp       amp      0  pwl(0 0  400n 0  420n 25m  800n 25m  820n 50m  1200n 50m  1220n 75m
+                         1600n 75m  1620n 100m  2000n 100m  2020n 150m  2400n 150m  2420n 100m  2800n 100m)
vcarrier   carrier  0  sin(0 1 2.4g)
bsource    src_int  0  v = 2*v(amp)*v(carrier)
vsmall     src      src_int  dc 0 ac 1
rsource    src      rfin     50
rmatch     rfin     0        50

* zero-volt probe for the detector input admittance
vprobe     rfin     rfin_det  0

*-------------------------------------------------------------------------------
* Reference currents
*-------------------------------------------------------------------------------
isink      isnk_det   0          20u
rsink      isnk_det   0          5meg
itail      vcc        isrc_tail  20u
rtail      vcc        isrc_tail  5meg
ideadzone  vcc        isrc_dz    20u
rdeadzone  vcc        isrc_dz    5meg

*-------------------------------------------------------------------------------
* Logic
*-------------------------------------------------------------------------------
* range 2, injection on at 10 ns and off at 2.4 us
von        on_drive    0  pwl(0 0  10n 0  11n {vddl}  2400n {vddl}  2401n 0)
vrange0    rng0_drive  0  0
vrange1    rng1_drive  0  pwl(0 0  10n 0  11n {vddl})
ron        on_drive    inj_on    1k
rrange0    rng0_drive  inj_rng0  1k
rrange1    rng1_drive  inj_rng1  1k

*-------------------------------------------------------------------------------
* Blocks
*-------------------------------------------------------------------------------
xdet       vcc  0  rfin_det  isnk_det  env  envref  env_detector
xvtoi      vcc  vddl  0  env  envref  isrc_tail  isrc_dz  inj_on  inj_rng0  inj_rng1  x  vtoi

* bias driver stand-in on x
rdriver    x       x_hold  100
vhold      x_hold  0       1.35

.options method=gear reltol=1e-4

.control
save v(env) v(envref) i(vhold) i(vprobe) v(rfin_det)

ac lin 1 2.4g 2.4g
let cin_ff = imag(i(vprobe)/v(rfin_det))/(2*pi*2.4e9)*1e15
echo "cin_ff = $&cin_ff"

tran 10p 2800n 0 10p
let envelope = v(envref) - v(env)
let inj = i(vhold)
meas tran inj_0     avg inj       from=350n  to=400n
meas tran inj_25    avg inj       from=750n  to=800n
meas tran inj_50    avg inj       from=1150n to=1200n
meas tran inj_75    avg inj       from=1550n to=1600n
meas tran inj_100   avg inj       from=1950n to=2000n
meas tran inj_150   avg inj       from=2350n to=2400n
meas tran inj_off   avg inj       from=2750n to=2800n
meas tran inj_t100  avg inj       from=1715n to=1720n
meas tran env_100   avg envelope  from=1950n to=2000n
meas tran env_150   avg envelope  from=2350n to=2400n

* inj_100_100ns_ua is taken 100 ns after the 75 to 100 mV step
let inj_zero_na      = inj_0*1e9
let env_mv_100       = env_100*1e3
let env_mv_150       = env_150*1e3
let inj_25_ua        = inj_25*1e6
let inj_50_ua        = inj_50*1e6
let inj_75_ua        = inj_75*1e6
let inj_100_ua       = inj_100*1e6
let inj_100_100ns_ua = inj_t100*1e6
let inj_150_ua       = inj_150*1e6
let inj_off_na       = inj_off*1e9
echo "inj_zero_na = $&inj_zero_na"
echo "env_mv_100 = $&env_mv_100"
echo "env_mv_150 = $&env_mv_150"
echo "inj_25_ua = $&inj_25_ua"
echo "inj_50_ua = $&inj_50_ua"
echo "inj_75_ua = $&inj_75_ua"
echo "inj_100_ua = $&inj_100_ua"
echo "inj_100_100ns_ua = $&inj_100_100ns_ua"
echo "inj_150_ua = $&inj_150_ua"
echo "inj_off_na = $&inj_off_na"
.endc

.end
