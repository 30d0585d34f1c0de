Core layout
===========

The core (tsense_ptat, tsense_bridge, tsense_ota and tsense_vbe2i) is drawn by Magic Tcl scripts in
layout/, one per cell, and ``make layout`` runs layout/tsense_core.tcl, which sources them, places
the four cells side by side with their top edges on one line and joins their pins through a port
channel: each pin is a Metal2 stub on the cell's top edge, and each net is one Metal3 track above
the cells (VSS nearest, VDD farthest). Kit npn13G2 cells come from the kit's GDS, the Nx = 10
leakage devices and the rppd segments from the kit's KLayout PCells (layout/pcells.py), and the MOS
and the MIM capacitor from Magic's generators.

.. image:: tsense_core_layout.png

Matching
--------

* Q1:Q8 is a 15 x 15 array of npn13G2 units on shared substrate rings. Q1's 25 units sit on a
  stride-3 lattice (rows and columns 1, 4, 7, 10, 13), point-symmetric about the centre unit, each
  surrounded by Q8 units. There are no dummy units: every Q1 unit is interior.
* The long PMOS mirror units (4/16 µm) of every cell are turned the same way, with their channels
  3.92 to 19.92 µm below the common top edge, so the masters of I_P (tsense_ptat) and I_C
  (tsense_vbe2i) sit in line with the bridge's copies.
* In the bridge the x10 copies are single unit fingers, I_P and I_C units alternating about the row
  centre, with dummy fingers at the row ends; the NMOS sinks likewise.
* The OTA's input pair and load are common-centroid rows with dummies. R_PTAT and R_CTAT are rppd
  strips (1 µm wide) with dummy strips at their ends, R_CTAT below tap 0 as a serpentine of eleven
  segments.

Checks
------

signoff/tsense_core.toml runs the kit's DRC deck (zero errors, LU.b and the wide-line rules
included), LVS against build/core/tsense_core.spice (the four cells' schematics gathered by make),
and the core bench on the extracted netlist at tt, ss_cold and ff_hot. The drawn core is 1.18e5 µm²
(the deck's area figure, CI run). The planted fault layout_emitter puts one outer Q8 unit's emitter on VSS
and must fail LVS.

Rule M1.e asks for 0.22 µm beside a Metal1 line wider than 0.3 µm where the two run side by side for
more than 1 µm. The kit's deck does not report a narrower slot inside one Metal1 shape (run_drc.py,
deep and flat mode, on a copy of the core with six 0.185 µm slots). In tsense_ptat and tsense_bridge
each dummy finger's source strap (3.86 or 7.86 µm wide) therefore runs on to the tie line that joins
it at the ring, leaving no slot between them (layout/tsense_ptat.tcl, layout/tsense_bridge.tcl). No
check in CI looks for such slots; a look-up of this layout's GDS, run once and not kept (a KLayout
space check that counts notches, with the figures of M1.e, M1.f and Mn.e, Metal1 to Metal5), found
none.
