# backchannel-wakeup-sizer

The project designs the detector-comparator slice of a 433 MHz OOK wake-up receiver on SKY130 (sky130A) and carries `wurx`, a Python 3.11 sizing tool for such nanowatt front ends. The slice turns an RF burst at RFIN into a CMOS level at OUT, and it is built from three cells and a top cell.

| Cell | Contents | State |
|---|---|---|
| `wurx_comparator` | Continuous-time comparator with hysteresis, PMOS input pair, NMOS mirror load, common-source second stage and two output inverters | schematic, layout and bench |
| `wurx_reference` | Beta-multiplier current reference with start-up and bias mirrors | schematic, layout and benches, signed off |
| `wurx_detector` | Self-mixing NMOS envelope detector and its replica in deep n-well, with a discharge path on each | schematic, layout and benches, clean in drc, lvs and pex |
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

benches/comparator.sp finds the trip points in four transients of one run, each from the settled state on one side of the window, because ngspice's .dc continuation lands on the unstable middle branch inside it. A coarse ramp at 50 V/s over plus and minus 60 mV places a slow ramp at 1 V/s that starts 2 mV outside each coarse trip point, and the slow ramp gives offset_ramp_mv and hysteresis_ramp_mv. Fine stepped sweeps of 20 levels of 50 uV, each held 500 us, start 0.5 mV inside each trip point of the slow ramp and give trip_up_mv and trip_down_mv, read half a level below the level that switched. A step of 10 mV beyond each trip point then gives both delays. The input is a PWL source that the control section alters between transients, because a reset would load the models again. A fine sweep that switches during its approach fails the run. Until this landing the coarse search was a stepped sweep of 120 levels of 1 mV held 200 us each, and the fine sweeps held 80 levels; with the present sweeps one run at tt with seed 3 on the extracted cells took 25.0 s of CPU against 39.8 s before, each measured alone with ngspice on one thread, with trip points within 0.02 mV and delays within 0.06 us of the earlier run at the same seed.

The figures below are those of the extracted comparator, reference and detector in a `signoff run --only spec` of the comparator rows (2026-12-25), made with the earlier sweeps. The comparator is biased by wurx_reference, and its inputs are placed by controlled sources around the REF of a wurx_detector at rest, which the comparator does not load. The detector is placed after the comparator in the bench, so each seed draws the same comparator mismatch as the earlier bench with its inputs at 0.3 V.

| Row | Limit | Result | Where |
|---|---|---|---|
| comparator_offset | mean plus and minus 3 sigma within 6 mV | 3.48 mV | tt, 1.3 V, 40 samples |
| comparator_delay | at most 20 us | 13.88 us (rising edge) | ss_cold, 14.6 nA of bias |
| comparator_delay_fall | at most 20 us | 11.29 us | ss_cold |
| hysteresis | printed | 1.95 to 2.20 mV | every corner |
| wurx_comparator.area_um2 | | 5475 um2 | layout |

| Corner | REF (V) | Offset (mV) | Hysteresis (mV) | Rising delay (us) | Falling delay (us) | Bias (nA) |
|---|---|---|---|---|---|---|
| tt | 0.242 | 0.05 | 2.15 | 8.87 | 6.32 | 25.5 |
| ss_1v0 | 0.223 | -0.03 | 2.10 | 9.69 | 7.44 | 23.1 |
| ss_cold | 0.172 | -0.20 | 1.95 | 13.88 | 11.29 | 14.6 |
| ff_hot | 0.299 | 0.23 | 2.20 | 6.21 | 4.11 | 38.6 |
| sf | 0.222 | 0.03 | 2.10 | 10.20 | 6.64 | 23.3 |
| fs | 0.237 | 0.00 | 2.05 | 6.75 | 6.67 | 24.7 |

With the inputs at 0.3 V the rising delay at ss_cold was 14.95 us, because the lower common mode of the slice leaves more voltage across the tail. The bench prints cm_v, the common mode at the operating point, and cm_drift_mv, its largest departure from it during the coarse search, which stayed under 0.07 mV in every run of the earlier sweeps. A positive vcm places the common mode at that level instead, as the tests do at 0.15 V.

### Hysteresis band

The own row hysteresis_band holds comparator.hysteresis_mv between 1.6 and 3.1 mV at every corner, on the extracted cells and the same runs of the comparator bench as comparator_delay. The specification's hysteresis row only prints the figure.

The lower bound keeps the decision free of chatter. The differential noise at the comparator's inputs, kT/C on the two 2 pF holds and the comparator's own, is about 0.1 mV rms in all, taken as 1.2 mV peak to peak (plus and minus 6 sigma). The carrier ripple on DET, up to about 5 mV at 60 mV peak, is filtered by the comparator's bandwidth more than thirty times, which leaves under 0.17 mV of amplitude, 0.33 mV peak to peak. The two together need 1.53 mV, which is rounded up to 1.6 mV.

The upper bound comes from the margin of a '1'. The upper trip point is the offset plus half the hysteresis, so a '1' clears it by the shift less the rest gap, the offset and half the hysteresis. With the extracted shifts and rest gaps at 60 mV peak (Detector section) and the offsets of the table above, the margin before the hysteresis is least at ff_hot, 14.76 - 11.41 - 0.23 = 3.12 mV, against 7.50 to 12.02 mV at the other corners. Half the hysteresis may take at most half of it, which leaves the other half to the mismatch of the comparator and the detector, so the hysteresis may reach 3.12 mV, set at 3.1 mV. The margin of a '0', the rest gap plus the offset less half the hysteresis, is least at ss_cold (8.02 - 0.20 = 7.82 mV before the hysteresis) and does not bind. The shift of the detector bench is that of DET alone, so any rise of REF during a burst, which this budget leaves out, takes from the '1' margin as well.

With the gate of XSWX on VSS instead of OUT, the hysteresis current is sunk only while OUT is low. The schematic bench at tt then reads a hysteresis of 1.05 mV instead of 2.10 mV and the lower trip point at +0.025 mV instead of -1.025 mV (tests/test_hysteresis_band.py), and `make check-branches` still passes, because the switch is off at rest. The fault hysteresis_switch_grounded plants this change in the design file and in the layout, which stay clean in lvs, and hysteresis_band catches it.

