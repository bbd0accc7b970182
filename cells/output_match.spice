*-------------------------------------------------------------------------------
* output_match.spice    lumped choke and output match, off the core
*-------------------------------------------------------------------------------

.subckt output_match vcc rfout port gnd
* 50 ohm seen as 43 ohm at the collector: series C_out with the shunt coil at
* the port steps the load down. The choke carries the DC and tunes out the
* collector capacitance with Q2's base divider.
* DC resistance of each coil: 0402HM-6N8 and 0402HM-8N2, RDC max, from the
* datasheet "Wire-Wound Chip Inductor, 0402HM series", section 2.
xlout   vcc rfout coil l=6.8n rdc=0.09
xcout   rfout port cap_cmim w=50u l=50u         ; 3.75 pF
xlport  port gnd coil l=8.2n rdc=0.14
.ends output_match
