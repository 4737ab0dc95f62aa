"""An independent reference for the Liberty we write: own decks, own measurements.

Nothing here imports ``yovmin.characterize``, ``yovmin.spice`` or ``yovmin.liberty``: a
bug in how characterisation builds a deck, measures a crossing or writes a table cannot
hide behind the same bug here.  What is shared is only what both must agree on from the
outside: the kit's model library (``yovmin.kit``), the corner name (``yovmin.corners``)
and the extracted netlist file under test.

Every check turns one Liberty entry at one point (a table point or an off-grid point)
into one row ``corner, cell, arc, entry_type, point, liberty, oracle, rel_err, tol``;
a row fails when ``|rel_err| > tol`` (or, for pass/fail constraints, when the side that
must pass fails or the side that must fail passes).
"""