In sign-off runs of hysteresis_band alone (2026-12-26), the extracted cells of the committed design read 2.15, 2.10, 1.95, 2.20, 2.10 and 2.05 mV at tt, ss_1v0, ss_cold, ff_hot, sf and fs, the figures of the corner table above, and the cells built with the fault read 1.00 to 1.05 mV at every corner. One run at a time, the fault's six runs took 200 s after a build of 23 s. Together with comparator_delay the row takes the same six runs of the bench.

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

These figures come from schematic runs of benches/reference.sp and benches/comparator.sp made while the bench was built, outside the committed tests, with the comparator's inputs at 0.3 V. With the inputs around REF (0.172 V at ss_cold) the same 11.31 nA gives a rising delay of 17.34 us in one run of the sign-off deck at ss_cold, so the lower bound is conservative. The delay figures of the next table also date from inputs at 0.3 V. The lower bound clears the sign-off figure at ss_cold by only 4.8 %. With the coefficient, IBIAS at ss_cold is 0.49 of its tt value and at ff_hot 1.74 times, a wider spread than the 0.58 and 1.6 of the plan.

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

The largest RFIN level the slice takes is 0.5 V peak. After a 100 us burst at that level and 43.3 MHz, OUT falls 1.5 to 6.0 us after the burst's end on the extracted cells as sign-off simulates them, without the resistor's temperature coefficient (see Strong-carrier recovery below), against 25.7 to 86.0 us without the path in characterisation runs on the schematic. After the burst DET undershoots its rest level by 59 to 95 mV, and 45 us after the burst DET minus REF is back within 0.5 mV of its rest value at every corner in the same runs; with the coefficient the bias at ss_cold is lower, so OUT falls later there and DET minus REF is further from rest. In characterisation runs on the schematic with the same path, the shift of a 50 mV and a 60 mV burst changes by -2.9 to +3.2 %, and OUT ends every such burst in the state it has without the path. The sense threshold has not been run with mismatch.

### Layout

layout/wurx_detector.tcl draws the cell bottom to top: the sink row (D A B B S A A B D, upright, with A on DET, B on REF, S the sense bias sink and D dummies on VSS), the two drop nfets, the deep n-well pocket, the sense pull-ups, and the two gate resistor ladders of 12 segments of 47 um each. The pocket holds two isolated p-wells of ten fingers each (D C C M M M C C D D on DET and D C C R R R R C C D on REF, lying on their side, with C the sense copies), so DET and REF see the same well junction and the same drain overlap towards VDD. An n-well ring with n+ taps on VDD surrounds the pocket and a bar between the two p-wells carries the VDD taps of the lower one. The pull-ups (D U B B V D) sit in an n-well joined to the ring's upper side. A closed p+ tap ring on VSS, 0.4 um outside the n-well, encloses the pocket and the pull-ups, and its lower side is the upper VSS rail of the drop row. The four MIM capacitors of 31.5 by 31.5 um lie over the devices in two columns, the hold capacitors over the pocket and the coupling capacitor and MR's gate capacitor over the ladders, with RFIN on the coupling capacitor's bottom plate. Every net reaches a met3 spine between the two columns, and the ports are labelled at the top of their spines (RFIN in met4 on the coupling capacitor).

The cell measures 77.4 by 72.2 um (5,591.8 um2 in sign-off). In the extracted netlist of that run DET and REF each carry about 192 fF of wiring, 56.3 fF and 59.8 fF of it towards VDD. Magic's extraction in sign-off draws no device for the p-well to deep n-well junction, so the schematic has none. The layout's guard ring is checked by the project's own deck (doc/guard_ring.rst).

### Bench

benches/detector.sp holds the three cells wired as in wurx_slice, with 1 pF on OUT, so the comparator's inputs load DET and REF. RFIN is driven by an analytic sine times a PWL envelope. After the operating point the deck runs three transients from that point: a quiet run of 500 us, a burst at 433 MHz and the same burst at 43.3 MHz. A burst starts 1.5 us into its run and lasts 20 us plus one averaging window of 44 cycles of the scaled carrier (1.016 us, 440 cycles at 433 MHz). The shift is DET averaged over the last window of the burst less DET averaged over the window before it, less the quiet run's change between the same windows. The deck prints no figure and reports an error when the window is not a whole number of cycles of both carriers. The scaled burst starts from the operating point again, because in one transient a second burst 50 us after the first read 2.2 % more shift.

| Figure | Meaning |
|---|---|
| shift_mv, shift_scaled_mv | shift of DET at 433 MHz and at 43.3 MHz |
| carrier_error_pct | 100 abs(shift_scaled_mv - shift_mv) / shift_mv |
| det_op_v, det_rest_v, det_settled_v | DET at the operating point, before the burst, and at the end of the quiet run |
| drift_mv | change of DET in the quiet run over the burst, taken off both shifts |
| gap_op_mv | REF minus DET at the operating point, the threshold as built |
| n_ut_mv, threshold_mv, cgg_ff | n Ut from MD's gm/ID, n Ut ln (4/3) and MD's Cgg, printed with probe=1 on the schematic only, because extracted netlists renumber their devices |

Both bursts run with reltol 1e-4, at most 0.25 ns a step at 433 MHz and 2.5 ns at 43.3 MHz. A 3 us burst at tt read 6.9013 mV at 0.2 to 0.3 ns against 6.9010 mV at a fixed 0.05 ns, and 7.15 to 7.29 mV at 0.5 to 2 ns. DET settles with a time constant near 5 us and then falls by about 0.01 mV per microsecond as MD's gate and VB recover, alike for both carriers, so a 60 us burst reads about 2 % less shift than the 20 us burst. One run takes about 222 s of CPU at tt.

The extracted rows come from `signoff run --only spec` of the two detector rows on the extracted cells, and the schematic rows from tests/test_detector_bench.py in build/tests/detector_bench/ (2026-12-25). The rows at -40 and 85 C are corner tt with only the temperature changed.

