Drawn core
==========

.. image:: layout.png
   :width: 480

yerzo_core is drawn by layout/yerzo_core.py (``make layout`` writes build/layout/yerzo_core.gds;
``make layout-picture`` redraws the picture above). Every device is a kit PCell made by KLayout's
IHP library, one at a time (layout/parts.py), and each block is a function of its own file that
places the devices and draws the wires at chosen coordinates. There is no router.

Floorplan
---------

- The switch block (layout/switches.py) sits at the bottom: CA and CB side by side, each as two
  82 by 41 um MIM devices with their top plates joined on TopMetal1 and their bottom plates on
  VSS. Above them are the NMOS row and the PMOS row of the switch logic, each with its own
  channel of Metal3 tracks, and the nets shared by both channels on Metal4 links at the right.
- SA2 and SB2 stand apart above the channels, NMOS left and PMOS right of AOUT, directly under
  A2's output. AOUT is a single Metal4 drop from A2's lowest track onto a short Metal3 bar across
  the four drains. N1 and N2 leave the output switches on Metal5 to their links, and reach the
  capacitors' top plates through TopVia1 straps beside the capacitors.
- A2 (layout/null_amp.py) sits above the switch block on the left: the cascode row with AOUT at
  the bottom, the bottom sinks, the input pair as a two-row common centroid (A B over B A) in its
  own well with an n-tie ring, the null fingers interdigitated in a second well, and the VDDA row
  on top.
- A1 (layout/main_amp.py) sits on the right: the mirror and second-stage NMOS in a p-tie ring,
  the input pair as a 2D common centroid with dummies at the row ends in its tail well, the null
  pair interdigitated with end dummies in its own well, the VDDA row on top and the Miller
  capacitor with its zero resistor to the right.
- The four level shifters (layout/level_shifter.py) stand in a column at the left edge.
- At the top level, every vertical wire is on Metal4 and every horizontal one on Metal5, so the
  wires cross without vias. N1, N2, VNR, AP and the inputs rise through the gap between A2 and
  A1, the bias lines come in from the top edge, and the supplies run on trunks at the left edge.

Checks
------

``signoff run signoff/yerzo_core.toml`` runs the kit's KLayout DRC, Magic's extraction with
netgen's LVS against cells/yerzo_core.spice and its blocks, and the core's own row: AOUT's
extracted capacitance, which must stay under 20 fF (0.2% of CB). Its planted layout fault,
tests/faults/cb_top_via_missing.patch, leaves out the TopVia1 on CB's strap, and LVS catches it.
The kit rules LU.b and the wide-line spacings are judged only by the kit's DRC deck in signoff.
