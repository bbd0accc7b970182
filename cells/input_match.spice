*-------------------------------------------------------------------------------
* input_match.spice    lumped input match, off the core
*-------------------------------------------------------------------------------

.subckt input_match rfin gnd
xlin    rfin gnd coil l=14n rdc=0.14          ; resonates Q1's input capacitance at 2.4 GHz
.ends input_match
