env_vtoi testbench: envelope detector and vtoi under stepped 2.4 GHz drive
*-------------------------------------------------------------------------------
* env_vtoi.sp    detector and vtoi under stepped RF drive
*-------------------------------------------------------------------------------
* vtoi drives the real x: the bias driver with the DAC at code 20 and the
* output stage on its bias node, all fed from ref_mirror. Only the detector
* sees the RF drive. The stage input is terminated and quiet, so the run
* stays short, and x still moves with the injected current as in the macro.

*-------------------------------------------------------------------------------
* Supplies and reference
*-------------------------------------------------------------------------------
vvcc       vcc   0  {vdd}
vvddl      vddl  0  {vddl}

* iref comes from a cascoded PMOS mirror outside the macro. Its output
* resistance is taken as 500 Mohm, below gm x ro x ro of about 0.2 mS x 2 Mohm
* x 2 Mohm for a 20 uA cascode of 2 um devices.
iiref      vcc   iref  20u
riref      vcc   iref  500meg

*-------------------------------------------------------------------------------
* RF drive
*-------------------------------------------------------------------------------
* amp is the peak voltage at rfin. The matched source is open-circuit at twice
* that. Steps of 0, 25, 50, 75, 100 and 150 mV, 200 ns each, then 100 mV with
* injection off. The injection settles within 2% in 100 ns of a step.
vamp       amp      0  pwl(0 0  200n 0  220n 25m  400n 25m  420n 50m  600n 50m  620n 75m
+                         800n 75m  820n 100m  1000n 100m  1020n 150m  1200n 150m  1220n 100m  1400n 100m)
vcarrier   carrier  0  sin(0 1 2.4g)
bsource    src_int  0  v = 2*v(amp)*v(carrier)
vsmall     src      src_int  dc 0 ac 1
rsource    src      rfin     50
rmatch     rfin     0        50

* zero-volt probe for the detector input admittance
vprobe     rfin     rfin_det  0

*-------------------------------------------------------------------------------
* Logic
*-------------------------------------------------------------------------------
* range 2, injection on at 10 ns and off at 1.2 us; DAC code 20, cal low
von        on_drive    0  pwl(0 0  10n 0  11n {vddl}  1200n {vddl}  1201n 0)
vrange0    rng0_drive  0  0
vrange1    rng1_drive  0  pwl(0 0  10n 0  11n {vddl})
ron        on_drive    inj_on    1k
rrange0    rng0_drive  inj_rng0  1k
rrange1    rng1_drive  inj_rng1  1k
vhigh      high_drive  0  {vddl}
rcode2     high_drive  code2     1k
rcode4     high_drive  code4     1k
rcode0     code0  0  1k
rcode1     code1  0  1k
rcode3     code3  0  1k
rcode5     code5  0  1k
rcal       cal    0  1k

*-------------------------------------------------------------------------------
* Blocks
*-------------------------------------------------------------------------------
xref       vcc  vddl  0  iref  ready  isrc_dac  isnk_vb2  isrc_fol  isrc_tail  isrc_dz
+          isnk_det  isnk_cref  isrc_cmp  ref_mirror
xdet       vcc  0  rfin_det  isnk_det  env  envref  env_detector
xvtoi      vcc  vddl  0  env  envref  isrc_tail  isrc_dz  inj_on  inj_rng0  inj_rng1  x  vtoi

*---- next stages on x
xdac       vcc  vddl  0  isrc_dac  code0  code1  code2  code3  code4  code5  x  idac
xbias      vcc  0  x  x  bias  vb2  isrc_fol  bias_driver
xstage     vcc  vddl  0  rfin_stage  rfout  bias  isnk_vb2  isense  cal  vb2  output_stage
xin        rfin_stage  0  input_match
rstage     rfin_stage  0  50
xout       vcc  rfout  out  0  output_match
rload      out  0  50

*---- comparator's share, off with cal low
rsense     vcc  isense  50
rcref      vcc  isnk_cref  15k
rcmp       isrc_cmp  0  20k
cready     ready  0  5f

.options method=gear reltol=1e-4

.control
save v(env) v(envref) v(x) i(vprobe) v(rfin_det) @n.xvtoi.xpout.nsg13_hv_pmos[ids]

ac lin 1 2.4g 2.4g
let cin_ff = imag(i(vprobe)/v(rfin_det))/(2*pi*2.4e9)*1e15
echo "cin_ff = $&cin_ff"

tran 20p 1400n 0 20p

* ids of the vtoi output device is the current it injects into x
let envelope = v(envref) - v(env)
let inj = @n.xvtoi.xpout.nsg13_hv_pmos[ids]
meas tran inj_0     avg inj       from=150n  to=200n
meas tran inj_25    avg inj       from=350n  to=400n
meas tran inj_50    avg inj       from=550n  to=600n
meas tran inj_75    avg inj       from=750n  to=800n
meas tran inj_100   avg inj       from=950n  to=1000n
meas tran inj_150   avg inj       from=1150n to=1200n
meas tran inj_off   avg inj       from=1350n to=1400n
meas tran inj_t100  avg inj       from=915n  to=920n
meas tran env_100   avg envelope  from=950n  to=1000n
meas tran env_150   avg envelope  from=1150n to=1200n
meas tran x_0       avg v(x)      from=150n  to=200n
meas tran x_150     avg v(x)      from=1150n to=1200n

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
echo "x_idle_v = $&x_0"
echo "x_150_v = $&x_150"
.endc

.end
