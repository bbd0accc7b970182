robias replica: bias driver alone, Q1's current against the replica's
*-------------------------------------------------------------------------------
* replica.sp    mirror ratio of the bias driver into the Q1 devices
*-------------------------------------------------------------------------------
* The replica carries the nominal 6.0 mA / 32 from a current source at x. The
* load on bias is the output stage's own path: R_b and the sixteen Nx=4 Q1
* devices, their collectors held at c1's idle level. Q1's current against
* 32 times the replica's is the figure.

*---- supplies and references
vcc     vcc 0 {vdd}
irep    vcc x 187.5u
rrep    vcc x 1meg
ifol    vcc isrc_fol 10u
rfol    vcc isrc_fol 10meg
vvb2    vb2s 0 1.2
rvb2    vb2s vb2 450

xdut    vcc 0 x x bias vb2 isrc_fol bias_driver

*---- next stage: R_b and Q1
xrb     bias b1 0 rppd w=1u l=33.4u b=0
vc1     c1 0 0.7
xq1a    c1 b1 0 0 npn13G2 Nx=4
xq1b    c1 b1 0 0 npn13G2 Nx=4
xq1c    c1 b1 0 0 npn13G2 Nx=4
xq1d    c1 b1 0 0 npn13G2 Nx=4
xq1e    c1 b1 0 0 npn13G2 Nx=4
xq1f    c1 b1 0 0 npn13G2 Nx=4
xq1g    c1 b1 0 0 npn13G2 Nx=4
xq1h    c1 b1 0 0 npn13G2 Nx=4
xq1i    c1 b1 0 0 npn13G2 Nx=4
xq1j    c1 b1 0 0 npn13G2 Nx=4
xq1k    c1 b1 0 0 npn13G2 Nx=4
xq1l    c1 b1 0 0 npn13G2 Nx=4
xq1m    c1 b1 0 0 npn13G2 Nx=4
xq1n    c1 b1 0 0 npn13G2 Nx=4
xq1o    c1 b1 0 0 npn13G2 Nx=4
xq1p    c1 b1 0 0 npn13G2 Nx=4

.control
set noaskquit
op
let iq = -i(vc1)
let ratio = iq/(32*187.5e-6)
let iqma = iq*1e3
let vx = v(x)
echo "ratio = $&ratio"
echo "iq_ma = $&iqma"
echo "x_v = $&vx"
.endc
.end
