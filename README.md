# backchannel-wakeup-sizer

The project designs the detector-comparator slice of a 433 MHz OOK wake-up receiver on SKY130 (sky130A) and carries `wurx`, a Python 3.11 sizing tool for such nanowatt front ends. The slice turns an RF burst at RFIN into a CMOS level at OUT, and it is built from three cells and a top cell.

| Cell | Contents | State |
|---|---|---|
| `wurx_comparator` | Continuous-time comparator with hysteresis, PMOS input pair, NMOS mirror load, common-source second stage and two output inverters | schematic, layout and bench |
| `wurx_reference` | Beta-multiplier current reference with start-up and bias mirrors | first-cut schematic |
| `wurx_detector` | Self-mixing NMOS envelope detector and its replica in deep n-well | first-cut schematic |
| `wurx_slice` | The three cells placed and routed, with the top-level pins | schematic |

Only `nfet_01v8_lvt` and `pfet_01v8_lvt` are used as transistors. Every ratio is a count of identical unit devices, written as repeated instances. The specification is signoff/wurx_slice.limits.toml, a copy of the locked file, and signoff/pending lists every row that is not met and every part that is not built yet.

## Comparator

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.3 V |
| VSS | ground | |
| INP | input | detector output DET |
| INN | input | replica output REF |
| IBIAS | bias | 25 nA drawn out of the pin by the reference |
| OUT | output | high while INP is above INN by more than half the hysteresis, rated load 1 pF |

The bias diode of 8 pfet units sets a unit current of 3.125 nA. The tail carries 32 units, the mirror load has 16 fingers a side, and the second stage is 2 units into a short nfet (W = 4.8 um, L = 1.2 um) whose small gate keeps the first-stage output fast. The hysteresis current, one third of a unit, is sunk from the side of the first stage that holds the present state, through a sink of its own on each side. The pair's body is on VDD, which keeps the pair out of triode with its inputs at 0.15 V at the fast corners while leaving at least 5 Ut across the tail with its inputs at 0.3 V at ss_cold, as the schematic tests in tests/test_comparator_proofs.py check.

The figures below are those of the extracted cell in the signoff run of .ci/run on 2026-12-25, with the comparator bench's ideal 25 nA bias and the inputs around 0.3 V.

| Row | Limit | Result | Where |
|---|---|---|---|
| comparator_offset | mean plus and minus 3 sigma within 6 mV | 3.71 mV | tt, 1.3 V, 40 samples |
| comparator_delay | at most 20 us | 10.37 us (rising edge) | sf |
| comparator_delay_fall | at most 20 us | 7.46 us | ss_cold |
| hysteresis | printed | 2.10 to 2.15 mV | every corner |
| wurx_comparator.area_um2 | | 5475 um2 | layout |

## Reference

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.3 V |
| VSS | ground | |
| IBIAS | bias | sinks about 25 nA from the comparator's IBIAS pin |
| VB | bias | gate bias of the detector, Vgs(MD) plus about 0.2 V, with no DC load |
| NBIAS | bias | gate line of the core diode, which biases the detector's sinks |

The core is a beta multiplier with K = 4: a pfet mirror of two units (W = 4.8 um, L = 8.4 um) feeds a diode of 3 nfet units on one side and 12 units over a resistor of 2.08 Mohm on the other. The degenerated units sit in their own p-well with the body on their source, so the current follows n Ut ln K / R. The resistor is six res_xhigh_po_0p35 segments of 47 um, about 12 % more than the hand value of 1.86 Mohm, because the nfet's current grows about 12 % with drain voltage between the two sides, so K acts near 4.6. The comparator's bias is sunk by 3 more units under a cascode whose gate is on VB. VB is a copy of MD (3 units) under 25 segments of the same resistor, fed by one pfet unit, so DET sits at 25/6 of the core resistor's drop, a PTAT voltage that does not depend on the resistor's corner or temperature coefficient.

The start-up has no pfet. A 0.2 pF MIM capacitor lifts node SU with the supply, an injector on SU pulls the pfet gate line down, and the core's current through 2 pull-down units on NBIAS then holds SU low. The pull-up is 20 off units of the same nfet with the gate on the source, so the leakage ratio that decides the rest state is a count at every corner. With sign-off's gmin the start-up starts every ramp. With a realistic gmin of 1e-15 S it does not act again within 5 ms after a collapse at ss_1v0 and ss_cold, which signoff/pending lists.

## Detector

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | drains of MD and MR |
| VSS | ground | |
| RFIN | input | RF input, coupled onto MD's gate by 2 pF |
| VB | bias | from the reference |
| NBIAS | bias | from the reference |
| DET | output | detector output, to the comparator's INP |
| REF | output | replica output, to the comparator's INN |

MD (3 units) and MR (4 units) are nfet_01v8_lvt of W = 3.2 um and L = 4.2 um with the body on the source, which places each in its own p-well in deep n-well in the layout. Each is pulled down by an equal sink of 3 units on NBIAS (W = 4.8 um, L = 2.8 um) and held by a 2 pF MIM capacitor, so REF sits n Ut ln (4/3) above DET at rest. Both gates are fed from VB through 12 resistor segments (4.16 Mohm), and MR's gate has a 2 pF capacitor to VSS that matches MD's coupling capacitor, so a supply step reaches both gates alike.

