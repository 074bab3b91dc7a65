# backchannel-wakeup-sizer

The project designs the detector-comparator slice of a 433 MHz OOK wake-up receiver on SKY130 (sky130A) and carries `wurx`, a Python 3.11 sizing tool for such nanowatt front ends. The slice turns an RF burst at RFIN into a CMOS level at OUT, and it is built from three cells and a top cell.

| Cell | Contents | State |
|---|---|---|
| `wurx_comparator` | Continuous-time comparator with hysteresis, PMOS input pair, NMOS mirror load, common-source second stage and two output inverters | schematic, layout and bench |
| `wurx_reference` | Beta-multiplier current reference with start-up and bias mirrors | schematic, layout and benches, signed off |
| `wurx_detector` | Self-mixing NMOS envelope detector and its replica in deep n-well, with a discharge path on each | schematic and layout, clean in drc, lvs and pex; no bench yet |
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

The figures below are those of the extracted comparator and reference in a full `signoff run` of 2026-12-25, with the comparator biased by wurx_reference and its inputs placed around 0.3 V by controlled sources.

| Row | Limit | Result | Where |
|---|---|---|---|
| comparator_offset | mean plus and minus 3 sigma within 6 mV | 3.48 mV | tt, 1.3 V, 40 samples |
| comparator_delay | at most 20 us | 14.95 us (rising edge) | ss_cold, 14.6 nA of bias |
| comparator_delay_fall | at most 20 us | 10.95 us | ss_cold |
| hysteresis | printed | 2.10 to 2.35 mV | every corner |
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

### Layout

layout/wurx_reference.tcl draws the cell bottom to top: the pfet mirror row (D M P V D, upright, in an n-well on VDD), the pocket of the degenerated units (two rows of D K K K K K K D in deep n-well, whose n-well ring is tied to VDD and whose p+ rails are on DEG), the core diode and bias sink row, the cascode and VB diode row, the start-up row, and the 31 resistor segments of 47 um, each a device of its own joined in series in metal 1. The start-up capacitor lies over the VB divider. The dummies at the row ends are devices of the design file (XPDUM1 and XPDUM2 on VDD, XKDUM1 to XKDUM4 on DEG, XNDUM1 and XNDUM2 on VSS). A closed p+ substrate ring on VSS, 0.4 um outside the n-well, runs round the pocket and the pfet mirror's n-well, which merges with the pocket's ring, and its upper side is the VSS rail under the diode row. The cell measures 53.4 by 84.9 um (4,536.6 um2 in sign-off).

### Bounds of the output currents

