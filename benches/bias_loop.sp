robias bias_loop: replica and follower loop opened at the follower gate
*-------------------------------------------------------------------------------
* bias_loop.sp    loop gain and phase margin of the bias driver
*-------------------------------------------------------------------------------
* The loop is opened between x and the follower gate xg: the inductor closes
* it at DC, the capacitor injects the test signal. The gate is a MOS gate, so
* the break is not loaded. A current into x raises the replica current and
* so the loop's crossover. The margin is taken at idle (code 32), and at the
* top code with 100 mV of envelope difference and with vtoi at its tail
* limit, both at inj_rng 3. The least of the three is the figure.
*
* The macro injects into Q1's base, which leaves the replica current at its
* DAC value, so a current into x is the harder case for the loop and stands
* in for it. It comes from a second vtoi on x, so that it arrives through
* vtoi's own output impedance. Its envelope inputs sit on a detector diode
* through the detector's 10 kohm, and the deck sets their difference. 600 mV
* is past the end of the linear range at every corner. Where x then meets
* its ceiling and the loop stops regulating, the deck takes the largest
* injection at which it still does, and prints loop_saturated. The second
* vtoi has its own ref_mirror, fed like the macro's iref pin. The core's
* vtoi stays at zero drive.

.include benches/fixture_core.spice
rsrc    rfin 0 50
rload   out 0 50

.param delta=0 inj2=0
lbreak  x xg 1k
cbreak  test xg 1
vtest   test 0 dc 0 ac 1

*---- injection source: vtoi with its references and envelope inputs
iref2   vcc iref2 20u
rref2   vcc iref2 10meg
xref2   vcc vddl 0 iref2 ready2 src_dac2 snk_vb2 src_fol2 tail2 dz2 snk_det2
+       snk_cref2 src_cmp2 ref_mirror
cready2 ready2 0 5f
rdac2   src_dac2 0 10k
rfol2   src_fol2 0 10k
rcmp2   src_cmp2 0 10k
rvb22   vcc snk_vb2 10k
rdet2   vcc snk_det2 10k
rcref2  vcc snk_cref2 10k
* envelope levels: a detector diode at its 1.25 uA, and the same less delta
idiode  vcc anode 10u
xqd1    anode anode 0 0 npn13G2 Nx=1
xqd2    anode anode 0 0 npn13G2 Nx=1
xqd3    anode anode 0 0 npn13G2 Nx=1
xqd4    anode anode 0 0 npn13G2 Nx=1
xqd5    anode anode 0 0 npn13G2 Nx=1
xqd6    anode anode 0 0 npn13G2 Nx=1
xqd7    anode anode 0 0 npn13G2 Nx=1
xqd8    anode anode 0 0 npn13G2 Nx=1
vdelta  anode env_src {delta}
renv2   env_src env2 10k
cenv2   env2 0 1p
renvr2  anode envref2 10k
cenvr2  envref2 0 1p
vron2   ron2 0 {vddl*inj2}
rron2   ron2 on2 1k
vrg12   rg12 0 {vddl}
rrg12   rg12 rng12 1k
vrg02   rg02 0 {vddl}
rrg02   rg02 rng02 1k
xinj2   vcc vddl 0 env2 envref2 tail2 dz2 on2 rng02 rng12 x vtoi

.control
set noaskquit
let pm = vector(3)
let crossover = vector(3)
let delivered = vector(3)
let low = 0
let high = 0.3
let trial = 0
let step = 0
let current = 0
let lowgain = 0
let saturated = 0
let x_level = vector(3)

let state = 0
while state < 3
  if state = 1
    alterparam inj2 = 1
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 1
    alterparam b4 = 1
  end

*---- envelope difference: 100 mV, in the middle of the law at every corner
  if state = 1
    let trial = 0.1
    alterparam delta = 0.1
  end
*---- tail limit; where the loop no longer regulates there, the largest
*---- difference at which it still does, by bisection on its gain at 100 kHz
  if state = 2
    let low = trial
    let high = 0.6
    alterparam delta = 0.6
    reset
    op
    ac dec 40 1e5 5e9
    let lowgain = db(-v(x)[0]/v(xg)[0])
    if lowgain < 0
      let saturated = 1
      let step = 0
      while step < 10
        let trial = (low + high)/2
        alterparam delta = $&trial
        reset
        op
        ac dec 40 1e5 5e9
        let lowgain = db(-v(x)[0]/v(xg)[0])
        if lowgain > 0
          let low = trial
        else
          let high = trial
        end
        let step = step + 1
      end
      alterparam delta = $&low
    end
  end
  reset
  op
  let delivered[state] = @n.xinj2.xpout.nsg13_hv_pmos[ids]
  let x_level[state] = v(x)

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
let inj_mid = delivered[1]*1e6
let inj_full = delivered[2]*1e6
let pm_least = vecmin(pm)
echo "inj_mid_ua = $&inj_mid"
echo "inj_full_ua = $&inj_full"
echo "pm_idle_deg = $&pm_idle"
echo "pm_op1db_deg = $&pm_op1db"
echo "pm_full_deg = $&pm_full"
echo "crossover_idle_mhz = $&fc_idle"
echo "crossover_full_mhz = $&fc_full"
let x_idle = x_level[0]
let x_full = x_level[2]
echo "x_idle_v = $&x_idle"
echo "x_full_v = $&x_full"
echo "loop_saturated = $&saturated"
echo "pm_deg = $&pm_least"
.endc
.end