At the schematic level the first cut gives the figures below at each corner of the specification, from the runs of tests/test_first_cut.py in build/tests/first_cut/, with the comparator attached and biased by the reference.

| Corner | Core (nA) | DET (V) | REF (V) | Comparator tail (mV) | Start-up branch (nA) | Slice supply (nA) |
|---|---|---|---|---|---|---|
| tt | 25.4 | 0.224 | 0.234 | 517 | 0.001 | 270 |
| ss_1v0 | 23.4 | 0.206 | 0.216 | 306 | 0.001 | 242 |
| ss_cold | 15.4 | 0.158 | 0.167 | 246 | 0.000 | 154 |
| ff_hot | 37.4 | 0.279 | 0.291 | 699 | 0.065 | 416 |
| sf | 23.4 | 0.205 | 0.215 | 263 | 0.004 | 242 |
| fs | 24.9 | 0.219 | 0.229 | 473 | 0.000 | 266 |

Every corner started from a 1 us and from a 1 ms supply ramp. ngspice leaves out the resistor's temperature coefficient, so the silicon current would be lower at ss_cold and higher at ff_hot than these figures.

## Set-up and use

The machine must provide ngspice, Magic, netgen, KLayout, GNU make, patch and PDK_ROOT with sky130A. The project also needs the sign-off command `signoff`, which judges what the project builds and is never edited here. Only its last line SIGNOFF PASS means signed off.

    make          # venv, gm/ID tables, netlists and the layout of every built cell, into build/
    make test     # the same, then the pytest tests

The sign-off run on what was built is part of .ci/run, which also prints signoff/pending. `make help` lists every target with a line each.

The Python dependencies (numpy, scipy, optuna, jinja2, matplotlib, spicelib and pytest) are installed from PyPI into .venv, and hdl21 7.0.0 with sky130-hdl21 7.0.0 into .venv-hdl21, because the generators need their own pinned versions. Every one of them is served there, so none has a stand-in.

### One bench by hand

`wurx sim` runs one deck of benches/ at one corner of the specification, with the cells it is given, and prints the figures that signoff would read.

    .venv/bin/wurx sim benches/comparator.sp --corner ss_cold
    .venv/bin/wurx sim benches/comparator.sp --corner tt --seed 3 --set cload=2p
    signoff extract signoff/wurx_slice.toml wurx_comparator
    .venv/bin/wurx sim benches/comparator.sp --corner sf --cell build/extracted/wurx_comparator.spice

Without `--cell` the comparator netlist build/netlist/wurx_comparator.spice, written from the design file, is simulated. The third line writes the netlist that Magic extracts from the layout, with its capacitances, which the fourth line then simulates. `--seed` draws a mismatch sample from the kit's statistical models, and `--set` overrides a parameter of the deck.

Each run goes into build/runs/DECK_CORNER_SEED/ unless `--folder` names another. The folder holds the deck as run (run.sp), the ngspice log (run.log) and conditions.json, which records the deck, the corner with its process, supply, temperature and passives, the seed, every parameter, the ngspice options and each netlist with its source (schematic, extracted with C or extracted with RC). The command prints the netlists' sources and the run folder before the figures, so a figure quoted in a document can name the run that made it.

### Design file and netlists

design/wurx_slice.json holds each cell as a typed-pin netlist (nets with roles, devices with typed pins and sizes), the form described in doc/netlist.rst. Every schematic is written from it: `make netlists` (`wurx netlists`) writes build/netlist/CELL.spice through the hdl21 generators in .venv-hdl21, or through the Jinja2 templates when hdl21 is not installed, and build/report.json names the path that ran. Sign-off holds each layout to these netlists.

    .venv/bin/wurx netlists --path jinja2 --folder build/netlist_jinja2
    .venv/bin/wurx compare build/netlist/wurx_comparator.spice build/netlist_jinja2/wurx_comparator.spice
    .venv/bin/wurx json build/netlist/wurx_comparator.spice --out build/comparator.json

`wurx compare` lists every difference between two netlists, SPICE or JSON, as circuits and exits with 1 when there is one. `wurx spice` writes the plain subcircuits of a design file and `wurx json` reads SPICE back.

### gm/ID tables

`make tables` (or `wurx tables`) sweeps nfet_01v8_lvt and pfet_01v8_lvt at the five process corners and writes build/gmid/DEVICE_CORNER.npz, with a plot of gm/ID against current density at tt. The tables are described in doc/gmid.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/wurx/ | the package: ngspice runs at the corners of the specification, reading of figures, the gm/ID tables, the typed-pin netlists and templates/ for the netlist fallback |
| design/ | the design file wurx_slice.json |
| generators/ | the hdl21 generators and their requirements |
| benches/ | ngspice testbenches, shared by signoff and the tool |
| layout/ | Magic Tcl scripts, one per cell, and a small Tcl library |
| signoff/ | the sign-off configuration, the copied limits file and pending |
| doc/ | the design review table, and the descriptions of the gm/ID tables and of the netlist format |
| tests/ | pytest tests, cases/ for inputs written here, fixtures/ for files copied from elsewhere and faults/ for planted patches |
