robias function: whole macro from power-up, live search, then stepped drive
*-------------------------------------------------------------------------------
* function.sp    gain and compression after a live calibration
*-------------------------------------------------------------------------------
* The search runs in the RTL through d_cosim. The 2.4 GHz tone starts once
* cal_done is high, with injection enabled at the nominal range.

.param t_release=1.5u t_repulse=1 t_injoff=1 inj=1 rng1=1 rng0=0
.include benches/fixture_macro.spice

vcc     vcc 0 pwl(0 0 1u {vdd})

.control
set noaskquit

let tstart = 6.5u

*---- drive staircase: available power in dBm and dwell of each step
* function_typ reads OP1dB at the typ corner alone, and function_corners
* reads the small-signal gain at every corner. The whole staircase therefore
* runs only at the nominal 1.8 V supply, which no other corner has, and
* elsewhere the first step runs alone. The first step settles within
* 0.002 dB in 30 ns. The -13 dBm step dwells 300 ns, because vtoi first
* started from hard off 150 to 250 ns after the envelope crossed its
* threshold, and until then the stage sags through R_b; it now reaches half
* its current 62 to 101 ns after a 30 mV step (vtoi_law, 2026-12-24), and
* the 300 ns were kept and not tried shorter. The bias still
* moves the gain at the end of each later 63 ns step. The 0 dBm step only
* shows that the gain has fallen 3 dB.
let pdb = vector(9)
let dwell = vector(9)
let pdb[0] = -25
let pdb[1] = -13
let pdb[2] = -12
let pdb[3] = -11
let pdb[4] = -10
let pdb[5] = -8
let pdb[6] = -6
let pdb[7] = -3
let pdb[8] = 0
let dwell[0] = 45e-9
let dwell[1] = 300e-9
let dwell[2] = 63e-9
let dwell[3] = 63e-9
let dwell[4] = 63e-9
let dwell[5] = 63e-9
let dwell[6] = 63e-9
let dwell[7] = 63e-9
let dwell[8] = 30e-9
let supply = @vcc[pwl]
let steps = 1
if abs(supply[3] - 1.8) < 1e-3
  let steps = length(pdb)
end
let start = vector(length(pdb))

* The second table, from a window 15 ns earlier in each step, shows the
* settling that is left (figures with the suffix _early).
let early = 15e-9
let window = 10/2.4e9
let points = vector(4*steps)
let k = 0
let previous = 0
let tstop = tstart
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
alter @vamp[pwl] = points
tran 1n $&tstop 0 1n

meas tran t_rel when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let cycles = (t_done - t_rel)*20e6
echo "cal_cycles = $&cycles"
meas tran iq_idle avg i(vq) from=6u to=6.5u
let iq = iq_idle*1e3
echo "iq_ma = $&iq"

*---- one table line a step, over the last ten carrier periods
let omega = 2*pi*2.4e9
let out_cos = v(out)*cos(omega*time)
let out_sin = v(out)*sin(omega*time)
let src_cos = v(src)*cos(omega*time)
let src_sin = v(src)*sin(omega*time)
let icc = -i(vcc)
let iddl = -i(vddl)
echo "# pavail_dbm out_cos out_sin src_cos src_sin icc_a iddl_a rfout_min_v c1_min_v" > steps.txt
echo "# pavail_dbm out_cos out_sin src_cos src_sin icc_a iddl_a rfout_min_v c1_min_v" > steps_early.txt
let pass = 0
while pass < 2
  let k = 0
  while k < steps
    let t2 = start[k] + dwell[k] - pass*early
    let t1 = t2 - window
    meas tran m_oc integ out_cos from=$&t1 to=$&t2
    meas tran m_os integ out_sin from=$&t1 to=$&t2
    meas tran m_sc integ src_cos from=$&t1 to=$&t2
    meas tran m_ss integ src_sin from=$&t1 to=$&t2
    meas tran m_icc avg icc from=$&t1 to=$&t2
    meas tran m_iddl avg iddl from=$&t1 to=$&t2
    meas tran m_vout min v(rfout) from=$&t1 to=$&t2
    meas tran m_vc1 min v(xdut.xcore.xstage.c1) from=$&t1 to=$&t2
    let scale = 2/window
    let r_oc = scale*m_oc
    let r_os = scale*m_os
    let r_sc = scale*m_sc
    let r_ss = scale*m_ss
    let p = pdb[k]
    if pass = 0
      echo "$&p $&r_oc $&r_os $&r_sc $&r_ss $&m_icc $&m_iddl $&m_vout $&m_vc1" >> steps.txt
    else
      echo "$&p $&r_oc $&r_os $&r_sc $&r_ss $&m_icc $&m_iddl $&m_vout $&m_vc1" >> steps_early.txt
    end
    let k = k + 1
  end
  let pass = pass + 1
end
.endc
.end
