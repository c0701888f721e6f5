Error amplifier layout
======================

The error amplifier and its mirrors are the only drawn part of bosun-rail. The
layout is written by ``layout/error_amp.tcl``, a Magic script that places the
kit's device generators (``sg13g2::sg13_hv_pmos_draw``,
``sg13g2::sg13_hv_nmos_draw`` and ``sg13g2::rppd_draw``) and joins them with
straight metal. The cell is 65 by 126 um (8,172 um²).

.. image:: error_amp_layout.png

The picture is drawn by ``layout/plot_layout.py`` from the GDS that
``make layout`` writes.

Floorplan
---------

The PMOS devices on vin share one n-well in the upper half of the block, in
five rows. The top row (P2) holds the two subtraction mirrors (boost and low).
The next three rows (P1A, P1B and P1C) hold the p1 and p2 mirrors with the
output-stage PMOS copies, and the fifth row (P3) holds the small PMOS (tail
source, cascode bias, output cascode and the run switches). Well ties run above
P2, between P1A and P1B, and below P1C.

Below the well lie the NMOS cascodes (N2), three rows of the d1 and d2 mirrors
with the output-stage NMOS copies (N1A, N1B and N1C), the idle pair of the
subtraction nodes and a row of small NMOS switches (N3). The idle pair (xidle1
on boost and xidle2 on low) is one device of two 12 um fingers that share
their source in the middle. Its sources run up to the strip below N1C, and its
gate strap faces N3 and joins the nbias gate of xbiasp in metal1. The input
pair sits at the bottom in its own n-well, tied to tail_sense, with the 2 kOhm
sense resistor beside it. A substrate ring surrounds the block, and substrate
strips run between N1A and N1B, below N1C and below N3.

The three rows of each mirror group alternate their orientation. The upper and
lower rows have their gate straps on top, the middle row at the bottom, and
the sources of every row run in metal1 to the tie strip on the other side, so
the rails need no track. Metal1 carries the device stripes, gate straps and
ties. Metal2 tracks run along each row, and each net that passes between rows
has one metal3 spine. Where d1 and d2 (or p1 and p2) must cross each other's
straps in one row, one of them runs on a second metal2 track 0.7 um beyond the
straps. Metal4 and above are free for the level above.

Matching
--------

The input pair is a common-centroid quad of 4 um fingers (xpair1 and xpair2
crossed over two rows), with a dummy at each row end. Every finger on d1 and
d2 is 8 um wide and 4 um long, every finger on p1 and p2 is 8 um wide and 8 um
long, and each group is spread over three rows. In the N1 rows every pair of
fingers shares one drain, so the table lists pairs there. A pair written
"xmixn and xoutn" shares a cc drain between one finger of each.

=====  =======================================================================
Row    Fingers from left to right, with their gate net
=====  =======================================================================
P2     xsub1 and xfeed1 interleaved (boost), xsub2 and xfeed2 interleaved (low)
P1A    xdiode1, xoutp (p1), xmixp, xdiode2 (p2)
P1B    xoutp, xdiode1 (p1), xsource2 (p2), xsource1 (p1)
P1C    xdiode2, xmixp (p2), xoutp, xdiode1 (p1)
N1A    xcopy1p, xmixn (d1), xmixn and xoutn, xoutn, xcopy2p (d2)
N1B    xsink2 (d2), xload1 (d1), xload2 (d2), xsink1 (d1)
N1C    xoutn, xcopy2p (d2), xcopy1p, xcopy1p (d1), xoutn and xmixn
=====  =======================================================================

The outer rows of each group cross the two gate nets over the axis of the
block, as the quad does. P1B holds both sources, with the third finger of
xdiode1 beside its axis, and N1B holds both sinks, with xload1 and xload2 side
by side at its centre and each sink at the far end from its own load. Each of
xdiode1 and xoutp has one finger in every row. The rows of each group are
evenly spaced (11 um for P1, 10.8 um for N1), so p1 and p2 share their centre
in y. In x the odd finger counts of P1B leave the centres of p1 and p2 1.6 um
apart, against a finger pitch of 8.38 um.

The nets d1 and d2 have five fingers each in N1A and N1C and four each in N1B,
so they share their centre in y. The odd count in the outer rows is what the
mixed cc pairs are for. N1C is not the mirror image of N1A: its d1 fingers sit
one pair nearer the axis, which offsets the pull of xsink1 at the right end of
N1B. Measured in finger pitches (4.38 um) from the axis, the d1 fingers add up
to -12.5 in N1A, +4 in N1B and +8.5 in N1C, so d1 and d2 share their centre in
x as well.

