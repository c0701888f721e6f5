Error amplifier layout
======================

The error amplifier and its mirrors are the only drawn part of bosun-rail. The
layout is written by ``layout/error_amp.tcl``, a Magic script that places the
kit's device generators (``sg13g2::sg13_hv_pmos_draw``,
``sg13g2::sg13_hv_nmos_draw`` and ``sg13g2::rppd_draw``) and joins them with
straight metal. The cell is 61 by 88 um (5,418 um²).

.. image:: error_amp_layout.png

The picture is drawn by ``layout/plot_layout.py`` from the GDS that
``make layout`` writes.

Floorplan
---------

The PMOS devices on vin share one n-well at the top of the block, in three
rows. The top row holds the two subtraction mirrors (boost and low), the second
row the p1 and p2 mirrors with the output-stage PMOS copies, and the third the
small PMOS (tail source, cascode bias, output cascode and the run switches).
Below them lie the NMOS cascodes, the d1 and d2 mirrors with the output-stage
NMOS copies, and a row of small NMOS switches. The input pair sits at the
bottom in its own n-well, tied to tail_sense, with the 2 kOhm sense resistor
beside it. A substrate ring surrounds the block, and a second substrate strip
runs under the small NMOS row.

Metal1 carries the device stripes, gate straps and ties. Metal2 tracks run
along each row, and each net that passes between rows has one metal3 spine.
Metal4 and above are free for the level above.

Matching
--------

The input pair is a common-centroid quad of 4 um fingers (xpair1 and xpair2
crossed over two rows), with a dummy at each row end. Each mirror group shares
one multi-finger row with its copies, interdigitated so that the diode sits
among its outputs:

========================  ==================================================
Gate net                  Devices in the row
========================  ==================================================
d1, d2                    xload, xcopy, xsink, xmixn and xoutn
p1, p2                    xdiode, xsource, xoutp and xmixp
boost, low                xsub and xfeed
========================  ==================================================

Each mirror row and each row of the quad ends in dummies whose gate, source
and drain are tied to the row's rail, so the outer fingers of each device see
the same neighbours as the inner ones. The small devices (cascode bias, run
switches, shunts and the output cascodes) have no dummies.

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
runs at the typical corner only. ``make amp_corners`` runs the same testbench
at all three corners, and its run on this revision gave B from 0.793 to 0.859
over 90 samples on the extracted netlist, against the 0.9 limit.

The extracted netlist
---------------------

Magic writes each finger as its own transistor, 131 in all with the dummies.
In one run each, beside other simulations on the same machine, the load step
at typical took 234 s with that netlist and 161 s with the schematic.
``layout/merge_fingers.py`` therefore joins the fingers that share gate, body,
length, finger width and both diffusion nets into one device with ``ng``
fingers and the sum of their widths, areas and perimeters, and leaves out the
dummies whose gate, source and drain are one net. Every capacitor of the
extraction is kept. The merged netlist is the ``extracted`` key of the error
amplifier in both configurations, so signoff checks it against the schematic
before it is simulated. Run side by side, the load step at typical took 184 s
with a first merged netlist (whose drain and source areas were swapped, since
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
18.15 um from the substrate ring, against 20 um, and no space beside a wide
line is under 0.44 um on Metal1 or 0.48 um on Metal2 and Metal3. The block has
no metal wider than 10 um and no Metal4, Metal5 or TopMetal2.
``tests/kit_rules_test.py`` runs the script on small layouts in
``tests/cases/kit_rules_*.txt``, which pass or fail each rule near its limit,
and on missing and garbled files, which must fail.
