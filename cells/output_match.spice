*-------------------------------------------------------------------------------
* output_match.spice    lumped choke and output match, off the core
*-------------------------------------------------------------------------------

.subckt output_match vcc rfout port gnd
* 50 ohm seen as 62 ohm at the collector: series C_out with the shunt coil,
* which also tunes out the collector capacitance and carries the DC.
xlout   vcc rfout coil l=7n
xcout   rfout port cap_cmim w=42u l=42u         ; 2.65 pF
.ends output_match
