# backchannel-wakeup-sizer

The project designs the detector-comparator slice of a 433 MHz OOK wake-up receiver on SKY130 (sky130A) and carries `wurx`, a Python 3.11 sizing tool for such nanowatt front ends. The slice turns an RF burst at RFIN into a CMOS level at OUT, and it is built from three cells and a top cell.

| Cell | Contents | State |
|---|---|---|
| `wurx_comparator` | Continuous-time comparator with hysteresis, PMOS input pair in its own n-well, NMOS mirror load, common-source second stage and two output inverters | schematic, layout and bench |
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

The bias diode of 4 units sets a unit current of 6.25 nA. The tail carries 16 units and the second stage 1 unit, and the hysteresis current, one sixth of a unit, is sunk from the side of the first stage that holds the present state. Every pfet that is off at rest has L of at least 1 um.

## Set-up and use

The machine must provide ngspice, Magic, netgen, KLayout, GNU make, patch and PDK_ROOT with sky130A. The project also needs the sign-off command `signoff`, which judges what the project builds and is never edited here. Only its last line SIGNOFF PASS means signed off.

    make          # venv, layout of every built cell into build/
    make test     # the same, then the pytest tests

`make signoff` runs `signoff run signoff/wurx_slice.toml` on what was built. `.ci/run` does all three on a clean clone and prints signoff/pending.

The Python dependencies (numpy, scipy, optuna, jinja2, spicelib and pytest) are installed from PyPI into .venv. Every one of them is served there, so none has a stand-in.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/wurx/ | the package: ngspice runs at the corners of the specification, and reading of figures |
| design/ | hand-written schematics |
| benches/ | ngspice testbenches, shared by signoff and the tool |
| layout/ | Magic Tcl scripts, one per cell, and a small Tcl library |
| signoff/ | the sign-off configuration, the copied limits file and pending |
| doc/ | the design review table |
| tests/ | pytest tests, cases/ for inputs written here, fixtures/ for files from elsewhere, faults/ for planted patches |
