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

Each ring stage stands under its own MIM, and the nfet and pfet of its
inverter share one vertical gate line. The stage node comes down from the
MIM plate on a metal4 riser, which meets both drains on stacked vias, and a
single metal3 track takes it to the next stage's gate line. The stages
stand in the order 3, 2, 4, 1, 5 from the left, so that no stage drives one
more than two columns away. The bias devices sit under the left dummy and
the output buffer at the right, and the ring's channels put tracks that do
not overlap on one line.

.. image:: core_layout.png

The macro's benches of signoff/digwake.toml simulate the core as extracted
from this layout. The extracted ring runs about 10% slower than the
schematic with its wire-load estimates, so the summing diode's units are
33.6 um wide (D = 436.8 units) and the detector 387.5 um, which places the
trimmed code near FREQ 32 again. With them the cell measures 99,621 um2,
and the run of core.toml (drc and lvs, 2026-12-23) found no DRC error and
matched the layout to the schematic without its wire loads. The planted
open DAC unit fails LVS.

The dac bench gave these figures on the extracted core. The tt row comes
from the dac bench of signoff/digwake.toml after the diode change, and the
other rows from the run of core.toml before it, with 37.2 um diode units.

=========  ===============  ==================  ==================
Corner     Steps            Code 32, extracted  Code 32, schematic
=========  ===============  ==================  ==================
tt         0.549 to 0.917%  1.000 MHz           -
ss_cold    0.550 to 0.920%  0.689 MHz           0.762 MHz
ff_hot     0.594 to 0.984%  1.127 MHz           1.267 MHz
=========  ===============  ==================  ==================

The schematic column comes from the dac bench of signoff/digwake.toml
before the diode change, with the schematic's wire-load estimates in place.

Each stage node carries 13.2 to 18.4 fF in the extracted netlist. The MIM
cell holds 5.6 fF of it between its plates and to the substrate (7.3 fF on
the bottom plate of stage 1), and the kit's device cells about 2.1 fF,
which leaves 5.5 to 9.0 fF of drawn wiring. The ring schematic estimates
2 fF a node. The longest track, 26 um from stage 1 to the gate line of
stage 2, makes stage 1 the heaviest node. Neighbouring stage nodes couple
by 1.7 fF or less.
