Guard-ring deck
===============

The detector's deep n-well pocket is enclosed by a continuous p+ substrate ring tied to VSS. RC extraction and LVS see neither the ring nor a gap in it, so the project's own KLayout deck layout/rules/guard_ring.lydrc checks it on the built GDS. ``make check-guard-ring`` runs the deck on build/gds/wurx_detector.gds with top cell wurx_detector, and the planted fault guard_ring_deleted must fail it.

Rule
----

The deck flattens the top cell and takes every merged deep n-well shape (dnwell, 64/18) as one pocket. The p+ tap is tap (65/44) under psdm (94/20), less any part over a deep n-well, and shapes that touch only at a corner are kept apart. A pocket passes when one p+ tap polygon has a hole that contains the whole pocket and that polygon meets every limit below.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Limit
     - Value
     - Basis
   * - Ring width
     - 0.41 um
     - licon.1 (0.17 um) with the licon.7 tap enclosure (0.12 um) on both sides, so the ring can hold a contact row along its length. The kit itself allows taps down to 0.29 um (difftap.4).
   * - Clearance to the deep n-well
     - 0.53 um
     - nwell.5 (0.4 um of n-well beyond the deep n-well edge) plus difftap.11 (0.13 um from p+ tap to n-well)
   * - Connection
     - VSS
     - a text VSS on a label layer (li1 to met5, datatype 5) over metal of the ring's net

Parts of the ring narrower than the limit are removed before the enclosure is tested again, so a narrow tap finger off the ring is allowed and a narrow neck in the loop is not. Clearance is the Euclidean distance from any edge of the ring polygon to the deep n-well. The ring's net is traced from the tap through licon, li1, mcon and met1, and through every via up to met5.

Verdicts
--------

The deck prints one line per pocket, numbered from the bottom left with its bounding box in um, and a summary line. A failing line gives every reason that applies.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Reason
     - Meaning
   * - gap
     - The p+ tap around the pocket does not close. The width given is the widest opening, found by closing the nearby tap until it encloses the pocket. A ring joined only at a corner is reported as such.
   * - too narrow
     - The loop is narrower than the ring width limit somewhere, and the narrowest width is given.
   * - too close
     - Part of the ring lies nearer to the deep n-well than the clearance limit, and the distance is given.
   * - not connected to VSS
     - No VSS label lies on the ring's net.
   * - no ring
     - No p+ tap lies within 20 um of the pocket, or the tap nearby does not enclose it even with openings of 10 um closed.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - Every pocket passes.
   * - 1
     - A pocket fails, or the cell holds no deep n-well at all.
   * - 2
     - The deck cannot run, because no file was given, the file is missing or cannot be read as GDS, the cell is missing, or the script failed.

The deck can be run on any layout with ``klayout -b -r layout/rules/guard_ring.lydrc -rd gds=FILE -rd top=CELL``.

Limitations
-----------

The VSS test trusts labels. A met1 island labelled VSS over the ring passes, although it never reaches the VSS pin, and the case stray_vss is kept in tests/test_guard_ring.py as an expected failure for this reason. The deck checks the p+ ring only, and the n-well ring with its n+ taps on VDD is left to DRC and LVS. No limit is placed on how far the ring may lie from the pocket.

The tests run the deck on small layouts written by tests/cases/guard_ring_layouts.py, with rings just under and over each limit, gaps of one grid step and of the kit's tap spacing (0.27 um), and files that cannot be read.
