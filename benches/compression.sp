robias compression: trimmed core, stepped 2.4 GHz drive into 50 ohm
*-------------------------------------------------------------------------------
* compression.sp    gain, compression and efficiency of the trimmed core
*-------------------------------------------------------------------------------

.include benches/fixture_core.spice
* KLU, as in the live-search benches (design notes 11.4)
.option klu
vxg     x xg 0

*---- generator, 50 ohm, EMF set by the staircase in the control block
vamp    amp 0 pwl(0 0 1 0)
bgen    src 0 v = v(amp)*sin(2*pi*2.4e9*time)
rsrc    src rfin 50
rload   out 0 50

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
let c1_idle = v(xdut.xstage.c1)
echo "c1_idle_v = $&c1_idle"

*---- drive staircase: available power in dBm and dwell of each step
* Kept in the const plot, so that the sweep's plot can read it. The steps
* from -12 to -9 dBm, which hold 7 dBm of output at typ, slow_hot and
* slow_cold, dwell 150 ns, and through compression a step dwells 70 ns. The
* -14 dBm step dwells 300 ns, because vtoi first started from hard off 150
* to 250 ns after the envelope crossed its threshold, and until then the
* stage sags through R_b. With 50 to 150 ns there the gain read 0.6 to
* 2.4 dB low. vtoi now reaches half its current 62 to 101 ns after a 30 mV
* step of the detector difference (vtoi_law, 2026-12-24); the 300 ns were
* kept and not tried shorter. The 0 dBm step only shows that the gain has
* fallen 3 dB.
setplot const
let pdb = vector(12)
let dwell = vector(12)
let pdb[0] = -30
let pdb[1] = -14
let pdb[2] = -12
let pdb[3] = -11
let pdb[4] = -10
let pdb[5] = -9
let pdb[6] = -8
let pdb[7] = -7
let pdb[8] = -6
let pdb[9] = -5
let pdb[10] = -4
let pdb[11] = 0
let dwell[0] = 25e-9
let dwell[1] = 300e-9
let dwell[2] = 150e-9
let dwell[3] = 150e-9
let dwell[4] = 150e-9
let dwell[5] = 150e-9
let dwell[6] = 70e-9
let dwell[7] = 70e-9
let dwell[8] = 70e-9
let dwell[9] = 70e-9
let dwell[10] = 70e-9
let dwell[11] = 30e-9
let steps = length(pdb)
let start = vector(steps)
let window = 10/2.4e9
let points = vector(4*steps)
let k = 0
let previous = 0
let tstop = 0
while k < steps
  let start[k] = tstop
  let emf = sqrt(8*50*1e-3*10^(pdb[k]/10))
  let points[4*k] = tstop
  let points[4*k+1] = previous
  let points[4*k+2] = tstop + 2e-9
  let points[4*k+3] = emf
  let previous = emf
  let tstop = tstop + dwell[k]
  let k = k + 1
end
let omega = 2*pi*2.4e9

alter @vamp[pwl] = points
save v(out) v(src) v(rfout) i(vcc) i(vddl) i(vq) v(xdut.isense)
save v(xdut.xstage.c1) v(xdut.xstage.b2) v(xdut.xstage.b2c) v(x) @n.xdut.xvtoi.xpout.nsg13_hv_pmos[ids]
* Keep the 10 ps maximum step. With 20 ps the small-signal gain fell by
* 0.05 dB and the gain shift at 7 dBm rose by 0.04 dB, for a sixth less time.
tran 10p $&tstop 0 10p

*---- one table line a step, over the last ten carrier periods
let out_cos = v(out)*cos(omega*time)
let out_sin = v(out)*sin(omega*time)
let src_cos = v(src)*cos(omega*time)
let src_sin = v(src)*sin(omega*time)
let icc = -i(vcc)
let iddl = -i(vddl)
let icoil = i(vq)
let injected = @n.xdut.xvtoi.xpout.nsg13_hv_pmos[ids]
let vce1 = v(xdut.xstage.c1)
let vce2 = v(rfout) - v(xdut.xstage.c1)
let vce2c = v(xdut.isense) - v(xdut.xstage.c1)
let vcb2 = v(rfout) - v(xdut.xstage.b2)
let veb2c = v(xdut.xstage.c1) - v(xdut.xstage.b2c)
echo "# pavail_dbm out_cos out_sin src_cos src_sin icc_a iddl_a rfout_min_v c1_min_v icoil_a inj_a vce1_max_v vce2_max_v vce2c_max_v vcb2_max_v veb2c_max_v x_v" > steps.txt
let k = 0
while k < steps
  let t2 = start[k] + dwell[k]
  let t1 = t2 - window
  meas tran m_oc integ out_cos from=$&t1 to=$&t2
  meas tran m_os integ out_sin from=$&t1 to=$&t2
  meas tran m_sc integ src_cos from=$&t1 to=$&t2
  meas tran m_ss integ src_sin from=$&t1 to=$&t2
  meas tran m_icc avg icc from=$&t1 to=$&t2
  meas tran m_iddl avg iddl from=$&t1 to=$&t2
  meas tran m_vout min v(rfout) from=$&t1 to=$&t2
  meas tran m_vc1 min v(xdut.xstage.c1) from=$&t1 to=$&t2
  meas tran m_icoil avg icoil from=$&t1 to=$&t2
  meas tran m_inj avg injected from=$&t1 to=$&t2
  meas tran m_vce1 max vce1 from=$&t1 to=$&t2
  meas tran m_vce2 max vce2 from=$&t1 to=$&t2
  meas tran m_vce2c max vce2c from=$&t1 to=$&t2
  meas tran m_vcb2 max vcb2 from=$&t1 to=$&t2
  meas tran m_veb2c max veb2c from=$&t1 to=$&t2
  meas tran m_x avg v(x) from=$&t1 to=$&t2
  let scale = 2/window
  let r_oc = scale*m_oc
  let r_os = scale*m_os
  let r_sc = scale*m_sc
  let r_ss = scale*m_ss
  let p = pdb[k]
  echo "$&p $&r_oc $&r_os $&r_sc $&r_ss $&m_icc $&m_iddl $&m_vout $&m_vc1 $&m_icoil $&m_inj $&m_vce1 $&m_vce2 $&m_vce2c $&m_vcb2 $&m_veb2c $&m_x" >> steps.txt
  let k = k + 1
end
.endc
.end
