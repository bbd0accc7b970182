env_vtoi testbench: envelope detector and vtoi under stepped 2.4 GHz drive
*-------------------------------------------------------------------------------
* env_vtoi.sp    injection law of vtoi on its detector and loads
*-------------------------------------------------------------------------------
* vtoi drives Q1's base through the output stage's R_iso, with the bias
* driver and the DAC at code 20 on the stage's bias node, all fed from
* ref_mirror. Only the detector sees the RF drive. The stage input is
* terminated and quiet, so the run stays short.
* The steps map the injected current against the detector difference d from
* zero to past 300 mV at typ, at the top range.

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
* that. Steps of 150 ns from 0 to 400 mV, then 100 mV with injection off.
vamp       amp      0  pwl(0 0  150n 0m  152n 20m  300n 20m  302n 40m  450n 40m
+                         452n 60m  600n 60m  602n 80m  750n 80m  752n 100m  900n 100m
+                         902n 130m  1050n 130m  1052n 160m  1200n 160m
+                         1202n 200m  1350n 200m  1352n 250m  1500n 250m
+                         1502n 320m  1650n 320m  1652n 400m  1800n 400m  1802n 100m)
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
* top range, injection on at 10 ns and off with the last step; DAC code 20, cal low
von        on_drive    0  pwl(0 0  10n 0  11n {vddl}  1800n {vddl}  1801n 0)
vrange0    rng0_drive  0  pwl(0 0  10n 0  11n {vddl})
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
xvtoi      vcc  vddl  0  env  envref  isrc_tail  isrc_dz  inj_on  inj_rng0  inj_rng1  inj  vtoi

*---- next stages
xdac       vcc  vddl  0  isrc_dac  code0  code1  code2  code3  code4  code5  x  idac
xbias      vcc  0  x  x  bias  vb2  isrc_fol  bias_driver
xstage     vcc  vddl  0  rfin_stage  rfout  bias  isnk_vb2  isense  cal  vb2  inj  output_stage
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

tran 20p 1950n 0 20p

* ids of the vtoi output device is the current it injects into Q1's base
let envelope = v(envref) - v(env)
let inj = @n.xvtoi.xpout.nsg13_hv_pmos[ids]
meas tran inj00  avg inj       from=110n to=150n
meas tran env00  avg envelope  from=110n to=150n
meas tran inj01  avg inj       from=260n to=300n
meas tran env01  avg envelope  from=260n to=300n
meas tran inj02  avg inj       from=410n to=450n
meas tran env02  avg envelope  from=410n to=450n
meas tran inj03  avg inj       from=560n to=600n
meas tran env03  avg envelope  from=560n to=600n
meas tran inj04  avg inj       from=710n to=750n
meas tran env04  avg envelope  from=710n to=750n
meas tran inj05  avg inj       from=860n to=900n
meas tran env05  avg envelope  from=860n to=900n
meas tran inj06  avg inj       from=1010n to=1050n
meas tran env06  avg envelope  from=1010n to=1050n
meas tran inj07  avg inj       from=1160n to=1200n
meas tran env07  avg envelope  from=1160n to=1200n
meas tran inj08  avg inj       from=1310n to=1350n
meas tran env08  avg envelope  from=1310n to=1350n
meas tran inj09  avg inj       from=1460n to=1500n
meas tran env09  avg envelope  from=1460n to=1500n
meas tran inj10  avg inj       from=1610n to=1650n
meas tran env10  avg envelope  from=1610n to=1650n
meas tran inj11  avg inj       from=1760n to=1800n
meas tran env11  avg envelope  from=1760n to=1800n
meas tran inj_off   avg inj       from=1910n to=1950n
meas tran x_0       avg v(x)      from=110n to=150n
meas tran x_top     avg v(x)      from=1760n to=1800n

*---- step response, 20 ns after the 130 to 160 mV edge
meas tran inj_edge  avg inj       from=1046n to=1050n
meas tran inj_20ns  avg inj       from=1070n to=1074n
meas tran env_edge  avg envelope  from=1046n to=1050n
meas tran env_20ns  avg envelope  from=1070n to=1074n

