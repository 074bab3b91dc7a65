Typed-pin netlists
==================

The design file design/wurx_slice.json holds every cell of the slice as a typed-pin netlist, the graph primitive of the dataset card Analog SPICE Circuits on SKY130 (section "Graph Representation"). Schematics, generators and layout scripts are written from it, so a resize made there reaches every view. ``wurx.netlist`` reads and writes the file, writes SPICE subcircuits from it and reads SPICE back.

``make netlists`` writes build/netlist/CELL.spice for every cell of the file, and sign-off holds each layout to that netlist in LVS. The comparator in the file was read from its hand-written schematic, which signed off before the generators existed. That schematic is kept as tests/cases/comparator_schematic.spice, and a test holds the design file to it device by device.

Generators
----------

Two paths write the cell netlists from the design file, and both are run in CI.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Path
     - Writer
     - Used
   * - hdl21
     - generators/wurx_cells.py, run in .venv-hdl21 (hdl21 7.0.0, sky130-hdl21 7.0.0) as a subprocess
     - by ``make netlists`` whenever .venv-hdl21 imports hdl21
   * - jinja2
     - src/wurx/templates/cells.spice.j2, rendered by ``wurx.generators``
     - when hdl21 is not installed, or with ``wurx netlists --path jinja2``

Each file holds the cell and every cell it instantiates, so a bench or sign-off can include one file per cell. build/report.json records which path wrote build/netlist/ and why. Both paths write each MOSFET with nf and with the junction areas and perimeters of a single-row device in the form of the kit's schematic symbols (``ad='int((nf+1)/2) * w/nf * 0.29'`` and the like), so schematic simulations agree between paths and carry junction capacitance close to what extraction gives. Instances of own cells are written once each, never with ``m=``.

hdl21 writes an x ahead of every instance name. The generator therefore gives hdl21 each device's name without its leading X, and the reader turns the x back into an X, so XBIAS1 of the design is xBIAS1 in hdl21's netlist and a bench probes the same device vector on either path. Nets and instances share one namespace in an hdl21 module, so no net may carry the name of an instance less its X, and the generator refuses a design where one does. The top cell's instances are named XREFERENCE, XDETECTOR and XCOMPARATOR for this reason, beside its nets DET and REF.

A test writes every cell on both paths and holds them to each other and to the design file with ``wurx compare``'s rules, which keeps every resistor length and every multiplier other than 1 in the comparison. sky130-hdl21 7.0.0 was reported to write the default length for res_xhigh_po_0p35. That was not seen here, where the generator places the kit's own module with its own parameter class, and the test stays in place to catch it.

Format
------

The file is one object whose ``cells`` map each cell name to an object with ``nets`` and ``devices``, and with ``branches`` where the cell holds devices that conduct at rest. The order of the external nets is the port order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Key
     - Content
   * - Net ``name``
     - the SPICE node name
   * - Net ``role``
     - supply_pos, supply_neg, input, output, bias or internal
   * - Net ``external``
     - true for a port of the cell
   * - Device ``name``
     - the SPICE instance name, whose first letter fits the element (X or M for a MOSFET, X or R for a resistor, X for a cell)
   * - Device ``type``
     - nmos, pmos, npn, pnp, res, cap, ind, isrc, vsrc or other; a cell instance is other
   * - Device ``model``
     - the kit's device (sky130_fd_pr__nfet_01v8_lvt, for example) or the instantiated cell; null for an ideal element
   * - Device ``pins``
     - a list of ``role`` and ``net``; D G S B for a MOSFET, C B E and SUB for a bipolar device, P N for two-terminal devices, with B for the body of a kit resistor, and the port names of the cell for a cell instance
   * - Device ``params``
     - W and L in micrometres, nf where a device is folded, and any other parameter of the kit device by its SPICE name; ``value`` for an ideal element
   * - Device ``rest``
     - conducting, off or dummy at the rest point (no carrier, OUT low); optional
   * - Device ``predicted``
     - for a conducting device, its ``branch`` and the branch's intended current ``branch_na``, and later the sizer's predictions (gm, ID, gm/ID, region); optional
   * - Branch ``name``
     - a branch of the cell's conducting devices, as its devices name it in ``predicted``
   * - Branch ``current_na``
     - the branch's intended current in nA, which ``make check-branches`` holds within 10 %

Each net, device and branch is written on one line, so that a resize reads as a short diff. A branch is declared in its cell on its own, so deleting its devices leaves the branch in the file, and ``make check-branches`` fails a declared branch that has no conducting device at the rest point, a device whose branch its cell does not declare, and a device whose ``branch_na`` differs from the declared current. In the comparator, the output inverters and the hysteresis sink and switch of the X side are recorded as off, because at rest they carry only leakage, and the twelve array devices whose terminals are tied together are recorded as dummies. A test runs the tt operating point with INP 10 mV below INN and holds every conducting device above 0.5 nA, every off device below 0.2 nA and every dummy at no current. In its run (build/tests/test_rest_states_of_the_comparator/) the smallest conducting current was 1.08 nA (XHOUTA) and the largest off current 0.12 nA (XINV1P).

Checks
------

