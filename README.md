# backchannel-wakeup-sizer

The project designs the detector-comparator slice of a 433 MHz OOK wake-up receiver on SKY130 (sky130A) and carries `wurx`, a Python 3.11 sizing tool for such nanowatt front ends. The slice turns an RF burst at RFIN into a CMOS level at OUT, and it is built from three cells and a top cell.

| Cell | Contents | State |
|---|---|---|
| `wurx_comparator` | Continuous-time comparator with hysteresis, PMOS input pair, NMOS mirror load, common-source second stage and two output inverters | schematic, layout and bench |
| `wurx_reference` | Beta-multiplier current reference with start-up and bias mirrors | not built yet |
| `wurx_detector` | Self-mixing NMOS envelope detector and its replica in deep n-well | not built yet |
| `wurx_slice` | The three cells placed and routed, with the top-level pins | not built yet |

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

## Set-up and use

The machine must provide ngspice, Magic, netgen, KLayout, GNU make, patch and PDK_ROOT with sky130A. The project also needs the sign-off command `signoff`, which judges what the project builds and is never edited here. Only its last line SIGNOFF PASS means signed off.

    make          # venv, gm/ID tables, netlists and the layout of every built cell, into build/
    make test     # the same, then the pytest tests

The sign-off run on what was built is part of .ci/run, which also prints signoff/pending. `make help` lists every target with a line each.

The Python dependencies (numpy, scipy, optuna, jinja2, matplotlib, spicelib and pytest) are installed from PyPI into .venv. Every one of them is served there, so none has a stand-in.

### One bench by hand

`wurx sim` runs one deck of benches/ at one corner of the specification, with the cells it is given, and prints the figures that signoff would read.

    .venv/bin/wurx sim benches/comparator.sp --corner ss_cold
    .venv/bin/wurx sim benches/comparator.sp --corner tt --seed 3 --set cload=2p
    signoff extract signoff/wurx_slice.toml wurx_comparator
    .venv/bin/wurx sim benches/comparator.sp --corner sf --cell build/extracted/wurx_comparator.spice

Without `--cell` the comparator schematic design/wurx_comparator.spice is simulated. The third line writes the netlist that Magic extracts from the layout, with its capacitances, which the fourth line then simulates. `--seed` draws a mismatch sample from the kit's statistical models, and `--set` overrides a parameter of the deck.

Each run goes into build/runs/DECK_CORNER_SEED/ unless `--folder` names another. The folder holds the deck as run (run.sp), the ngspice log (run.log) and conditions.json, which records the deck, the corner with its process, supply, temperature and passives, the seed, every parameter, the ngspice options and each netlist with its source (schematic, extracted with C or extracted with RC). The command prints the netlists' sources and the run folder before the figures, so a figure quoted in a document can name the run that made it.

### Design file and netlists

design/wurx_slice.json holds each cell as a typed-pin netlist (nets with roles, devices with typed pins and sizes), the form described in doc/netlist.rst. At present it holds the comparator. `make netlists` writes build/netlist/CELL.spice from it.

    .venv/bin/wurx spice design/wurx_slice.json --folder build/netlist
    .venv/bin/wurx json design/wurx_comparator.spice --out build/comparator.json
    .venv/bin/wurx compare design/wurx_slice.json design/wurx_comparator.spice

`wurx compare` lists every difference between two netlists as circuits and exits with 1 when there is one. A test holds the comparator of the design file to its schematic this way.

### gm/ID tables

`make tables` (or `wurx tables`) sweeps nfet_01v8_lvt and pfet_01v8_lvt at the five process corners and writes build/gmid/DEVICE_CORNER.npz, with a plot of gm/ID against current density at tt. The tables are described in doc/gmid.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/wurx/ | the package: ngspice runs at the corners of the specification, reading of figures, the gm/ID tables and the typed-pin netlists |
| design/ | the design file wurx_slice.json and the comparator schematic |
| benches/ | ngspice testbenches, shared by signoff and the tool |
| layout/ | Magic Tcl scripts, one per cell, and a small Tcl library |
| signoff/ | the sign-off configuration, the copied limits file and pending |
| doc/ | the design review table, and the descriptions of the gm/ID tables and of the netlist format |
| tests/ | pytest tests, cases/ for inputs written here, fixtures/ for files copied from elsewhere and faults/ for planted patches |
