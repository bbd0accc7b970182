robias stage_idle: output stage alone at its quiescent current
*-------------------------------------------------------------------------------
* stage_idle.sp    c1 and the vb2 reference at 6.0 mA, output stage alone
*-------------------------------------------------------------------------------
* In the core the bias loop sets Q1's current. Here a servo on bias does the
* same job: it holds the current through the collector feed at 6.0 mA, so
* c1 is read at the quiescent point at every corner.

*---- supplies, reference and logic pin
vcc     vcc 0 {vdd}
vddl    vddl 0 {vddl}
iref    isnk_vb2 0 20u
rref    isnk_vb2 0 10meg
rcal    cal 0 1k

*---- ports
rsrc    rfin 0 50
rfeed   vcc rfout 10.6
rsense  vcc isense 12

*---- bias servo, through the follower's output resistance
bservo  drive 0 v = 0.75 + 1000*(6.0e-3*10.6 - (v(vcc) - v(rfout)))
rdrive  drive bias 100

xdut    vcc vddl 0 rfin rfout bias isnk_vb2 isense cal vb2 inj output_stage

.control
set noaskquit
op
let iq = (v(vcc) - v(rfout))/10.6*1e3
let c1 = v(xdut.c1)
let vb2 = v(vb2)
let vbias = v(bias)
echo "iq_ma = $&iq"
echo "c1_v = $&c1"
echo "vb2_v = $&vb2"
echo "bias_v = $&vbias"
.endc
.end
