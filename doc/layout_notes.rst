Layout notes
============

These notes list the failures met while drawing the error amplifier with
``layout/error_amp.tcl`` and how each was fixed. Run ``make layout`` to write
the GDS and its picture, then ``signoff run signoff/error_amp.toml --only
drc,lvs,pex`` to check them.

Wells of neighbouring rows too close
------------------------------------

Magic reported NW.b between the two large PMOS rows. Each generated device
draws its own n-well, and the wells of the two rows were 0.36 um apart. The
script now paints one n-well over all PMOS rows on vin, with a tie strip above
the top row and one below the middle row.

Unused gate contacts below the minimum metal1 area
--------------------------------------------------

The 0.45 um devices got gate contacts on both sides, and the metal1 on an
unused contact is smaller than the 0.09 um² of M1.d. These devices are now
drawn with the contact on the strapped side only. With one contact the
generator centres the poly rather than the channel, so the row procedure moves
such a device back by 0.095 um to keep its stripes where the wiring expects
them.

Small NMOS gates too close to the substrate strip
-------------------------------------------------

Magic reported 0.32 um between the gates of the shunt switches and the
substrate strip under them, where HV devices need 0.43 um. The strip now lies
0.15 um lower.

Dummy gate contact against the tie to the pair's well
-----------------------------------------------------

Metal1 of the upper quad dummies ran from both stripes up to the well tie, and
the inner one passed 0.08 um from the dummy's gate contact. Only the outer
stripe, which the dummy's gate is tied to, now reaches the tie.

Hold switch off its spine
-------------------------

Metal2 and metal3 spacing failed beside ``xhold``, because the row stood at a
different x from the spine that lands on its gate. The row is now centred on
the run spine.

Sense resistor missing from the extraction
------------------------------------------

LVS found no rppd in the layout. Magic reads a resistor only where PolyRes
meets pSD, SalBlock and EXTBlock, and a second ``gds write`` in the same Magic
session leaves pSD out of the resistor cell. The script writes the GDS once at
its end, and ``layout/add_extblock.py`` adds EXTBlock afterwards.

Gate straps of p1 and p2 left open
----------------------------------

LVS split p1 and p2 into a drain net and a gate net. The spines ended at the
drain tracks and stopped short of the via stacks on the gate straps above
them. Each spine now runs through the height of its strap.

Output cascode drain left open
------------------------------

LVS found one PMOS drain missing from ``out``. The track over the drains of
``xcasp`` did not reach the out spine, and it now does.
