robias dac_ratio: output-stage current against the replica at three codes
*-------------------------------------------------------------------------------
* dac_ratio.sp    mirror ratio Iq/(32 I_rep) at codes 0, 32 and 63
*-------------------------------------------------------------------------------

.include benches/fixture_core.spice
rsrc    rfin 0 50
rload   out 0 50
vxg     x xg 0

.control
set noaskquit
let codes = vector(3)
let codes[1] = 32
let codes[2] = 63
let ratio = vector(3)
let idle = vector(3)

let state = 0
while state < 3
  let code = codes[state]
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
  let ratio[state] = i(vq)/(32*@q.xdut.xbias.xqrep.qnpn13g2[ic])
  let idle[state] = i(vq)*1e3
  let state = state + 1
end

let r0 = ratio[0]
let r32 = ratio[1]
let r63 = ratio[2]
let i0 = idle[0]
let i63 = idle[2]
echo "ratio_code0 = $&r0"
echo "ratio_code32 = $&r32"
echo "ratio_code63 = $&r63"
echo "iq_code0_ma = $&i0"
echo "iq_code63_ma = $&i63"
.endc
.end