| Cells | Corner, peak | shift_mv | shift_scaled_mv | carrier_error_pct | gap_op_mv |
|---|---|---|---|---|---|
| extracted | tt, 1.0 V, 50 mV | 12.54 | 12.50 | 0.33 | 9.93 |
| extracted | tt, 1.3 V, 50 mV | 12.57 | 12.53 | 0.33 | 9.97 |
| extracted | tt, 60 mV | 17.53 | 17.46 | 0.36 | 9.96 |
| extracted | ss_1v0, 60 mV | 17.44 | 17.38 | 0.36 | 9.94 |
| extracted | ss_cold, 60 mV | 19.84 | 19.77 | 0.36 | 8.02 |
| extracted | ff_hot, 60 mV | 14.76 | 14.71 | 0.40 | 11.41 |
| extracted | sf, 60 mV | 17.44 | 17.37 | 0.36 | 9.91 |
| extracted | fs, 60 mV | 17.57 | 17.51 | 0.37 | 9.94 |
| schematic | tt, 50 mV | 12.94 | 12.89 | 0.36 | 9.96 (threshold_mv 10.10) |
| schematic | tt at -40 C, 60 mV | 20.95 | 20.83 | 0.57 | 8.10 (threshold_mv 8.18) |
| schematic | tt at 85 C, 60 mV | 15.69 | 15.63 | 0.38 | 11.53 (threshold_mv 11.90) |

tests/test_detector_bench.py holds the schematic shift at tt within 15 % of n Ut ln I0(k A / (n Ut)) (12.70 mV, with k = 0.8825 from tests/cases/detector_coupling.sp), and the bench within 3 % of tests/cases/detector_fixed_step.sp, a sine stepped at 0.05 ns, on a burst of 6 us (9.746 against 9.744 mV).

### Strong-carrier recovery

benches/recovery.sp wires wurx_reference, wurx_detector and wurx_comparator as the slice does, with 1 pF on OUT. After 20 us at rest a burst of peak amp at 43.3 MHz lasts 100 us with edges of 0.1 us, and OUT is followed for 60 us after the envelope is back at zero. The carrier is an analytic sine gated by a PWL envelope, solved with reltol = 2e-4 and a maximum step of 20 ns.

| Figure | Meaning |
|---|---|
| det_op_v, det_rest_v | DET at the operating point, and averaged over the 2 us before the burst |
| out_high_at_end | 1 when OUT is above VDD/2 at the burst's end |
| recovery_us | time from the burst's end until OUT last falls through VDD/2 |
| det_undershoot_mv | rest level of DET less its least value after the burst |
| diff_after_mv | DET minus REF 45 us after the burst, less its rest value |

The run prints an error and no recovery_us when DET has settled more than 2 mV away from its operating point, when OUT is not high at the burst's end, or when OUT has not fallen by the end of the run. The own row strong_carrier_recovery holds recovery_us to 40 us at 0.5 V peak at every corner, which is the middle of the next bit at 10 kb/s (50 us) less a margin of 10 us. Behavioural stand-ins in tests/cases/recovery_standin.spice hold the measure in tests/test_recovery_bench.py.

The figures below come from `signoff sim` of the recovery bench on the extracted cells (2026-12-25). Like sign-off, these runs leave out the resistor's temperature coefficient (see Temperature coefficient above); with it the bias at ss_cold is lower, and ss_cold recovers later than the table's 5.95 us. One run takes about 4 minutes.

| Corner | recovery_us | det_undershoot_mv | diff_after_mv |
|---|---|---|---|
| tt | 2.58 | 87.1 | -0.03 |
| ss_1v0 | 4.38 | 58.8 | -0.09 |
| ss_cold | 5.95 | 63.2 | -0.42 |
| ff_hot | 1.53 | 94.5 | -0.02 |
| sf | 3.34 | 69.6 | -0.06 |
| fs | 3.81 | 62.6 | -0.07 |

Settled DET agreed with the operating point within 3 uV at every corner. On the schematic at tt OUT falls after 1.90 us.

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

## Sizer

`make size` (`wurx size`) sizes the three cells in two steps, the gm/ID first cut and a Latin-hypercube exploration around it, and writes everything into build/sizer/. It then writes the first cut into design/wurx_slice.json, which names `wurx size` as its writer. The committed design file is the signed-off design, whose sizes were set by hand and differ from the first cut (table below). The layout scripts hold the signed-off finger counts, so the layouts and sign-off do not follow a first cut with other counts, and `git checkout design/wurx_slice.json` restores the signed-off design.

    make size
    .venv/bin/wurx size --points 4 --workers 2 --scaled-carrier --folder build/sizer_try

| Output | Contents |
|---|---|
| build/sizer/first_cut.json | every device group with the rule that sized it, the table lookups, the numbers in and out and every clamp |
| build/sizer/first_cut_design.json | the first cut as a design file, each device with its predicted gm, ID, gm/ID and region and its branch's intended current |
| build/sizer/exploration.jsonl | one line per point: its scales, its clamps, every figure, the margin of each binding row and the smallest |
| build/sizer/failed.jsonl | one line per failed run: its point, job, run folder, tag, log line and exit status |
| build/sizer/exploration.png | the smallest margin against the supply current, and the comparator delay against the OUT load |

### First cut

The first cut takes the topology, nets, rest states and branch names from the design file and sizes every transistor, resistor and capacitor at tt from the specification, the budgets of the plan and the gm/ID tables. The sizing plan is held as data in src/wurx/sizer.py. Matched devices are counts of one unit finger, whose W is a table width inside one model bin, and the inversion coefficient is the current over the current at which gm/ID falls to 0.618 of its weak-inversion peak.

| Rule | Devices | Size |
|---|---|---|
| offset budget | sinks, MD and MR, input pair, loads | area 2 (Avt / sigma)^2, fingers and W nearest the target inversion coefficient |
| output resistance | mirrors | L where gds/ID is within 20 % of its value at 20 um |
| line step | VB feed | L of at least 4 um |
| leakage | devices off at rest | W 0.42 um, the shortest L under 0.02 nA at tt and 0.2 nA at ff, 85 C, and pfet L of at least 1 um |
| segments | core and VB resistors | delta Vgs / I and 0.2 V / I, in 47 um segments of 346.45 kohm |

A size held at the smallest model (nfet W 0.42 um, pfet L 0.35 um), at the largest length in the tables (20 um) or at the off-pfet rule is recorded as clamped. The start-up devices, the gate ladders and the start-up capacitor have no budget in the plan and keep the designer's sizes, with the reason recorded.