Own rows hold reference.ibias_na (the IBIAS sink into a copy of the comparator's bias diode) and reference.sink_na (NBIAS mirrored into a 3-unit detector sink with its drain at 0.22 V) at every corner and at -40, 27 and 85 C, with reference.running showing that the operating point is not the zero-current state. The lower bound comes from the comparator's delay and the upper one from the current budget. ngspice leaves out the xhigh_po temperature coefficient and places sign-off's gmin of 1e-10 S across every junction, so each bound is found on a silicon estimate first and carried over to the sign-off figure by the ratio of the two runs at its corner.

The model card gives TC1 = -1.47e-3 - 5e-7 times the sheet resistance, -2.47e-3 per K at typical passives, -2.62e-3 at high and -2.32e-3 at low. The extracted comparator, biased by an ideal source at ss_cold, reaches a rising delay of 20 us at 11.31 nA. At ss_cold the reference gives 14.57 nA in sign-off's way, and 11.90 nA with every resistor length scaled by 1 + TC1 (T - 27) and a gmin of 1e-15 S, so the lower bound is 11.31 x 14.57 / 11.90 = 13.85 nA, set at 13.9 nA. At ff_hot with the coefficient the slice draws 475 nA. With every resistor of the reference shortened by a further factor of 0.30 the slice reaches the 1.5 uA budget with 141.8 nA at IBIAS, which scaled back by 38.62 / 44.20 gives the upper bound of 123 nA. The sink follows IBIAS within 3 % at every corner and takes the same derivation.

| Step | IBIAS (nA) | Sink (nA) |
|---|---|---|
| 20 us rising delay at ss_cold, ideal bias, extracted comparator | 11.31 | 11.34 |
| ss_cold, as sign-off simulates it | 14.57 | 14.67 |
| ss_cold, coefficient applied | 12.48 | 12.51 |
| ss_cold, coefficient applied, gmin 1e-15 S | 11.90 | 12.28 |
| lower bound | 13.9 | 13.6 |
| ff_hot, as sign-off simulates it | 38.62 | 37.42 |
| ff_hot, coefficient applied (slice 475 nA) | 44.20 | 42.98 |
| ff_hot, slice at 1.5 uA | 141.8 | 139.9 |
| upper bound | 123 | 121 |

These figures come from schematic runs of benches/reference.sp and benches/comparator.sp made while the bench was built, outside the committed tests. The lower bound clears the sign-off figure at ss_cold by only 4.8 %. With the coefficient, IBIAS at ss_cold is 0.49 of its tt value and at ff_hot 1.74 times, a wider spread than the 0.58 and 1.6 of the plan.

### Temperature coefficient

ngspice reads one 47 um segment as 346.45 kohm at -40, 27 and 85 C, so it applies none of the card's coefficient (tests/test_reference_bench.py holds this as an expected failure, project:reference:resistor_tc). With every length scaled by hand, the schematic gives:

| Case | Length factor | IBIAS (nA) | Comparator delay, extracted (us) | Slice supply (nA) |
|---|---|---|---|---|
| ss_cold, -40 C | 1.1755 | 14.57 to 12.48 | 14.95 to 16.96 | 153.5 to 131.6 |
| tt, -40 C | 1.1655 | 18.99 to 16.43 | 12.13 to 13.83 | 202.7 to 175.7 |
| tt, 85 C | 0.8567 | 31.42 to 36.31 | 8.03 to 7.05 | 332.5 to 383.9 |
| ff_hot, 85 C | 0.8654 | 38.62 to 44.20 | 6.22 to 5.51 | 416.3 to 475.1 |
| fs, 85 C, 1.3 V | 0.8567 | 33.27 to 38.34 | not run | 379.8 to 432.9 |

Over 40 mismatch samples at ss_cold with the coefficient applied, 5 samples take longer than 20 us (the worst 21.55 us at 10.64 nA of bias), because the reference's bias spreads with a sigma of 10 % there. No sign-off row sees this, because comparator_delay runs without samples, so signoff/pending lists it.

### Supply current

The reference alone draws 78.1 nA at tt, 113.7 nA at ff_hot (130.4 nA with the coefficient) and 98.4 nA at fs, 85 C, 1.3 V (113.8 nA). No pfet of the cell is off at rest. The off start-up nfets (XSUP1 to XSUP20 and XSUI) leak 0.065 nA through their channels at ff_hot and 0.012 nA at fs, 85 C, while sign-off's gmin adds 2.7 nA across their junctions, which a gmin of 1e-15 S brings to 0.006 nA.

### Start-up

benches/startup.sp ramps VDD from 0 over ramp_us and prints started and the IBIAS current averaged over the last 100 us before 1 ms after the ramp. started is 1 only when that average and the least value in the window are both above half the operating-point current, and the operating point is the running state. Behavioural stand-ins in tests/cases/reference_standin.spice hold the measure: a current that pulses during the ramp and falls back to zero prints 0, one settling at 0.51 of its operating value prints 1, at 0.49 prints 0, and a dip below half inside the window prints 0.

## Detector

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | drains of MD and MR, and the sense pull-ups |
| VSS | ground | |
| RFIN | input | RF input, coupled onto MD's gate by 2 pF |
| VB | bias | from the reference |
| NBIAS | bias | from the reference |
| DET | output | detector output, to the comparator's INP |
| REF | output | replica output, to the comparator's INN |

MD (3 units) and MR (4 units) are nfet_01v8_lvt of W = 3.2 um and L = 4.2 um with the body on the source, which places each in its own p-well in deep n-well in the layout. Each is pulled down by an equal sink of 3 units on NBIAS (W = 4.8 um, L = 2.8 um) and held by a 2 pF MIM capacitor, so REF sits n Ut ln (4/3) above DET at rest. Both gates are fed from VB through 12 resistor segments (4.16 Mohm), and MR's gate has a 2 pF capacitor to VSS that matches MD's coupling capacitor, so a supply step reaches both gates alike.

### Discharge path

A strong carrier lifts DET far above its rest level, and the sinks alone discharge the hold capacitor too slowly (S1 of the design review table). Each of DET and REF therefore carries a sense path. A copy of MD (4 units, gate on VB, body and source on DET) works against a pfet pull-up of about 4.9 nA at node PZD. At rest the copy takes the whole pull-up current and holds PZD a few millivolts above DET. Once DET rises far enough above rest that VB minus DET can no longer carry that current through the copy, PZD rises towards VDD and turns on a drop nfet (W = 0.42 um, L = 20 um) from DET to VSS. The turn-on is set by the copy's Vgs against MD's, so it follows MD across process, supply and temperature. REF has the same path (copy on VB, node PZR, its own drop nfet), so both nodes see the same rest current and the same junctions. The pull-ups mirror a pfet diode of 2 units (W = 1 um, L = 6 um) fed by one sink unit on NBIAS, The pull-up current replaces part of MD's and MR's current, so the path adds only its bias branch, about 10 nA at tt, to the supply current.

The copies' current enters DET and REF alike, so MD and MR carry about 20 nA instead of 25 nA. DET rises by 6 to 9 mV over the corners, and DET minus REF moves by at most 0.5 mV (at ff_hot). Every branch of the path is held by `make check-branches`, and the drop nfets are held off (under 0.2 nA) at rest.

The recovery after a 100 us burst of 0.5 V peak at 43.3 MHz was measured in a characterisation run of the slice (reference, detector and comparator, 1 pF on OUT) that is not part of the committed benches. The figure is the time from the burst's end until OUT falls. On the extracted detector, taken from the sign-off run of this layout, OUT falls after 1.8 us at tt, 3.3 us at ss_1v0, 4.2 us at ss_cold, 1.1 us at ff_hot, 2.5 us at sf and 2.9 us at fs, against 25.7 to 86.0 us without the path. After the burst DET undershoots its rest level by 60 to 97 mV, and 45 us after the burst DET minus REF is back within 0.5 mV of its rest value at every corner. In characterisation runs on the schematic with the same path, the shift of a 50 mV and a 60 mV burst changes by -2.9 to +3.2 %, and OUT ends every such burst in the state it has without the path. The strong-carrier row on the extracted cells belongs to the detector bench, which is not built yet (signoff/pending).

### Layout

layout/wurx_detector.tcl draws the cell bottom to top: the sink row (D A B B S A A B D, upright, with A on DET, B on REF, S the sense bias sink and D dummies on VSS), the two drop nfets, the deep n-well pocket, the sense pull-ups, and the two gate resistor ladders of 12 segments of 47 um each. The pocket holds two isolated p-wells of ten fingers each (D C C M M M C C D D on DET and D C C R R R R C C D on REF, lying on their side, with C the sense copies), so DET and REF see the same well junction and the same drain overlap towards VDD. An n-well ring with n+ taps on VDD surrounds the pocket and a bar between the two p-wells carries the VDD taps of the lower one. The pull-ups (D U B B V D) sit in an n-well joined to the ring's upper side. A closed p+ tap ring on VSS, 0.4 um outside the n-well, encloses the pocket and the pull-ups, and its lower side is the upper VSS rail of the drop row. The four MIM capacitors of 31.5 by 31.5 um lie over the devices in two columns, the hold capacitors over the pocket and the coupling capacitor and MR's gate capacitor over the ladders, with RFIN on the coupling capacitor's bottom plate. Every net reaches a met3 spine between the two columns, and the ports are labelled at the top of their spines (RFIN in met4 on the coupling capacitor).

The cell measures 77.4 by 72.2 um (5,591.8 um2 in sign-off). In the extracted netlist of that run DET and REF each carry about 192 fF of wiring, 56.3 fF and 59.8 fF of it towards VDD. Magic's extraction in sign-off draws no device for the p-well to deep n-well junction, so the schematic has none. The layout's guard ring is checked by the project's own deck (doc/guard_ring.rst).

### Operating point

At the schematic level the detector gives the figures below at each corner of the specification, with the discharge path, from the runs of tests/test_first_cut.py in build/tests/first_cut/, with the comparator attached and biased by the reference.

| Corner | Core (nA) | DET (V) | REF (V) | Comparator tail (mV) | Start-up branch (nA) | Slice supply (nA) |
|---|---|---|---|---|---|---|
| tt | 25.4 | 0.232 | 0.242 | 511 | 0.001 | 280 |
| ss_1v0 | 23.4 | 0.213 | 0.223 | 300 | 0.001 | 251 |
| ss_cold | 15.4 | 0.164 | 0.172 | 241 | 0.000 | 159 |
| ff_hot | 37.4 | 0.288 | 0.299 | 692 | 0.065 | 433 |
| sf | 23.4 | 0.212 | 0.222 | 258 | 0.004 | 251 |
| fs | 24.9 | 0.227 | 0.237 | 467 | 0.000 | 275 |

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
    signoff extract signoff/wurx_slice.toml wurx_reference
    .venv/bin/wurx sim benches/comparator.sp --corner sf --cell build/extracted/wurx_comparator.spice --cell build/extracted/wurx_reference.spice

Without `--cell` the netlists build/netlist/wurx_comparator.spice and build/netlist/wurx_reference.spice, written from the design file, are simulated. The `signoff extract` lines write the netlists that Magic extracts from the layouts, with their capacitances, which the last line then simulates. `--seed` draws a mismatch sample from the kit's statistical models, and `--set` overrides a parameter of the deck.

Each run goes into build/runs/DECK_CORNER_SEED/ unless `--folder` names another. The folder holds the deck as run (run.sp), the ngspice log (run.log) and conditions.json, which records the deck, the corner with its process, supply, temperature and passives, the seed, every parameter, the ngspice options and each netlist with its source (schematic, extracted with C or extracted with RC). The command prints the netlists' sources and the run folder before the figures, so a figure quoted in a document can name the run that made it.

### Design file and netlists

design/wurx_slice.json holds each cell as a typed-pin netlist (nets with roles, devices with typed pins and sizes), the form described in doc/netlist.rst. Every schematic is written from it: `make netlists` (`wurx netlists`) writes build/netlist/CELL.spice through the hdl21 generators in .venv-hdl21, or through the Jinja2 templates when hdl21 is not installed, and build/report.json names the path that ran. Sign-off holds each layout to these netlists.

    .venv/bin/wurx netlists --path jinja2 --folder build/netlist_jinja2
    .venv/bin/wurx compare build/netlist/wurx_comparator.spice build/netlist_jinja2/wurx_comparator.spice
    .venv/bin/wurx json build/netlist/wurx_comparator.spice --out build/comparator.json

`wurx compare` lists every difference between two netlists, SPICE or JSON, as circuits and exits with 1 when there is one. `wurx spice` writes the plain subcircuits of a design file and `wurx json` reads SPICE back.

### Branch currents

`make check-branches` (`wurx check-branches`) runs the operating point of wurx_slice at tt with RFIN quiet and holds every device of the design file to its intended state. Each conducting device names its branch and the branch's intended current, and the currents of a branch's devices are summed and held within 10 %. Devices recorded as off must carry under 0.2 nA, and dummies under 0.01 nA. A device that is in the netlist but not in the design file, or the other way round, fails. The check runs at a gmin of 1e-12 S, because sign-off's 1e-10 S adds about 0.1 nA per volt on every junction, a tenth of the smallest branch. It prints one line for each branch and each off device or dummy, and exits with 1 when any fails.

### Guard ring

`make check-guard-ring` runs the project's KLayout deck layout/rules/guard_ring.lydrc on build/gds/wurx_detector.gds and exits with 1 when a deep n-well of the cell lacks a closed p+ tap ring on VSS of the stated width and clearance. RC extraction and LVS cannot see the ring, so the deck stands beside sign-off. doc/guard_ring.rst gives the rule, and the tests also run the deck on the built wurx_reference.

### gm/ID tables

`make tables` (or `wurx tables`) sweeps nfet_01v8_lvt and pfet_01v8_lvt at the five process corners and writes build/gmid/DEVICE_CORNER.npz, with a plot of gm/ID against current density at tt. The tables are described in doc/gmid.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/wurx/ | the package: ngspice runs at the corners of the specification, reading of figures, the gm/ID tables, the typed-pin netlists and templates/ for the netlist fallback |
| design/ | the design file wurx_slice.json |
| generators/ | the hdl21 generators and their requirements |
| benches/ | ngspice testbenches, shared by signoff and the tool |
| layout/ | Magic Tcl scripts, one per cell, a small Tcl library, and rules/ with the project's own KLayout deck for the guard ring |
| signoff/ | the sign-off configuration, the copied limits file and pending |
| doc/ | the design review table, and the descriptions of the gm/ID tables, of the netlist format and of the guard-ring deck |
| tests/ | pytest tests, cases/ for inputs written here, fixtures/ for files copied from elsewhere and faults/ for planted patches |
