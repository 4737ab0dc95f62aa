"""Logic VDDmin from ring oscillators and static chains under Monte Carlo mismatch.

Method of the reference paper (sections 2 and 3.1): an odd ring stops oscillating
below a supply set by its worst stage; the static chain finds the same failure as a
node level on the wrong side of the next stage's inversion voltage.
"""