| Group | Signed off, W/L x count | First cut | Reason |
|---|---|---|---|
| reference core, bias sinks, detector sinks (XND, XNK, XIB, XSD, XSR, XSB) | 4.8/2.8 x 3, 12, 3, 3, 3, 1 | 1.1/5.25 x 7, 28, 7, 7, 7, 3 | inversion coefficient 0.03 (the signed-off sinks sit at 0.01), 40 um2 per sink |
| reference pfet mirror (XPD, XPM, XVBP) | 4.8/8.4 | 2.8/8.2 | inversion coefficient 1, L past the 5.9 um knee |
| MD, MR and the sense copies | 3.2/4.2 x 3, 4, 4, 4 | 2.8/4.8 x 3, 4, 4, 4 | the same area per finger, inversion coefficient 0.021 against 0.05 |
| comparator input pair | 12/5 x 4 | 20/2.05 x 4 | 160 um2 from the offset budget (240 signed off), widest table width |
| comparator mirror load | 3.75/3.5 x 16 | 0.9/6.05 x 11 | 60 um2 from the offset budget (210 signed off) |
| comparator bias, tail and sources | 2/6 | 0.95/20 | inversion coefficient 1 not reached inside the tables, L clamped at 20 um |
| second stage XGAIN | 4.8/1.2 | 0.42/1.35 | the smallest gate that carries 6.25 nA at node A, W clamped |
| output inverters | 1/1.2 (pfet), 0.5/0.5 and 1/0.5 (nfet) | 0.42/4.35 and 0.42/0.2 | leakage rule |
| core and VB resistors | 6 and 25 segments | 6 and 22 segments | 2.15 Mohm and 7.67 Mohm |

In the run of tests/test_sizer.py (build/tests/sizer/) the predicted ID and gm of every conducting device of the first cut agreed with an ngspice operating point at tt within +1.2 to +3.7 %, except the gm of XGAIN (-37.3 %) and XSWA (+22.1 %), which sit in triode between the tables' VDS points of 0 and 50 mV and are listed misses. Off devices and dummies stayed under their bounds. A first cut takes about 20 s.

`wurx predict --design design/wurx_slice.json --write` predicts ID, gm, gm/ID and region of every conducting device of the signed-off design at tt from the gm/ID tables alone and writes them into the design file's `predicted` entries, which `make check-branches` then holds to the operating point. A branch's current is shared evenly by the fingers of each group of devices with the same terminals, and a device in series carries the whole branch. The node levels at rest are held as data in src/wurx/predict.py: diode nodes come from the tables, and DET, REF and VB from the plan. Below the tables' first VDS step of 50 mV, gm/ID is extrapolated from the steps at 50 and 100 mV, because the tables interpolate ID and gm linearly from zero there. The pair's body bias of 0.55 V is looked up at the tables' 0.4 V.

### Exploration

The exploration scales the first cut over a Latin hypercube (scipy's `qmc.LatinHypercube`, seed 433, 20 points; `--seed` and `--points` change them, and the points depend on the count as well as the seed) and runs three benches on the schematic of every point at tt.

| Axis | Range | Applied as |
|---|---|---|
| W | 0.3 to 3.0 | a factor on the W of every MOSFET |
| L | 0.7 to 1.5 | a factor on the L of every MOSFET |
| bias | 0.3 to 3.0 | the reference's core resistor length divided by it, because the current is proportional to Ut / R |
| load | 10 fF to 100 pF, logarithmic | the capacitor on OUT |

Scaled sizes are clamped to the kit's lvt models (W of at least 0.42 um, nfet L of at least 0.15 um, pfet L of at least 0.35 um, L of at most 20 um), and a pfet that is off at rest keeps L of at least 1 um. Every clamp is recorded with its point. The bias axis leaves the VB ladder as drawn, so VB and DET move with it.

| Bench | Parameters | Figures used |
|---|---|---|
| current | cload, probe=1 | idd_ua, pair_gm_id, load_gm_id |
| detector | amp=0.05 | shift_mv |
| comparator | cload, t_edge=400u | offset_mv, hysteresis_mv, delay_us |

A margin is (limit - value) / |limit| against a max and (value - limit) / |limit| against a min, the lesser where a row has both, so it is positive when the row is met. The offset row takes the bench's offset less and plus 3 sigma of a Pelgrom estimate of the input pair and the mirror load (10.9 and 5.46 mV um), with the load referred to the input by its gm/ID over the pair's. A point that lacks any of the four margins has no smallest margin. One point takes about 240 s of ngspice at tt, 215 s of it in the detector's 433 MHz burst; `--scaled-carrier` runs that burst at 43.3 MHz, which brings a point to about 65 s.

`make size` in a clean clone of the sizer's commit took 1202 s on this eight-core machine, 766 s of it in `wurx size` with 8 workers and most of the rest in the gm/ID tables. All 60 runs passed and none failed. Eight of the 20 points met every binding row at tt, the best (point 12, W x 1.58, L x 0.77, bias x 1.17) with a smallest margin of 0.212 on comparator_offset. detector_shift bound at 16 of the 20 points, and the worst point (6, 73 pF on OUT) missed comparator_delay at 31.1 us.

### Refinement

`make resize` (`wurx resize`) runs the whole sizer again into build/sizer/ with the CI budgets: the gm/ID first cut, an exploration on the 43.3 MHz carrier and the Optuna refinement. It does not write design/wurx_slice.json. It prints every binding row at tt with its margin, then every miss, and exits with 1 when there is a miss.

The refinement starts from the exploration's point with the greatest smallest margin among those whose DET and REF sit at least 4 Ut above VSS at tt (any point when none does), because W and L cannot lift DET back once the bias scale has pulled it down. W and L are refined one family of unit fingers at a time, in the order of the table below. The families are read from build/sizer/first_cut.json. Every device of a family takes the same W and L, so matched devices move together, and every ratio stays a count of fingers. Sizes are clamped as the exploration clamps them. The off devices, the second stage and the sense path are not refined.

| Family | Devices | W factor | L factor |
|---|---|---|---|
| follower | XMD, XMR, XCD, XCR, XVBD, XIBC | 0.5 to 2.0 | 0.7 to 1.4 |
| pair | XINN, XINP and their dummies | 0.5 to 2.0 | 0.7 to 1.4 |
| load | XLOADA, XLOADX and their dummies | 0.5 to 2.0 | 0.7 to 1.4 |
| comparator pfet | XBIAS, XTAIL, XSRC, XHSRC | 0.5 to 2.0 | 0.7 to 1.4 |
| nbias | XND, XNK, XIB, XSD, XSR, XSB and dummies | 0.5 to 2.0 | 0.7 to 1.4 |
| reference pfet | XPD, XPM, XVBP and dummies | 0.5 to 2.0 | 0.7 to 1.4 |

Each family is an Optuna study with the TPE sampler, seeded with 433 plus the family's place in the order, whose first 4 trials are random. Trials are asked 4 at a time and their runs share one pool. The design carried in from the previous family is entered as trial 0. A feasible trial is chosen by its objective, and when no trial is feasible the one with the least total violation is chosen, trial 0 winning a tie.

The objective is the least normalised margin over supply_current, detector_shift, comparator_offset and comparator_delay at tt and ss_cold, with the exploration's margins, the offset through its Pelgrom estimate and 1 pF on OUT. Each constraint is normalised so that a value above 0 makes the trial infeasible (Optuna's `Trial.set_constraint`).