Reading a design stops at the first entry that breaks the schema and names the cell and the entry: an unknown net role, device type, pin role or key, a duplicate net or device name, a MOSFET without W or L, a kit resistor without L, a MIM capacitor without W or L, an instance name whose letter does not fit the element, a branch declared twice or with a current that is not a positive number, and ``m=`` or ``mult=`` on an instance of an own cell, which must be repeated instead. Invalid JSON is reported with its line and column. The connection check then lists every pin on an undeclared net, every internal net that no pin uses, and every cell instance whose pins are not the ports of the cell.

Cell, node, device and parameter names are read and compared without regard to case, as ngspice reads them. The first spelling of a node is kept, and an instance names its cell as the cell's .subckt line spells it (``x1 d g s NMOSCS`` against ``.subckt nmoscs`` is written back as ``x1 d g s nmoscs``). Two cells of one file, two ports of one cell or two parameters of one device whose names differ only in case are refused.

SPICE
-----

``wurx spice`` writes one subcircuit for each cell, with the kit's device lines and the parameters W, L and nf first, and a comment under the .subckt line that records the roles of the ports and of any internal net that is not plain internal. ``wurx json`` reads SPICE back into the same JSON. The reader takes the form written here, hand-written schematics, Magic's extracted netlists (with C and R elements), and the form of hdl21 7.0.0, which spreads an instance over continuation lines and quotes every parameter. Where the hdl21 header is seen, the leading x of each instance name is read as X.

The reader gives a device its type from its model: a subcircuit defined in the same file (or passed to the reader as defined elsewhere) is a cell instance, and otherwise the kit's naming (sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__res_xhigh_po_0p35) tells a MOSFET, resistor, capacitor or bipolar device. Any other subcircuit is refused. Roles that SPICE does not carry are taken from the roles comment where it is present. Otherwise a port named VDD (or VPWR, VCC, AVDD, VDDA) is supply_pos, one named VSS (or VGND, GND, AVSS, VSSA) is supply_neg, every other port is read as an input, and internal nets are internal. The rest states, predictions and branch tables do not pass through SPICE.

The value of a resistor, capacitor, inductor or source is a number with its scale suffix or an expression. An expression in quotes or braces is kept as the element's ``value`` and written back in single quotes, which ngspice reads alike (``C0 a b {CAPACITOR_0}`` becomes ``C0 a b 'CAPACITOR_0'``). A source's value may also be a bare parameter name (``I1 a b IBIAS``). A bare word on a resistor or capacitor is its model only where it names a kit device. Any other word is refused with its line, because ngspice reads it as a parameter or as a model depending on the rest of the deck, and a value is never read as a model.

Comments are those of ngspice. A line that begins with ``*`` or ``//`` is a comment, and a line ends at ``;`` or ``//`` anywhere and at ``$`` after a blank or a comma, so ``R1 p n 1k m=1;m=4`` is read with m = 1. A ``$`` inside a name (``N$1``) is kept.

W and L of a kit device are given in micrometres. A number below 0.15 um, the kit's smallest, or above 1000 um is refused with its line, and the message names the unit that was probably meant where the value read as metres or as nanometres lies in that range (``W=10.5e-7`` looks like metres, 1.05 um). An expression is not checked.

Every error of the reader names the file and the line of the statement. A file that is not UTF-8 text is refused with the line of its first such byte. The constructs above are kept as cases in tests/cases/reader_*.sp, and a test runs the expression, comment and inline comment cases through ngspice as read and as written back and holds every value to be the same.

Comparison
----------

``wurx compare FIRST SECOND`` lists every way two netlists, SPICE or JSON, differ as circuits: ports and their order, devices missing or added, type and model, the net on each pin, and every parameter, with net roles when ``--roles`` is given. Parameters at the kit's default (nf, mult, m and mf of 1, sa, sb and sd of 0) and the area and perimeter expressions that sky130-hdl21 writes on every MOSFET are left out first, so a resistor's length or a multiplier other than 1 still shows. Cells are matched without regard to case. A cell that only one of the files holds is a difference, named with the file that lacks it, so ``--cell`` names the cells to compare where one file holds a part of the other. The command exits with 1 when it finds a difference or when the files share no cell.

.. code-block:: sh

   .venv/bin/wurx spice design/wurx_slice.json --folder build/netlist
   .venv/bin/wurx compare design/wurx_slice.json tests/cases/comparator_schematic.spice --cell wurx_comparator
   .venv/bin/wurx json tests/cases/hdl21_sample.spice

Exit codes
----------

Every ``wurx`` command reports an error on standard error after ``wurx:``, and never with a Python traceback for the errors below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - done, and for ``wurx compare`` no difference
   * - 1
     - an error found by the tool's own checks (a netlist or design file that cannot be read, for example), a difference found by ``wurx compare`` or a check that fails
   * - 2
     - an error of the operating system (a folder that does not exist, for example), a file that is not UTF-8 text, or an ngspice run stopped by its time-out guard, each reported in one line

Limits
------

Only DC sources are read among ideal sources, and a subcircuit with parameters is refused.

The card's own schema example pins VIN and VSS, which its list of nets does not declare. It reads as a primitive (tests/fixtures/card_primitive.json), and the connection check lists the three pins on those nets.
