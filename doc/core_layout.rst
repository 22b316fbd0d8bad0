===============================
Digwake drawn core
===============================

The core, the frequency DAC and the ring in one cell, is drawn by
layout/core.tcl (make layout) and judged alone by signoff/core.toml. Its
devices are the kit's Magic cells in rows, wired through metal3 channels
between the rows and metal2 trunks beside them. The 63 DAC units stand in an
8 by 8 common-centroid array inside a ring of dummies, the diode and base
units mirror about the centre of their row, and the five stage MIMs sit in
one row with a dummy at each end. make picture draws doc/core_layout.png
from the built GDS.

.. image:: core_layout.png

The signoff run of core.toml on 2026-12-23 measured 110,084 um2, found no
DRC error and matched the layout to the schematic without its wire loads.
On the extracted core, the dac bench gave steps of 0.557 to 0.933% at tt and
0.597 to 0.979% at ff_hot. At ss_cold it gave no figure, because the drawn
ring runs too slowly for the bench's window (see entry 21 of Digwake design
failures). The planted open DAC unit failed LVS.