| Constraint | Where | Limit |
|---|---|---|
| supply current | ff_hot, and fs at 85 C and 1.3 V | under 1.5 uA |
| VDD less the comparator's TAIL | every corner of the specification | at least 5 Ut |
| DET and REF above VSS | every corner of the specification | at least 4 Ut |
| yield proxy | ss_1v0, 8 mismatch samples of the margin bench, seeds 1000 to 1007 | mean less 3 sigma of the smaller margin above 0 mV |

The yield proxy takes the smaller of each sample's two decision margins (see Yield below) and enters the constraint as minus the statistic over 10 mV, a scale near the rest gap, so that its violation weighs like the other constraints' fractions. The seeds are fixed, so every trial sees the same draws, and the margin bench runs with its own defaults.

A trial takes 19 runs: the current bench at the six corners and at fs, 85 C, 1.3 V (with tail=1, and probe=1 at tt and ss_cold), the detector bench on the 43.3 MHz carrier and the comparator bench at tt and ss_cold, and the 8 samples of the margin bench. A trial with a failed run is told to Optuna as failed, and the run joins failed.jsonl with its tag. A proxy sample whose figures are missing or garbled, or whose printed margins disagree with the tool's, fails its trial in the same way and joins the list with its tag. The refined design keeps the first cut's predicted gm and ID, which the refinement does not recompute. `--yield-samples` sets the proxy's count, and 0 leaves the proxy out, which only the tests that need a cheap run use.

| Budget | make resize (CI budgets) | Full |
|---|---|---|
| exploration points | 4 | 20 |
| trials for each family | 2 | 12 |
| trials asked at once | 4 | 4 |
| proxy samples for each trial | 8 | 8 |

| Output | Contents |
|---|---|
| build/sizer/refine.db | every trial in Optuna's SQLite storage, one study for each family, with its figures, margins, constraints, clamps and conditions |
| build/sizer/refinement.json | the start point, the choice made in each family and the final figures, margins and misses |
| build/sizer/refined_design.json | the refined design, whose written_by names `wurx resize` and the start point's design file |
| build/sizer/refine/ | one folder for each trial, with its design, netlists and runs |

The output of one `make resize` in the working tree of the yield proxy's commit (build/sizer/, 1694 s with 8 workers and 9,166 s of CPU, on a machine that was also running a sign-off; the gm/ID tables were built already) is below. The proxy held every trial feasible and changed no family's choice from the run before it was added.

    * first cut of 55 groups in 44.3 s, build/sizer/first_cut.json
    point     W     L  bias  load pF  idd nA shift mV  offset band mV delay us   least  binding row
        0  1.18  0.79  0.36    0.333   119.1    11.29   -5.06 to 4.81     4.43   0.129  detector_shift
        1  2.44  1.08  1.21   0.0307   350.1    11.04   -3.26 to 2.71     4.36   0.104  detector_shift  clamped
        2  0.34  1.15  2.96     15.3  1014.2     8.18   -6.65 to 8.10     7.89  -0.349  comparator_offset  clamped
        3  1.70  1.35  2.10     1.35   632.1     9.23   -3.37 to 3.12     2.82  -0.077  detector_shift  clamped
    refine: start point 1, least margin 0.1043 (tt detector_shift), feasible
    refine: follower W 6.6341 L 3.8457 from trial 1, least margin 0.2213 (tt detector_shift)
    refine: pair W 43.0568 L 2.7168 from trial 2, least margin 0.2229 (tt detector_shift)
    refine: load W 2.1979 L 6.5586 from trial 0, least margin 0.2229 (tt detector_shift)
    refine: comparator pfet W 2.32 L 20 from trial 0, least margin 0.2229 (tt detector_shift)
    refine: nbias W 4.2127 L 6.4004 from trial 2, least margin 0.2241 (tt detector_shift)
    refine: reference pfet W 6.838 L 8.8893 from trial 0, least margin 0.2241 (tt detector_shift)
    follower         W 6.6341  L 3.8457  trial 1 of 2, 0 failed, 0 infeasible, least margin 0.2213 (tt detector_shift)
    pair             W 43.0568 L 2.7168  trial 2 of 2, 0 failed, 0 infeasible, least margin 0.2229 (tt detector_shift)
    load             W 2.1979  L 6.5586  trial 0 of 2, 0 failed, 0 infeasible, least margin 0.2229 (tt detector_shift)
    comparator pfet  W 2.32    L 20      trial 0 of 2, 0 failed, 0 infeasible, least margin 0.2229 (tt detector_shift)
    nbias            W 4.2127  L 6.4004  trial 2 of 2, 0 failed, 0 infeasible, least margin 0.2241 (tt detector_shift)
    reference pfet   W 6.838   L 8.8893  trial 0 of 2, 0 failed, 0 infeasible, least margin 0.2241 (tt detector_shift)
    * refined design build/sizer/refined_design.json from point 1, rows at tt and ss_cold, current at ff_hot, fs_hot (fs_hot: fs, 1.3 V, 85 C), headroom at every corner of the specification, yield proxy at ss_1v0 over 8 samples (seeds 1000 to 1007), mean less 3 sigma of the smaller margin above 0 mV, schematic, OUT load 1pF, detector at 43.3 MHz
    row                       value at tt          limit   margin
    supply_current              0.3404 uA    at most 1.5   0.7731
    detector_shift               12.24 mV    at least 10   0.2241
    comparator_offset    -3.21 to 2.71 mV        -6 to 6   0.4654
    comparator_delay             4.615 us     at most 20   0.7692
    yield proxy at ss_1v0: smaller margin mean 5.585 mV, sigma 1.062 mV, mean less 3 sigma 2.399 mV over 8 samples, 8 decided
    misses: none
    * failed runs: none, in build/sizer/failed.jsonl; trials in build/sizer/refine.db
    resize: 1694 s with 8 workers

