robias dac_ratio: output-stage current against the replica at every code
*-------------------------------------------------------------------------------
* dac_ratio.sp    mirror ratio and DAC steps over every code
*-------------------------------------------------------------------------------

.include benches/fixture_core.spice
rsrc    rfin 0 50
rload   out 0 50
vxg     x xg 0

.control
set noaskquit

*---- every code, one operating point each
* I_rep is read as the DAC's output current into x, because the extracted
* bias_driver renames its devices. It includes the replica cascode's bleed
* (about 0.8%) and base current.
let ratio = vector(64)
let idle = vector(64)
echo "# code iq_a irep_a" > codes.txt
let code = 0
while code < 64
  let t5 = floor(code/32)
  let t4 = floor(code/16) - 2*floor(code/32)
  let t3 = floor(code/8) - 2*floor(code/16)
  let t2 = floor(code/4) - 2*floor(code/8)
  let t1 = floor(code/2) - 2*floor(code/4)
  let t0 = code - 2*floor(code/2)
  alterparam b5 = $&t5
  alterparam b4 = $&t4
  alterparam b3 = $&t3
  alterparam b2 = $&t2
  alterparam b1 = $&t1
  alterparam b0 = $&t0
  reset
  op
  let ratio[code] = i(vq)/(32*@n.xdut.xdac.xpoutc.nsg13_lv_pmos[ids])
  let idle[code] = i(vq)*1e3
  let iq_a = i(vq)
  let irep_a = @n.xdut.xdac.xpoutc.nsg13_lv_pmos[ids]
  echo "$&code $&iq_a $&irep_a" >> codes.txt
  let code = code + 1
end

*---- mirror ratio at both ends and mid-scale
let r0 = ratio[0]
let r32 = ratio[32]
let r63 = ratio[63]
let i0 = idle[0]
let i63 = idle[63]
echo "ratio_code0 = $&r0"
echo "ratio_code32 = $&r32"
echo "ratio_code63 = $&r63"
echo "iq_code0_ma = $&i0"
echo "iq_code63_ma = $&i63"

*---- steps of Iq in LSB of the end-point line
let lsb = (idle[63] - idle[0])/63
let steps = (idle[1,63] - idle[0,62])/lsb
let dnl = abs(steps - 1)
let min_step = vecmin(steps)
let max_step = vecmax(steps)
let worst_dnl = vecmax(dnl)
let lsb_ua = lsb*1e3
echo "dac_lsb_ua = $&lsb_ua"
echo "dac_min_step_lsb = $&min_step"
echo "dac_max_step_lsb = $&max_step"
echo "dac_dnl_lsb = $&worst_dnl"
.endc
.end
