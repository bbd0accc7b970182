env_zero testbench: vtoi output at zero drive, for mismatch samples
*-------------------------------------------------------------------------------
* env_zero.sp    vtoi output at zero drive
*-------------------------------------------------------------------------------
* The blocks and loads of the env_vtoi bench with the RF source at rest, so
* that mismatch samples of the zero-drive injection cost seconds, not the
* minutes of a 2.4 GHz transient.

*-------------------------------------------------------------------------------
* Supplies and reference
*-------------------------------------------------------------------------------
* Supplies ramp from zero. A DC operating point of the whole set of blocks
* failed in two slow_hot mismatch samples.
vvcc       vcc   0  pwl(0 0  1u {vdd})
vvddl      vddl  0  pwl(0 0  0.5u {vddl})

* iref comes from a cascoded PMOS mirror outside the macro. Its output
* resistance is taken as 500 Mohm, below gm x ro x ro of about 0.2 mS x 2 Mohm
* x 2 Mohm for a 20 uA cascode of 2 um devices.
vrefsup    refsup  0  {vdd}
iiref      refsup  iref  20u
riref      refsup  iref  500meg

*-------------------------------------------------------------------------------
* Logic
*-------------------------------------------------------------------------------
* top range, injection on once the supplies are up; DAC code 20, cal low
von        on_drive    0  pwl(0 0  1.5u 0  1.501u {vddl})
vrange0    rng0_drive  0  pwl(0 0  1.5u 0  1.501u {vddl})
vrange1    rng1_drive  0  pwl(0 0  1.5u 0  1.501u {vddl})
ron        on_drive    inj_on    1k
rrange0    rng0_drive  inj_rng0  1k
rrange1    rng1_drive  inj_rng1  1k
vhigh      high_drive  0  pwl(0 0  0.5u {vddl})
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
xdet       vcc  0  rfin  isnk_det  env  envref  env_detector
xvtoi      vcc  vddl  0  env  envref  isrc_tail  isrc_dz  inj_on  inj_rng0  inj_rng1  inj  vtoi

*---- next stages
xdac       vcc  vddl  0  isrc_dac  code0  code1  code2  code3  code4  code5  x  idac
xbias      vcc  0  x  x  bias  vb2  isrc_fol  bias_driver
xstage     vcc  vddl  0  rfin_stage  rfout  bias  isnk_vb2  isense  cal  vb2  inj  output_stage
xin        rfin_stage  0  input_match
rstage     rfin_stage  0  50
xout       vcc  rfout  out  0  output_match
rload      out  0  50

*---- matched source at rest
rsource    rfin  0  25

*---- comparator's share, off with cal low
rsense     vcc  isense  50
rcref      vcc  isnk_cref  15k
rcmp       isrc_cmp  0  20k
cready     ready  0  5f

.control
save v(x) @n.xvtoi.xpsw.nsg13_hv_pmos[ids]
tran 1n 3u 0 1n

* ids of vtoi's series switch is the current it injects into Q1's base
let inj = @n.xvtoi.xpsw.nsg13_hv_pmos[ids]
meas tran inj_0 avg inj from=2.9u to=3u
meas tran x_0 avg v(x) from=2.9u to=3u
let inj_zero_na = inj_0*1e9
echo "inj_zero_na = $&inj_zero_na"
echo "x_idle_v = $&x_0"
.endc

.end
