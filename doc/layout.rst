Layout sizes
============

The layout scripts hold placement, finger patterns and routing, and the design file holds every size. Each entry of a script's kinds names a model and the devices of design/wurx_slice.json that the kind draws, written out or as a range (XTAIL1-32 for XTAIL1 to XTAIL32). Every device of the cell is named by exactly one kind. Dummies that only the layout holds, such as the detector's shorted fingers, take the size of their kind.

Sizes file
----------

``wurx layout-sizes`` writes build/layout/CELL_sizes.tcl from the design file, and ``make layout`` writes it again whenever the design file changes. The file sets ``cell`` to the cell's name and ``sizes`` to one entry for each device of the cell.

.. list-table::
   :header-rows: 1

   * - Model
     - Entry
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - ``XINP1 {pfet_01v8_lvt 12 5}``, W and L in um
   * - res_xhigh_po_0p35
     - ``XRVB1 {res_xhigh_po_0p35 47}``, segment length in um
   * - cap_mim_m3_1
     - ``XCC {cap_mim_m3_1 31.5 31.5}``, W and L in um

The script reads the file in a safe Tcl interpreter. Every size must be a positive number.

Kinds
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Devices
     - Size (um)
   * - wurx_comparator
     - pair, mirror, pullup
     - XINN1-4 XINP1-4 XPDUM1-4; XBIAS1-8 XTAIL1-32 XSRC1-2 XHSRC; XINV1P XINV2P
     - 12/5, 2/6, 1/1.2
   * - wurx_comparator
     - load, gain, hysteresis, switch, first_pulldown, second_pulldown
     - XLOADA1-16 XLOADX1-16 XNDUM1-8; XGAIN; XHDIO1-3 XHOUTA XHOUTX; XSWA XSWX; XINV1N; XINV2N
     - 3.75/3.5, 4.8/1.2, 1.5/5, 0.5/0.5, 0.5/0.5, 1/0.5
   * - wurx_reference
     - mirror, core, cascode, startup, inject
     - XPD1 XPM1 XVBP1 XPDUM1-2; XND1-3 XNK1-12 XIB1-3 XKDUM1-4 XNDUM1-2; XIBC1-6 XVBD1-3; XSUP1-20 XSUN1-2; XSUI
     - 4.8/8.4, 4.8/2.8, 3.2/4.2, 0.42/4.2, 0.42/2.1
   * - wurx_reference
     - rung, startup_cap
     - XRCORE1-6 XRVB1-25; XCSU
     - 47, 10 x 10
   * - wurx_detector
     - detector, sink, pullup, drop
     - XMD1-3 XMR1-4 XCD1-4 XCR1-4; XSD1-3 XSR1-3 XSB1; XPB1-2 XUD XUR; XPD XPR
     - 3.2/4.2, 4.8/2.8, 1/6, 0.42/20
   * - wurx_detector
     - rung, plate
     - XRGD1-12 XRGR1-12; XCC XCR XCHD XCHR
     - 47, 31.5 x 31.5

With the committed design the three cells came out equal to the GDS built before the sizes moved out of the scripts: a KLayout XOR of every layer and of the labels found no difference, and only the date records of the GDS streams differed.

Failures
--------

Magic exits with status 0 after an error in its script, so the checks end it with status 1 and print the reason, and ``make layout`` removes the old GDS before each run. A run stops when the sizes file is missing, garbled or written for another cell, when a kind names a device that the design file does not hold or that has another model, and when the devices of one kind differ in size. A garbled sizes file is written again only once it is deleted or the design file changes.

The test of a resized copy (the comparator's input pair at L = 5.5 um) rebuilds the cell in a folder of its own and runs Magic's extraction and netgen with the kit's setup file. That LVS run does not drop shorted dummies as sign-off does, so it is used on the comparator only.