*---- law: straight line through the steps between 5% and 50% of the top current
let drive = vector(12)
let current = vector(12)
let drive[0] = env00
let current[0] = inj00
let drive[1] = env01
let current[1] = inj01
let drive[2] = env02
let current[2] = inj02
let drive[3] = env03
let current[3] = inj03
let drive[4] = env04
let current[4] = inj04
let drive[5] = env05
let current[5] = inj05
let drive[6] = env06
let current[6] = inj06
let drive[7] = env07
let current[7] = inj07
let drive[8] = env08
let current[8] = inj08
let drive[9] = env09
let current[9] = inj09
let drive[10] = env10
let current[10] = inj10
let drive[11] = env11
let current[11] = inj11
let top = current[11]
let inside = (drive gt 0.015) * (current gt 0.05*top) * (current lt 0.5*top)
let count = mean(inside)*length(inside)
let sum_d = mean(inside*drive)*length(inside)
let sum_i = mean(inside*current)*length(inside)
let sum_dd = mean(inside*drive*drive)*length(inside)
let sum_di = mean(inside*drive*current)*length(inside)
let slope = (count*sum_di - sum_d*sum_i)/(count*sum_dd - sum_d*sum_d)
let offset = (sum_i - slope*sum_d)/count

let g_ma_v      = slope*1e3
let vth_mv      = -offset/slope*1e3
let fit_points  = count
let inj_zero_na = inj00*1e9
let inj_top_ua  = top*1e6
let d_top_mv    = drive[11]*1e3
let settle_20ns_pct = (inj_20ns - inj_edge)/(inj07 - inj_edge)*100
let env_20ns_pct = (env_20ns - env_edge)/(env07 - env_edge)*100
let inj_off_na  = inj_off*1e9
echo "inj_zero_na = $&inj_zero_na"
echo "g_ma_v = $&g_ma_v"
echo "vth_mv = $&vth_mv"
echo "fit_points = $&fit_points"
echo "inj_top_ua = $&inj_top_ua"
echo "d_top_mv = $&d_top_mv"
echo "settle_20ns_pct = $&settle_20ns_pct"
echo "env_20ns_pct = $&env_20ns_pct"
echo "inj_off_na = $&inj_off_na"
echo "x_idle_v = $&x_0"
echo "x_top_v = $&x_top"
let d00_mv = env00*1e3
let i00_ua = inj00*1e6
echo "d00_mv = $&d00_mv"
echo "i00_ua = $&i00_ua"
let d01_mv = env01*1e3
let i01_ua = inj01*1e6
echo "d01_mv = $&d01_mv"
echo "i01_ua = $&i01_ua"
let d02_mv = env02*1e3
let i02_ua = inj02*1e6
echo "d02_mv = $&d02_mv"
echo "i02_ua = $&i02_ua"
let d03_mv = env03*1e3
let i03_ua = inj03*1e6
echo "d03_mv = $&d03_mv"
echo "i03_ua = $&i03_ua"
let d04_mv = env04*1e3
let i04_ua = inj04*1e6
echo "d04_mv = $&d04_mv"
echo "i04_ua = $&i04_ua"
let d05_mv = env05*1e3
let i05_ua = inj05*1e6
echo "d05_mv = $&d05_mv"
echo "i05_ua = $&i05_ua"
let d06_mv = env06*1e3
let i06_ua = inj06*1e6
echo "d06_mv = $&d06_mv"
echo "i06_ua = $&i06_ua"
let d07_mv = env07*1e3
let i07_ua = inj07*1e6
echo "d07_mv = $&d07_mv"
echo "i07_ua = $&i07_ua"
let d08_mv = env08*1e3
let i08_ua = inj08*1e6
echo "d08_mv = $&d08_mv"
echo "i08_ua = $&i08_ua"
let d09_mv = env09*1e3
let i09_ua = inj09*1e6
echo "d09_mv = $&d09_mv"
echo "i09_ua = $&i09_ua"
let d10_mv = env10*1e3
let i10_ua = inj10*1e6
echo "d10_mv = $&d10_mv"
echo "i10_ua = $&i10_ua"
let d11_mv = env11*1e3
let i11_ua = inj11*1e6
echo "d11_mv = $&d11_mv"
echo "i11_ua = $&i11_ua"
.endc

.end