### Yield

`wurx yield` measures the decision margins of the slice over mismatch samples at one corner. Sample k is one ngspice run of benches/margin.sp with the seed BASE + k (BASE is 1000 unless `--seed` gives another) and the corner's `_mm` section of the kit, so the models are parsed again in every run and every run draws its mismatch anew. The bench holds wurx_reference, wurx_detector and wurx_comparator wired as the slice and prints the figures below.

| Figure | Meaning |
|---|---|
| gap_mv | rest gap REF minus DET, averaged over whole carrier cycles |
| diff_shift_mv | DET minus REF at the end of a 60 mV burst, less its rest value |
| trip_up_mv, trip_down_mv | the comparator's upper and lower trip points, INP minus INN |
| margin_one_mv | diff_shift_mv - gap_mv - trip_up_mv |
| margin_zero_mv | gap_mv + trip_down_mv |
| decided | 1 when both margins are above zero, else 0 |

The bench places the reference, the comparator and the detector in the order of benches/comparator.sp, so one seed draws the same mismatch in both decks, and it keeps 1 pF on OUT. Mismatch is drawn device by device in the order of the netlists, and Magic's extracted netlists list their devices in another order than the schematic ones, so one seed draws another slice on each. After the operating point one transient holds the slice at rest for 10 us and then runs a burst of peak amp (60 mV) on the pattern's scaled carrier of 1.353125 MHz (43.3 MHz / 32), an analytic sine gated by a PWL envelope, with reltol 2e-4 and a maximum step of a tenth of a carrier period (74 ns) over the whole run. gap_mv is REF minus DET averaged over the 8 carrier periods before the burst, and diff_shift_mv is DET minus REF averaged over 8 periods centred 50 us into the burst (the middle of a 100 us bit), less its rest value. DET settles in the burst with a time constant near 5 us, so 50 us is ten of them.

The trip points come from two more transients of the same run, without the carrier, in which INP is DET plus a ramped level while INN stays on REF, so the comparator keeps its load on both nodes. A coarse ramp at 20 V/s over plus and minus 15 mV of INP minus INN, up from the settled low state and back down, finds both trip points to within about 0.4 mV, and a fine ramp at 1 V/s from 1.5 mV below the coarse lower trip point to 1.5 mV above the coarse upper one and back reads INP minus INN where OUT crosses VDD/2. The ramps are solved with gear integration and reltol 1e-3, as benches/comparator.sp solves its sweeps, and the sources are changed with `alter`, because a `reset` would load the models again. A trip point outside the coarse span leaves a measure without its edge, which fails the run. At tt with seed 1 on the schematic the fine ramps read -0.226 and -2.301 mV against -0.240 and -2.294 mV from the stepped sweeps of benches/comparator.sp at the same seed (tests/test_margin_bench.py, build/tests/margin_bench/).

The tool forms both margins and decided again from the first four figures and holds the printed ones to them, the margins within 1e-3 mV and decided exactly. A sample passes when it is decided. A sample fails with a tag when its run fails (the tag read from its log, as under Runs and the failed list), when a figure is missing or garbled (no_output_port) or when the printed margins or decision disagree (margin_disagrees). A failed sample never counts as a pass, so the yield is the decided samples over all samples.

    make yield
    .venv/bin/wurx yield --samples 40 --corner ss_1v0
    .venv/bin/wurx yield --samples 40 --seed 2000 --cell build/extracted/wurx_comparator.spice --cell build/extracted/wurx_reference.spice --cell build/extracted/wurx_detector.spice --folder build/yield_extracted

`make yield` runs 500 samples at ss_1v0 on the netlists that `make extracted` writes into build/extracted/ with `signoff extract`, the netlists that sign-off simulates, and `make yield SAMPLES=40` is the run of CI. Without `--cell` the command simulates the schematic netlists of build/netlist/. `--set NAME=VALUE` overrides a parameter of the bench, `--deck` runs another bench that prints the same figures, and `--workers` sets the runs at once (default the cores, one ngspice thread each).

The command prints the seeds used, a progress line as each run ends, the yield with its 95 % Wilson interval (z = 1.959964), the mean and sample sigma of each margin over the samples that were judged, the five samples with the least smaller margin with their seeds and run folders (the lower seed first on a tie), and the failed runs by tag.

| Output | Contents |
|---|---|
| build/yield/samples.jsonl | one line per sample: index, seed, figures, both margins, decided, tag and run folder |
| build/yield/summary.json | the deck, corner, seeds, parameters and netlists, and every statistic printed |
| build/yield/margins.png | a histogram of both margins, with zero marked |
| build/yield/failed.jsonl | one line per failed sample with its tag, written when one fails |
| build/yield/runs/INDEX_SEED/ | the run folder of each sample |

The exit status is 0 when the yield is at least `--bar` (default 0.95). Below the bar it is 0 only when signoff/pending holds the row project:yield:CORNER, which lists the miss, and 1 otherwise. A listed row with the yield at or above the bar also gives 1, because a row under which nothing fails must be removed. A missing pending list fails before any run.

The tests run the command on tests/cases/margin_standin.sp, a behavioural deck without transistors that draws the figures from the seed and can print a garbled line, leave out a figure, disagree or fail.

The proxy of the committed design on the extracted cells, 40 samples at each corner of the specification with seeds 1000 to 1039, 60 mV peak, is given below (`wurx yield --samples 40 --corner CORNER --workers 6` with the three netlists of build/extracted/, 2026-12-26; ss_1v0 in build/yield_ss_1v0_x/, the others in build/yield_corners/CORNER/). Margins, gap and shift are the mean over the samples with the sample sigma in parentheses, and the trip points are means.

| Corner | Decided | Yield | 95 % interval | margin_one_mv | margin_zero_mv | gap_mv | diff_shift_mv | trip_up_mv | trip_down_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40 of 40 | 1.000 | 0.912 to 1.000 | 5.59 (2.20) | 9.12 (2.12) | 10.03 (2.13) | 16.84 | 1.22 | -0.91 |
| ss_1v0 | 40 of 40 | 1.000 | 0.912 to 1.000 | 5.71 (2.16) | 9.04 (2.08) | 10.02 (2.08) | 16.89 | 1.16 | -0.98 |
| ss_cold | 40 of 40 | 1.000 | 0.912 to 1.000 | 11.04 (2.19) | 6.87 (2.12) | 8.07 (2.08) | 20.06 | 0.95 | -1.20 |
| ff_hot | 25 of 40 | 0.625 | 0.470 to 0.758 | 0.86 (2.08) | 10.72 (2.06) | 11.50 (2.07) | 13.83 | 1.47 | -0.78 |
| sf | 40 of 40 | 1.000 | 0.912 to 1.000 | 5.65 (2.14) | 9.07 (2.06) | 10.00 (2.06) | 16.86 | 1.22 | -0.93 |
| fs | 40 of 40 | 1.000 | 0.912 to 1.000 | 5.67 (2.19) | 9.05 (2.11) | 10.01 (2.12) | 16.86 | 1.18 | -0.96 |

