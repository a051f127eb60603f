# Small layouts for the latch-up check, drawn by the test into a temporary GDS. Boxes are
# [x1, y1, x2, y2] in um on the kit's layers: a substrate tie is Activ in pSD outside NWell, a well
# tie is Activ in NWell outside pSD, N+ is Activ outside pSD and P+ is Activ in pSD.

[substrate_far]
# An N+ strip that reaches 30 um from its tie. Part of it lies within 20 um, so the kit's deck,
# which checks each shape as a whole, would pass it.
Activ = [[0, 0, 1, 10], [1.5, 4, 31, 5]]
pSD = [[0, 0, 1, 10]]
passes = false
beyond_um2 = 10.0
worst_um = 30.0

[substrate_near]
Activ = [[0, 0, 1, 10], [1.5, 4, 19, 5]]
pSD = [[0, 0, 1, 10]]
passes = true
beyond_um2 = 0.0
worst_um = 18.0

[well_far]
# A P+ strip in a well that reaches 30 um from the well tie, beside a substrate tie
Activ = [[0, 0, 1, 10], [1.5, 4, 31, 5], [40, 0, 41, 10]]
pSD = [[1.5, 4, 31, 5], [40, 0, 41, 10]]
NWell = [[-1, -1, 33, 11]]
passes = false
beyond_um2 = 10.0
worst_um = 30.0

[well_near]
Activ = [[0, 0, 1, 10], [1.5, 4, 19, 5], [40, 0, 41, 10]]
pSD = [[1.5, 4, 19, 5], [40, 0, 41, 10]]
NWell = [[-1, -1, 33, 11]]
passes = true
beyond_um2 = 0.0
worst_um = 18.0

[no_substrate_tie]
Activ = [[1.5, 4, 19, 5]]
passes = false
