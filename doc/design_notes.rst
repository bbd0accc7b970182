=====================
robias design notes
=====================

Each note records a failure met while the first cut was built, with its
cause and the fix now in the sources. Figures name the run that showed them.

1. Circuit
==========

1.1 Untrimmed current read before the bias settled
--------------------------------------------------

The first calibration run read iq_untrimmed_ma as 11.9 mA at typ, against
7.2 mA at the same code later in the run. The window (0.2 to 0.45 us after
vcc reached 1.8 V) lay inside the start-up of the bias loop and its
decoupling. Reset is now released at 2.5 us and the untrimmed current is
averaged from 2.2 to 2.45 us, before cal is asserted and the stage current
moves to the sense branch. Shown by ``signoff sim ... calibration --corner
typ`` with a stand-in comparator.

1.2 DAC full scale about 5% high
--------------------------------

With the first idac the trimmed code lands at 19 or 20 at typ, where the
plan puts it near 24. The DAC's reference and unit devices carry about 5%
more than 0.64 and 0.0152 of I_nom, because the unit NMOS runs at a lower
Vds than the reference diode. The calibrated current stays within its limit,
since the search absorbs the error, but the range left above the final code
is smaller than planned. Open. The fix is a cascode on the unit array or a
reference diode at the array's Vds.

2. Benches
==========

2.1 Control code in an included file
------------------------------------

A ``.control`` block placed in a file that a deck includes ran, but its
``alterparam`` changes never reached the circuit, and a ``source`` of such a
file replaces the circuit. Every deck therefore keeps its own control block,
and the shared fixtures hold elements only.

2.2 Measure names and vectors
-----------------------------

A ``meas`` result that has the name of an existing vector is silently
renamed, and the line that uses it reads the old vector. Measures and
vectors now have distinct names in every deck.

2.3 Comparison in a let
-----------------------

``let code = (c0 > 0.6) + ...`` stopped the calibration deck with
"ambiguous output redirect", because the control language reads ``>`` as a
redirect. The deck uses ``gt``.

2.4 Vectors of another plot
---------------------------

``ac1.v(out)`` is not accepted in an expression. The S-parameter deck copies
the forward sweep's node voltages into vectors, keeps the plot's name, and
reads them as ``{$forward}.out_fwd`` after the reverse sweep.

2.5 Parameters given on the command line
----------------------------------------

``signoff sim ... --at inj=0`` writes ``.param inj=0`` ahead of the deck,
and the deck's own ``.param inj=1`` then wins, so both runs used injection.
The compression deck now runs the sweep twice in its control block, with
``alterparam inj`` set to 1 and then 0, and writes one table for each.

2.6 Coil subcircuit in the cell check
-------------------------------------

The matches use the coil subcircuit from the project's coil model, given
through the spice include. The sign-off cell check looks for subcircuits in
the listed cells and the kit only, and refused both matches. The coil model
is now also listed as a cell.