Each row ends in dummies whose gate, source and drain are tied to the row's
rail, so the outer fingers of each device see the same neighbours as the inner
ones. Each N1 row is one device that starts and ends on a source, so its
dummies share that source stripe. A drain stripe can serve at most two
fingers of one net, so wherever a piece of a P1 row ends on a drain, beside a
dummy or beside the next piece, the two stand 0.6 um apart instead of sharing
a stripe. The small devices (idle pair, cascode bias, run switches, shunts and
the output cascodes) have no dummies.

Ports
-----

Every port of the ``error_amp`` subcircuit is labelled on metal in the top
cell, with the names of ``circuit/error_amp.sp``. The inner net ``tail`` is
labelled too, because the start-up and adaptive testbenches probe it as
``v(xamp.tail)``.

Building and checking
---------------------

``make gds`` runs Magic and then ``layout/add_extblock.py``, which adds the
EXTBlock layer over the resistor body because Magic writes rppd without it.
``make layout`` also extracts the cell with ``signoff extract`` and writes the
netlist that every testbench simulates (see below) and the picture. The
extraction reads ``layout/extract.toml``, which names the layout and schematic
but not the merged netlist, because that netlist does not exist yet when the
extraction runs.

``signoff run signoff/error_amp.toml`` checks the drawn block: zero errors in
the kit's DRC deck, an LVS match with ``circuit/error_amp.sp``, the extraction
with capacitance only, and the adaptive factor of the extracted block with its
next stage (``bench/adaptive_block.sp``, 30 mismatch samples). The locked row
runs at the typical corner only, and on this revision it gave B from 0.783 to
0.828 over its 30 samples. ``make amp_corners`` runs the same testbench at all
three corners, and its run on this revision gave B from 0.778 to 0.829 over 90
samples on the extracted netlist, against the 0.9 limit.

The extracted netlist
---------------------

Magic writes each finger as its own transistor, 159 in all with the dummies.
The load step at typical was timed on the first drawn revision, whose unmerged
netlist had 131 transistors. In one run each, beside other simulations on the
same machine, it took 234 s with that netlist and 161 s with the schematic.
These times were not measured again on later revisions.
``layout/merge_fingers.py`` therefore joins the fingers that share gate, body,
length, finger width and both diffusion nets into one device with ``ng``
fingers and the sum of their widths, areas and perimeters, and leaves out the
dummies whose gate, source and drain are one net. Every capacitor of the
extraction is kept. The merged netlist is the ``extracted`` key of the error
amplifier in both configurations, so signoff checks it against the schematic
before it is simulated. Run side by side on the first drawn revision, the load
step at typical took 184 s with a first merged netlist (whose drain and source areas were swapped, since
mended) and 172 s with the schematic.

Kit rules measured by the project
---------------------------------

Besides the kit's deck, ``scripts/kit_rules.py`` measures two of the kit's
rules on a flattened copy of the layout. For the latch-up rule LU.b it finds N+
active (Activ not under pSD or nSD.block, outside NWell and PWell.block) and
substrate ties (Activ under pSD in the same substrate, carrying a contact). It
grows the ties by a 20 um circle, reports any N+ left outside, and gives the
largest distance of N+ from a tie. For the wide-metal spacing rules it finds
the metal wider than each rule's width limit, and a projection space check
counts the spaces below the limit wherever a wide part faces its neighbour
over more than the rule's run, on Metal1 to Metal5 and TopMetal2. Each rule
prints one result line with its violation count and worst figure, or says that
there is nothing to measure. The script exits 0 when every rule holds, 1 when
one is violated and 2 when it cannot read the file or find one top cell.

``make rules`` runs it on the amplifier. On this revision the farthest N+ lies
14.50 um from a substrate tie (the upper edge of the cascode row, above the
strip under N1A), against 20 um, and no space beside a wide line is under
0.44 um on Metal1 or 0.48 um on Metal2 and Metal3. The block has
no metal wider than 10 um and no Metal4, Metal5 or TopMetal2.
``tests/kit_rules_test.py`` runs the script on small layouts in
``tests/cases/kit_rules_*.txt``, which pass or fail each rule near its limit,
and on missing and garbled files, which must fail.
