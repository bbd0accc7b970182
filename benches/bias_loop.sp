robias bias_loop: replica and follower loop opened at the follower gate
*-------------------------------------------------------------------------------
* bias_loop.sp    loop gain and phase margin of the bias driver
*-------------------------------------------------------------------------------
* The loop is opened between x and the follower gate xg: the inductor closes
* it at DC, the capacitor injects the test signal. The gate is a MOS gate, so
* the break is not loaded. Injection raises the replica current and so the
* loop's crossover. The margin is taken at idle (code 32), and at the top
* code with 300 uA (near OP1dB at range 2) and with 600 uA (the most that
* vtoi gives at range 3). The least of the three is the figure.

.include benches/fixture_core.spice
rsrc    rfin 0 50
rload   out 0 50

.param iinj=0
lbreak  x xg 1k
cbreak  test xg 1
vtest   test 0 dc 0 ac 1
* stands for vtoi's output under drive, added at x
iinj    vcc x {iinj}

.control
set noaskquit
let injection = vector(3)
let injection[1] = 300e-6
let injection[2] = 600e-6
let pm = vector(3)
let crossover = vector(3)

let state = 0
while state < 3
  let current = injection[state]
  alterparam iinj = $&current
  if state = 1
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 1
    alterparam b4 = 1
  end
  reset
  ac dec 40 1e5 5e9
  let loop = -v(x)/v(xg)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac f_cross when loop_db=0
  meas ac ph_cross find loop_deg when loop_db=0
  let pm[state] = 180 + ph_cross
  let crossover[state] = f_cross/1e6
  let state = state + 1
end

let pm_idle = pm[0]
let pm_op1db = pm[1]
let pm_full = pm[2]
let fc_idle = crossover[0]
let fc_full = crossover[2]
let pm_least = vecmin(pm)
echo "pm_idle_deg = $&pm_idle"
echo "pm_op1db_deg = $&pm_op1db"
echo "pm_full_deg = $&pm_full"
echo "crossover_idle_mhz = $&fc_idle"
echo "crossover_full_mhz = $&fc_full"
echo "pm_deg = $&pm_least"
.endc
.end
