*-------------------------------------------------------------------------------
* coil.spice    lumped coil of Q 10 at 2.4 GHz
*-------------------------------------------------------------------------------
* The kit has no inductor model. The series resistance is fixed at the value
* that gives Q = 10 at 2.4 GHz, so Q rises with frequency as in a real coil
* whose loss is mostly series metal.

.subckt coil a b l=5n q=10 f0=2.4e9
lcoil a mid {l}
rcoil mid b {6.2832*f0*l/q}
.ends coil