The rest gap spreads with a sigma near 2.1 mV at every corner, from the detector's own mismatch, and the comparator's offset (the mean of both trip points) with about 1.1 mV, so the '1' margin at ff_hot, 0.86 mV on average, leaves 15 of 40 samples undecided, near the 38 % that the design review (R17) estimated. signoff/pending lists it as project:yield:ff_hot. Without mismatch the proxy on the schematic gives the '1' 1.24 mV at ff_hot (gap 11.41 mV, differential shift 14.01 mV, upper trip point 1.35 mV), against the review's 0.66 mV, read at mid-bit of a 100 us burst on the 43.3 MHz carrier, and 6.17 mV at ss_1v0.

`make yield` (500 samples at ss_1v0, seeds 1000 to 1499, extracted cells, build/yield/, 2026-12-26) decided 499 of 500 samples, a yield of 0.998 with a 95 % interval of 0.989 to 1.000. margin_one_mv was 5.92 mV on average with a sigma of 2.40 mV, and margin_zero_mv 8.84 mV with 2.37 mV. The one undecided sample (seed 1358) missed its '1' by 0.91 mV. The run took 2029 s of wall time with 8 workers and 11,208 s of CPU, on a machine that was also running a sign-off, and doc/yield_ss_1v0.png is its histogram as the command wrote it.

One sample of the proxy took 17.5 s of CPU at ss_1v0 on the extracted cells, measured alone with ngspice on one thread, and about 20 s on the schematic netlists. The 40 samples at ss_1v0 took 903 s of CPU, 156 s of wall time with 6 workers.

### Final design

The design signed off in CI is the committed design/wurx_slice.json, whose sizes were set by hand before the sizer existed and which the layouts draw. It differs from the sizer's output for two reasons. The first cut sizes the sinks for an inversion coefficient of 0.03 and the comparator's pair and load from the offset budget alone, which gives other finger counts than the layouts hold (table under First cut). The refined design of `make resize` meets every binding row and constraint of the refinement with a least margin of 0.224, but it keeps the first cut's finger counts, which the layouts do not draw, and its predictions are still the first cut's, so it is not taken. The committed design meets every constraint of the refinement with more margin: in the run of tests/test_refine.py that evaluates it (build/tests/test_benches_judge_the_committed_design/), its least margin at tt and ss_cold was 0.289 (detector_shift at tt, 12.89 mV), the supply current 279.8 nA at tt, 0.434 uA at ff_hot and 0.394 uA at fs, 85 C, 1.3 V, the comparator delay 4.73 us at tt and 7.19 us at ss_cold with 1 pF, and DET 164 mV at ss_cold. Its predictions of gm and ID come from `wurx predict` and are held by `make check-branches`.

### Runs and the failed list

The sizer's runs go through spicelib in a pool of `--workers` threads (default: the cores), one ngspice thread and one run folder a run, and `runs: 7 done, 1 failed, of 60` is printed as each ends. The sign-off options hold (gmin of 1e-10 S). A failed run gets one tag, read from its log and exit status, and the first that applies is taken.

| Tag | Given when |
|---|---|
| timeout | the run's guard (600 s, 1800 s for the detector) stopped ngspice |
| singular_matrix | an analysis failed after a singular matrix that no later stepping recovered |
| no_convergence | any other analysis failed (timestep too small, iteration limit, simulation aborted) |
| no_output_port | a measure failed, or the run ended cleanly without printing every wanted figure |
| sim_error | any other error line (unknown subcircuit or model, syntax, missing include, control-block error) |

ngspice exits with 0 when an analysis of a control block fails, so the tags come from the log. A singular matrix or a failed stepping that a later method recovers is not a failure, because passing benches print such lines. A run that fails without matching a tag stops the sizer before the waiting runs start, with the run folder and the log's last line. tests/test_runs.py holds each tag to a deck of tests/cases/tag_*.sp that makes ngspice fail that way.

### Supply current bench

benches/current.sp wires the three cells as wurx_slice does, with RFIN at 0 V and cload on OUT, and prints idd_ua, the current out of VDD at the operating point, with DET, REF and OUT. With t_charge above 0 it also prints idd_tran_ua, the supply charge of a quiet transient over its length, and with probe=1 (schematic only) the gm/ID of one unit of the comparator's input pair and of its load. At tt on the schematic it read 279.8 nA, 4.1 % above the 268.8 nA that the design file intends for the conducting branches drawn from VDD, and idd_tran_ua over 200 us agreed with idd_ua within 0.0001 % (tests/test_explore.py). Sign-off's supply_current row runs it on the three extracted cells at every corner, at 1.0 and 1.3 V and at -40, 27 and 85 C. In a sign-off run of that row alone (36 runs) it read 0.159 to 0.433 uA, the most at ff_hot, 85 C and 1.3 V, against the row's 1.5 uA and the stretch row's 0.5 uA. The wurx_slice layout does not exist yet, so the top level's wiring is not in that figure.

## Set-up and use

The machine must provide ngspice, Magic, netgen, KLayout, GNU make, patch and PDK_ROOT with sky130A. The project also needs the sign-off command `signoff`, which judges what the project builds and is never edited here. Only its last line SIGNOFF PASS means signed off.

    make          # venv, gm/ID tables, netlists and the layout of every built cell, into build/
    make test     # the same, then the pytest tests, three test files at a time
    make size     # the sizer, into build/sizer/, and the first cut into design/wurx_slice.json
    make resize   # the whole sizer again with the CI budgets, printing every binding row at tt
    make yield    # 500 mismatch samples of the margin bench at ss_1v0 on the extracted cells

The sign-off run on what was built is part of .ci/run, which also runs `make yield SAMPLES=40` and prints signoff/pending. `make help` lists every target with a line each.

