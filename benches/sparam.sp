robias sparam: trimmed core between 50 ohm ports, 0.5 to 20 GHz
*-------------------------------------------------------------------------------
* sparam.sp    S-parameters and stability of the trimmed core
*-------------------------------------------------------------------------------

.include benches/fixture_core.spice
vxg     x xg 0

*---- ports
v1      p1 0 dc 0 ac 1
r1      p1 rfin 50
v2      p2 0 dc 0 ac 0
r2      p2 out 50

.control
set noaskquit

*---- trim: binary search on the coil current i(vq), not the search's sense path
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  let t5 = floor(trial/32)
  let t4 = floor(trial/16) - 2*floor(trial/32)
  let t3 = floor(trial/8) - 2*floor(trial/16)
  let t2 = floor(trial/4) - 2*floor(trial/8)
  let t1 = floor(trial/2) - 2*floor(trial/4)
  let t0 = trial - 2*floor(trial/2)
  alterparam b5 = $&t5
  alterparam b4 = $&t4
  alterparam b3 = $&t3
  alterparam b2 = $&t2
  alterparam b1 = $&t1
  alterparam b0 = $&t0
  reset
  op
  if i(vq) < 6e-3
    let code = trial
  end
  let weight = weight/2
end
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
let iq = i(vq)*1e3
echo "trim_code = $&code"
echo "iq_trim_ma = $&iq"

*---- both ports
ac lin 196 0.5e9 20e9
let in_fwd = v(rfin)
let out_fwd = v(out)
set forward = $curplot
alter v1 ac=0
alter v2 ac=1
ac lin 196 0.5e9 20e9

*---- S-parameters, K and delta
let s11 = 2*{$forward}.in_fwd - 1
let s21 = 2*{$forward}.out_fwd
let s12 = 2*v(rfin)
let s22 = 2*v(out) - 1
let delta = s11*s22 - s12*s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let delta_mag = mag(delta)
let s21db = db(s21)
let s11db = db(s11)
let s22db = db(s22)
meas ac s21_db find s21db at=2.4e9
meas ac s11_db find s11db at=2.4e9
meas ac s22_db find s22db at=2.4e9
meas ac k_min min k from=0.5e9 to=10e9
meas ac delta_max max delta_mag from=0.5e9 to=10e9
* the base divider of Q2 can oscillate above the band, so K is also read to 20 GHz
meas ac k_min_20ghz min k
meas ac delta_max_20ghz max delta_mag
.endc
.end
