*-------------------------------------------------------------------------------
* env_detector.spice    RF diode envelope detector with matched dummy
*-------------------------------------------------------------------------------

.subckt env_detector vcc gnd rfin isnk_det env envref

*-------------------------------------------------------------------------------
* Bias mirror
*-------------------------------------------------------------------------------
* 20 uA diode of two units, one unit (10 uA) to each side
xpbias1    isnk_det     isnk_det  vcc  vcc  sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; 64 um2 a unit, 0.1 mV sense-dummy error
xpbias2    isnk_det     isnk_det  vcc  vcc  sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xpsense    feed_sense   isnk_det  vcc  vcc  sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xpdummy    feed_dummy   isnk_det  vcc  vcc  sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* feed resistors
xrfsense   feed_sense   anode_sense  gnd  rppd w=0.5u l=38u  ; 20 kohm, keeps the mirror drain off the RF node
xrfdummy   feed_dummy   anode_dummy  gnd  rppd w=0.5u l=38u

*-------------------------------------------------------------------------------
* RF coupling
*-------------------------------------------------------------------------------
cw_rfin    rfin   gnd          20f                    ; estimated wire load
xccsense   rfin   anode_sense  cap_cmim w=14u l=14u   ; 0.3 pF against 35 fF of diodes, 90% of rfin reaches the anode
xccdummy   gnd    anode_dummy  cap_cmim w=14u l=14u   ; same anode loading as the sense side

*-------------------------------------------------------------------------------
* Sense and dummy diodes
*-------------------------------------------------------------------------------
* 8 instances a side average the 10% area mismatch of each HBT. Self-heating
* is off because each carries only 1.25 uA, and a cold start at zero current
* stalls the solver.
xqsense1   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy1   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense2   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy2   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense3   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy3   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense4   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy4   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense5   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy5   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense6   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy6   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense7   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy7   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1
xqsense8   anode_sense  anode_sense  gnd  gnd  npn13G2 Nx=1
xqdummy8   anode_dummy  anode_dummy  gnd  gnd  npn13G2 Nx=1

*-------------------------------------------------------------------------------
* Envelope filters
*-------------------------------------------------------------------------------
* With the 2.6 kohm diode resistance and the vtoi pair gates the corner is
* 6.4 MHz at slow_hot and 9.1 MHz at fast_cold.
xrsense    anode_sense  env     gnd  rppd w=1u l=38u      ; 10 kohm, light RF load on the anode
xrdummy    anode_dummy  envref  gnd  rppd w=1u l=38u
xcsense    env          gnd     cap_cmim w=26u l=26u      ; 1 pF
xcdummy    envref       gnd     cap_cmim w=26u l=26u

.ends env_detector