The Python dependencies (numpy, scipy, optuna, jinja2, matplotlib, spicelib and pytest) are installed from PyPI into .venv, and hdl21 7.0.0 with sky130-hdl21 7.0.0 into .venv-hdl21, because the generators need their own pinned versions. Every one of them is served there, so none has a stand-in.

### One bench by hand

`wurx sim` runs one deck of benches/ at one corner of the specification, with the cells it is given, and prints the figures that signoff would read.

    .venv/bin/wurx sim benches/comparator.sp --corner ss_cold
    .venv/bin/wurx sim benches/comparator.sp --corner tt --seed 3 --set cload=2p
    signoff extract signoff/wurx_slice.toml wurx_comparator
    signoff extract signoff/wurx_slice.toml wurx_reference
    signoff extract signoff/wurx_slice.toml wurx_detector
    .venv/bin/wurx sim benches/comparator.sp --corner sf --cell build/extracted/wurx_comparator.spice --cell build/extracted/wurx_reference.spice --cell build/extracted/wurx_detector.spice

Without `--cell` the netlists build/netlist/wurx_comparator.spice, build/netlist/wurx_reference.spice and build/netlist/wurx_detector.spice, written from the design file, are simulated. The `signoff extract` lines write the netlists that Magic extracts from the layouts, with their capacitances, which the last line then simulates. `--seed` draws a mismatch sample from the kit's statistical models, and `--set` overrides a parameter of the deck.

Each run goes into build/runs/DECK_CORNER_SEED/ unless `--folder` names another. The folder holds the deck as run (run.sp), the ngspice log (run.log) and conditions.json, which records the deck, the corner with its process, supply, temperature and passives, the seed, every parameter, the ngspice options and each netlist with its source (schematic, extracted with C or extracted with RC). The command prints the netlists' sources and the run folder before the figures, so a figure quoted in a document can name the run that made it.

### Design file and netlists

design/wurx_slice.json holds each cell as a typed-pin netlist (nets with roles, devices with typed pins and sizes), the form described in doc/netlist.rst. Every schematic is written from it: `make netlists` (`wurx netlists`) writes build/netlist/CELL.spice through the hdl21 generators in .venv-hdl21, or through the Jinja2 templates when hdl21 is not installed, and build/report.json names the path that ran. Sign-off holds each layout to these netlists.

    .venv/bin/wurx netlists --path jinja2 --folder build/netlist_jinja2
    .venv/bin/wurx compare build/netlist/wurx_comparator.spice build/netlist_jinja2/wurx_comparator.spice
    .venv/bin/wurx json build/netlist/wurx_comparator.spice --out build/comparator.json

`wurx compare` lists every difference between two netlists, SPICE or JSON, as circuits and exits with 1 when there is one. `wurx spice` writes the plain subcircuits of a design file and `wurx json` reads SPICE back.

### Layout sizes

Each cell is drawn by its Magic script in layout/, and every device size comes from the design file. `make layout` first writes build/layout/CELL_sizes.tcl with `wurx layout-sizes`, one line for each device with its kit model and its W and L in um (the length alone for a res_xhigh_po_0p35 segment), and then runs the script, which writes build/gds/CELL.gds. Each kind of unit device in a script names the devices of the design file that it draws, so a resized design file reaches the layout while placement, patterns and finger counts stay in the script. The script stops without a GDS when the sizes file is missing or garbled, when a named device is not in the design file or has another model, or when the devices of one kind differ in size. A new device or finger count still needs an edit of the script, and LVS holds the result to the schematic. doc/layout.rst lists the kinds.

    .venv/bin/wurx layout-sizes --cell wurx_comparator
    make layout

### Branch currents

`make check-branches` (`wurx check-branches`) runs the operating point of wurx_slice at tt with RFIN quiet and holds every device of the design file to its intended state. Each cell of the design file declares its branches and their intended currents in a table of its own, and each conducting device names its branch. The currents of a branch's devices are summed and held within 10 % of the declared current. A declared branch with no conducting device at the rest point fails, as does a device whose branch its cell does not declare, so deleting a branch's only device fails the check instead of dropping the branch from the report. Devices recorded as off must carry under 0.2 nA, and dummies under 0.01 nA. A device that is in the netlist but not in the design file, or the other way round, fails. The check runs at a gmin of 1e-12 S, because sign-off's 1e-10 S adds about 0.1 nA per volt on every junction, a tenth of the smallest branch. It prints one line for each branch and each off device or dummy, and exits with 1 when any fails.

The check also holds ID and gm of every conducting device within 10 % of the prediction that the design file records for it, reading gm from `@m...[gm]`, and prints one line for each device with both figures. A conducting device without a prediction fails, as does one missing from the operating point, and a second summary line counts the devices. In the run of tests/test_predictions.py (build/tests/predictions/) every one of the 145 conducting devices passed at tt, with ID between -6.9 and +3.7 % and gm between -6.9 and +3.4 % of its prediction.

### Guard ring

`make check-guard-ring` runs the project's KLayout deck layout/rules/guard_ring.lydrc on build/gds/wurx_detector.gds and exits with 1 when a deep n-well of the cell lacks a closed p+ tap ring on VSS of the stated width and clearance. RC extraction and LVS cannot see the ring, so the deck stands beside sign-off. doc/guard_ring.rst gives the rule, and the tests also run the deck on the built wurx_reference.

### gm/ID tables

`make tables` (or `wurx tables`) sweeps nfet_01v8_lvt and pfet_01v8_lvt at the five process corners and writes build/gmid/DEVICE_CORNER.npz, with a plot of gm/ID against current density at tt. The tables are described in doc/gmid.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/wurx/ | the package: ngspice runs at the corners of the specification, reading of figures, the gm/ID tables, the typed-pin netlists and templates/ for the netlist fallback, the layout sizes, and the sizer with its runner |
| design/ | the design file wurx_slice.json |
| generators/ | the hdl21 generators and their requirements |
| benches/ | ngspice testbenches, shared by signoff and the tool |
| layout/ | Magic Tcl scripts, one per cell, a small Tcl library, and rules/ with the project's own KLayout deck for the guard ring |
| signoff/ | the sign-off configuration, the copied limits file and pending |
| doc/ | the design review table, and the descriptions of the gm/ID tables, of the netlist format, of the layout sizes and of the guard-ring deck |
| tests/ | pytest tests, cases/ for inputs written here, fixtures/ for files copied from elsewhere and faults/ for planted patches |
