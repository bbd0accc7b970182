*-------------------------------------------------------------------------------
* coil.spice    lumped coil of Q 10 at 2.4 GHz
*-------------------------------------------------------------------------------
* The kit has no inductor model. The winding's DC resistance rdc is in series
* with L, and rp across L sets the rest of the loss, so that Q is exactly q at
* f0 while the DC drop stays that of the winding. Give rdc from the part's
* datasheet.

.subckt coil a b l=5n q=10 f0=2.4e9 rdc=0.1
.param xl={6.2832*f0*l}
.param rp={(q*xl*xl + sqrt(q*q*xl*xl*xl*xl + 4*(xl - q*rdc)*q*rdc*xl*xl))/(2*(xl - q*rdc))}
rwind a mid {rdc}
lcoil mid b {l}
rloss mid b {rp}
.ends coil
