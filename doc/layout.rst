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
  channel of Metal3 tracks above it.
- The analog switches stand at the right end of both rows, grouped by the held node: the reset
  drivers, whose lines do not move in operation, then the devices on N2, those on N1, and last
  the input switches (SA1, SB1 and their dummies on AP, INP and INN), so no other device lands
  right of INP or INN. The drains on INP and INN stand 1.2 um further from the next gate.
- In each channel the analog nets (N2, N1, VNR, AP, INN, INP) take the tracks nearest the row,
  a VSS shield track follows, and the logic lies beyond it. The analog nets leave the channels on
  Metal4 links at the right, beside a VSS shield link that runs from the NMOS row's VSS bus to the
  block's top edge and ties both shield tracks. Every logic net used by both rows is joined on
  Metal5 near the left end of its tracks, and its tracks stop at its last device, well short of
  the links.
- N1, N2 and AP do not drop from each device. The sources of each group are joined by a Metal3
  bus under the devices (a dummy's source and drain meet there too), and the bus rises to its
  track by one Metal4 drop left of the group, with a Metal4 line tied to the shield track on
  either side of it (layout/parts.py, Row). A dummy on INP or INN joins its source to its drain
  under the device in the same way, so the only drop beside its gate is its drain's.
- SA2 and SB2 stand apart above the channels, NMOS left and PMOS right of AOUT, directly under
  A2's output. AOUT is a single Metal4 drop from A2's lowest track onto a short Metal3 bar across
  the four drains. N1 and N2 leave the output switches on Metal5 to their links, and reach the
  capacitors' top plates through TopVia1 straps beside the capacitors. The gates of SA2 and SB2
  come in on Metal5 and drop to their tracks between the rows' right end and the links.
- A2 (layout/null_amp.py) sits above the switch block on the left: the cascode row with AOUT at
  the bottom, the bottom sinks, the input pair as a two-row common centroid (A B over B A) in its
  own well with an n-tie ring, the null fingers interdigitated in a second well, and the VDDA row
  on top.
- A1 (layout/main_amp.py) sits on the right: the mirror and the output NMOS row in a p-tie ring,
  the input pair as a 2D common centroid with dummies at the row ends in its tail well, the null
  pair interdigitated with end dummies in its own well, the floating class-AB pair above it, and
  the VDDA row on top. The Miller capacitor and its zero resistor are to the right.
- A1's output devices are drawn as finger units (4.5/1 um NMOS, 11/0.5 um PMOS), and each bias
  copy is one such unit in the middle of its row, between the two halves of the output device:
  XMn6, XMab_bottom and XMp_sink in the NMOS row, XMp3 in the VDDA row. Both rows end in a dummy
  on either side. The gates and drains of each half are joined by Metal3 bars along the row.
- The floating pair is drawn as two rows that face each other across one channel: XMab_n
  between the halves of XMn5 in a p-tie ring of its own, and above it XMab_p between the halves
  of XMp4 in its own well, each with end dummies. XMab_top, XMn_source and XMgp_off stand in the
  VDDA row beside the tail sources. X1 reaches the pair from the input pair's channel, and GP, P3
  and VBAN rise to the VDDA row's tracks.
- BN and VBAP from the NMOS row, GP and VBAN from the floating pair and OUT between the two output
  rows run on Metal4 in one column between the null pair and the capacitor. None of GP, P3, VBAP,
  VBAN and BN comes within 12 um of INP or INN. A1 is 116.1 by 99.3 um. It grew 5.5 um upward
  with the output stage, still inside the core's height, so no other block moved.
- The four level shifters (layout/level_shifter.py) stand in a column at the left edge.
- At the top level, every vertical wire is on Metal4 and every horizontal one on Metal5, so the
  wires cross without vias. N1, N2, VNR, AP and the inputs rise through the gap between A2 and
  A1, the bias lines come in from the top edge, and the supplies run on trunks at the left edge.
  No clocked line runs beside INP or INN at this level. They are crossed only by PD_H and PD_HB,
  which do not move in operation.

Coupling to the analog nets
---------------------------

A clocked line beside a high-impedance node injects charge at every edge, and at INP and INN the
source resistance in front of the macro turns that charge into offset. ``make coupling`` extracts
the core and prints, from the extracted netlist, the capacitance from every logic line to INP,
INN, X1 (A1's first-stage output), GP (the gate of A1's output PMOS), N1, N2, AP and OUT, and each
line's total to VSS (measure/coupling.py). The logic lines are the inner nets of the switch block
and of the level shifters, whose names begin with xswitches\_ and xshift\_, and the shifters' own
inputs and outputs. Each figure is the sum of the extracted capacitors between the two nets. The
target fails when any line couples more than 1 fF to INP or INN. A floating piece of metal, which
the extraction ties to ground through a resistor named Rfloat, is listed as a line as well,
because it carries the edges of the lines beside it on to the analog nets.

The tables give the lines that couple most, in fF, from ``make coupling`` on the extracted core.
Before the analog and logic tracks were separated (layout of b451316), ph_h ran beside INP along
both channels and up the links:

====================  ======  ======  ======  ======  ======  ======  ======
Line                     INP     INN      AP      N1      N2      X1     OUT
====================  ======  ======  ======  ======  ======  ======  ======
ph_h                   12.21    0.43    0.10    0.05    0.07    0.00    0.00
xswitches_sb1_t         0.92    0.14    2.42    0.19    0.16    0.00    0.00
xswitches_sa1_t         0.06    0.82    1.93    0.07    0.08    0.00    0.00
xswitches_sb1_b         0.19    0.09    1.74    0.07    0.07    0.00    0.00
xswitches_sa1_b         0.05    0.15    1.05    0.06    0.07    0.00    0.00
xswitches_sb1_d         0.57    0.14    1.02    0.06    0.09    0.00    0.00
xswitches_sa1_d         0.06    0.51    0.86    0.07    0.08    0.00    0.00
xswitches_r_t           0.21    0.20    0.21    1.85    1.76    0.00    0.00
xswitches_b_t           0.38    0.11    0.12    1.18    0.71    0.00    0.00
xswitches_a_t           0.14    0.12    0.81    0.10    1.42    0.00    0.00
pd_h                    0.05    0.09    0.09    0.04    0.08    0.11    0.00
pd_hb                   0.23    0.04    0.00    0.00    0.00    0.00    0.00
every logic line       16.55    4.02   11.97    7.59    8.97    0.11    0.00
====================  ======  ======  ======  ======  ======  ======  ======

As drawn now, with A1's class-AB output stage and its power-down switches on the floating pair
(``make coupling`` on the layout of commit c487933, which commit 7d91418 draws polygon for
polygon). The
columns follow the table above, with GP added. The floating piece of metal in A1 (net_209_8_219)
is listed as a line and couples at most 0.07 fF to any of them.

====================  ======  ======  ======  ======  ======  ======  ======  ======
Line                     INP     INN      AP      N1      N2      X1      GP     OUT
====================  ======  ======  ======  ======  ======  ======  ======  ======
ph_h                    0.00    0.00    0.00    0.00    0.00    0.00    0.00    0.00
xswitches_sb1_t         0.76    0.50    0.39    0.21    0.17    0.00    0.00    0.00
xswitches_sa1_t         0.32    0.70    0.34    0.13    0.15    0.00    0.00    0.00
xswitches_sb1_b         0.41    0.00    0.15    0.04    0.05    0.00    0.00    0.00
xswitches_sa1_b         0.31    0.38    0.11    0.04    0.05    0.00    0.00    0.00
xswitches_sb1_d         0.35    0.22    0.25    0.08    0.12    0.00    0.00    0.00
xswitches_sa1_d         0.23    0.32    0.21    0.09    0.11    0.00    0.00    0.00
xswitches_r_t           0.00    0.00    0.00    0.32    0.49    0.00    0.00    0.00
xswitches_b_t           0.00    0.00    0.00    0.37    0.11    0.00    0.00    0.00
xswitches_a_t           0.00    0.00    0.00    0.05    0.67    0.00    0.00    0.00
pd_h                    0.05    0.09    0.09    0.10    0.08    0.44    0.04    0.56
pd_hb                   0.05    0.05    0.00    0.00    0.00    0.01    1.75    0.02
every logic line        2.47    2.26    1.54    2.21    3.36    0.52    1.79    0.60
====================  ======  ======  ======  ======  ======  ======  ======  ======

No logic line couples to GP except pd_hb, which meets GP in A1's VDDA row around XMgp_off and
along its Metal4 drop to XMbap_off's gate, and pd_h couples to X1 and OUT along its Metal5 line
from the clamp up to XMban_off's gate. PD_H and PD_HB move only at power-down, when the clamps
take X1 to VSS and GP to VDDA anyway.

What is left on INP and INN is the input switches' own gates and their dummies on the input
side, each below 1 fF. They balance at every phase edge: at the start of phase A the lines that
fall and the lines that rise leave about -0.8 fC on INP and on INN alike, which A1 rejects as
common mode, and the record of offset_fast's deck at tt (extracted, 10 kohm) shows -0.78 and
-0.77 fC. A2's output switches still couple to N1 and N2 by up to 0.67 fF (a_t to N2). In the same
record N1 steps by +43 uV as SB2 opens and N2 by -5.6 uV as SA2 opens, against -0.7 and -1.3 uV
on the schematic; the step on CB moves A1's offset in phase A by about 4 uV. pd_h and
pd_hb cross the inputs at the top level but do not move in operation.

During this layout the NMOS channel's shield track was found floating: the shield link met the
NMOS row's VSS bus only where that bus had ended. It carried every clocked line beside it on to
INP (13.6 fF) until it was tied, and the coupling table now lists any floating metal.

Checks
------

``signoff run signoff/yerzo_core.toml`` runs the kit's KLayout DRC, Magic's extraction with
netgen's LVS against cells/yerzo_core.spice and its blocks, and the core's own row: AOUT's
extracted capacitance, which must stay under 20 fF (0.2% of CB). Its planted layout fault,
tests/faults/cb_top_via_missing.patch, leaves out the TopVia1 on CB's strap, and LVS catches it.
The kit rules LU.b and the wide-line spacings are judged only by the kit's DRC deck in signoff.
