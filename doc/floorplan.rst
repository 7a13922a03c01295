Floorplan sketch
================

The blocks sit around the power stage, which runs along the bottom edge of the core with the VAC
pad in its middle. Until a block is drawn, its schematic is simulated with the wire loads below,
which ``cells/rectifier.spice`` carries. A drawn block loses its estimates and is simulated from its
extraction.

Placement
---------

The core is about 1800 um wide and 800 um tall. Coordinates are the lower left corner of each
block, in um. MOX (40 mm) takes the left 800 um of the power stage, and the blocks above the power
stage start at x = 600, and the area above the left part of MOX holds the 300 pF reservoir of
MP1's well (both MIM layers stacked on one footprint). Its met4 strap to the well, about 1200 um,
is not yet among the wire loads.

=================================  ==========  ===========  =====================================
block                              x           y            size (um)
=================================  ==========  ===========  =====================================
MOX                                0           0            800 x 250
MP1's well reservoir (MIM)         0           260          275 x 275
MN2, MN1                           800, 930    0            130 x 250, 150 x 250
VAC pad                            1080        0            120 x 120
MP1, MP2                           1200, 1400  0            200 x 250, 350 x 250
oxdrv                              600         260          200 x 80
adiode_n (MN2, MN1)                800, 930    260          130 x 80 each
zcd                                1080        260          100 x 60
adiode_p (MP1, MP2)                1200, 1400  260          200 x 90 each
buffers and level shifters         700         360          900 x 60
sequencer                          1000        430          300 x 200
ocmp and odiv, positive outputs    1350        430          400 x 300
ocmp and odiv, negative outputs    600         430          380 x 300
bias, ovp, por, atest              1000        650          300 x 120
=================================  ==========  ===========  =====================================

Metal
-----

Capacitance to the substrate is taken from the kit's Magic technology file (typical corner): an
area term and a fringe term on each edge.

=======  ===================  =================  ==================
layer    area (aF/um2)        fringe (aF/um)     sheet (mohm/sq)
=======  ===================  =================  ==================
met1     25.78                40.57              125
met2     17.5                 37.76              125
met3     12.37                40.99              47
met4     8.42                 36.68              47
met5     6.32                 38.85              29
=======  ===================  =================  ==================

Nets
----

Each power path crosses a strap of met4 and met5 in parallel, about 150 um long and 60 um wide,
which gives 45 mohm. The straps are drawn as 25 mohm on the VAC side of the power stage and 25 mohm
on each switch's output side, so that a conducting path carries 50 mohm in series with its switch.
MOX's source strap is 240 um wide, four times the others, so it is drawn as a quarter of their
resistance. A gate bus feeds its fingers along its length, so half its resistance stands in series
with the gate. MOX's bus is fed from oxdrv at its right end.

.. csv-table::
   :header: "net", "from, to", "layer", "length x width (um)", "C (fF)", "R (ohm)"

   "VAC bus (VACI)", "pad, five drains", "met5", "1300 x 40", "430", "0.025"
   "output straps (SP1, SP2, SN1, SN2)", "switch, output pin", "met4 and met5", "150 x 60", "", "0.025 each"
   "MOX source (SOX)", "MOX, GND", "met4 and met5", "150 x 240", "", "0.00625"
   "p-well tie (PW)", "taps, VOUTN1", "met1", "ring", "", "0.05"
   "GP1, GP2", "adiode_p, MP1 and MP2", "met3", "250 and 400 x 10", "51, 82", "0.6, 0.95"
   "GN1, GN2", "adiode_n, MN1 and MN2", "met3", "200 and 180 x 10", "41, 37", "0.5, 0.45"
   "GOX", "oxdrv, MOX", "met3", "800 x 40", "461", "0.47"
   "comparator sense lines (KAP*, KOP*, KAN*, KON*)", "switch, comparator", "met1", "150 x 4", "28 each", "4.7 each"
   "divider feeds (DVP1, DVP2, DVN1, DVST)", "output, odiv", "met1", "300 x 1", "", "37.5 each"
   "NB", "bias, every block", "met1", "2000 x 1", "214", ""
   "ZP, ZN", "zcd, oxdrv", "met1", "450 x 1", "48 each", ""
   "ZS", "zcd, sequencer", "met1", "300 x 1", "32", ""
   "OV", "ovp, oxdrv", "met1", "600 x 1", "64", ""
   "OVLP, OVLN", "oxdrv, shifters", "met1", "700 x 1", "75 each", ""
   "DEN_*", "shifter, adiode", "met1", "150 x 1", "16 each", ""
   "DBRP0 to DBRP3", "shifters, adiode_p", "met1", "450 x 1", "48 each", ""
   "DBRN0 to DBRN3", "shifters, adiode_n", "met1", "300 x 1", "32 each", ""
   "DOXP, DOXN", "shifters, oxdrv", "met1", "200 x 1", "21 each", ""
   "divider taps", "odiv, ocmp, atest", "met1", "350 x 1", "37 each", ""
   "VHALF", "odiv_half, ocmp", "met1", "200 x 1", "21", ""
   "BELOW_*, ABOVE_*", "ocmp, sequencer", "met1", "300 x 1", "32 each", ""
   "EN_*, BRP*, BRN*, OXP, OXN", "sequencer, buffers", "met2", "250 x 1", "23 each", ""

The wire capacitance of a net that ends on a pin (the straps, the p-well tie and the divider
feeds) is left out, because the output capacitors and the tank swamp it. The nets between a
buffer and its level shifter are a few micrometres long and carry no estimate.
