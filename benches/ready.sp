robias ready: supply-ready threshold of ref_mirror
*-------------------------------------------------------------------------------
* ready.sp    vcc at which ready rises, iref present and absent
*-------------------------------------------------------------------------------

vcc     vcc 0 {vdd}
vddl    vddl 0 dc {vddl} pwl(0 0 0.5u {vddl})
vrefsup refsup 0 {vdd}
* iref comes from a cascoded PMOS mirror outside the macro. Its output
* resistance is taken as 500 Mohm, below gm x ro x ro of about 0.2 mS x 2 Mohm
* x 2 Mohm for a 20 uA cascode of 2 um devices.
iiref   refsup iref 20u
riref   refsup iref 500meg

*---- every copy loaded as its block loads it
rdac    isrc_dac 0 20k
rfol    isrc_fol 0 20k
rtail   isrc_tail 0 20k
rdz     isrc_dz 0 20k
rcmp    isrc_cmp 0 20k
rvb2    vcc isnk_vb2 20k
rdet    vcc isnk_det 20k
rcref   vcc isnk_cref 15k
cready  ready 0 5f

xref    vcc vddl 0 iref ready isrc_dac isnk_vb2 isrc_fol isrc_tail isrc_dz
+       isnk_det isnk_cref isrc_cmp ref_mirror

.control
set noaskquit
dc vcc 1.0 1.9 0.002
meas dc ready_on_v when v(ready)=0.6 rise=1
echo "ready_on_v = $&ready_on_v"
set rising = "$&ready_on_v"

*---- falling supply, from the ready state
dc vcc 1.9 1.0 -0.002
meas dc ready_off_v when v(ready)=0.6 fall=1
let hysteresis = ($rising - ready_off_v)*1e3
echo "ready_off_v = $&ready_off_v"
echo "ready_hysteresis_mv = $&hysteresis"

*---- iref missing: ready must stay low up to the top of the range
alter iiref dc = 0
dc vcc 1.0 1.9 0.01
meas dc ready_high_noiref max v(ready)
echo "ready_noiref_v = $&ready_high_noiref"

*---- vddl ramped in 0.5 us with vcc absent: ready must stay low
alter iiref dc = 20u
alter vcc dc = 0
tran 1n 2u
meas tran ready_high_novcc max v(ready)
echo "ready_novcc_v = $&ready_high_novcc"
.endc
.end
