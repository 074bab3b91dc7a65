Design review findings
======================

The slice plan was reviewed before any design work for ordinary operation, limits and mode changes, and budgets. A second review of the plan followed, also by reading alone. This table holds every finding, the change made for it, and the test or run that covers it. A finding whose part is not built yet names the row of signoff/pending that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R1
     - A carrier read from a point file with linear interpolation keeps about 0.74 of the carrier's mean square at 0.5 ns spacing, and at the default reltol the solver aliases even an analytic carrier, so the 50 mV shift reads 0.5 to 2 times its value.
     - high
     - The carrier is an analytic sine gated by a PWL envelope, with reltol of 2e-4 or less and a maximum step below one carrier period.
     - test_shift_agrees_with_the_fixed_step_sine holds the shift of benches/detector.sp at tt within 3 % of a sine stepped at 0.05 ns (schematic, on a 6 us burst, 9.746 against 9.744 mV). The bench steps at most 0.25 ns, because 0.5 to 2 ns read 3.7 to 5.6 % high on a 3 us burst.
   * - R2
     - 93 pattern runs at 433 MHz take 50 to 65 minutes on eight cores, and a shift read at one instant of DET is off by 8 to 15 % because of the carrier ripple.
     - high
     - The pattern bench runs on a 43.3 MHz carrier, every DET or REF figure averages whole carrier cycles, and the carrier_scaling row holds the scaled shift within 3 % of the 433 MHz shift.
     - The carrier_scaling row runs benches/detector.sp on the extracted cells at every corner (0.33 to 0.40 %), and the deck refuses a window that is not a whole number of cycles of both carriers. make check-carrier is not built yet (project:proof:check_carrier).
   * - R3
     - With good margins all 40 yield samples print decoded = 1, and signoff refuses a sampled row whose samples all print the same.
     - high
     - The pattern bench prints margin_one_mv and margin_zero_mv beside decoded.
     - Not built yet (wurx_slice:spec:pattern_yield).
   * - R4
     - The lvt models are binned in W, so a ratio drawn as a width ratio is off by 20 to 50 % and a gm/ID table at one width mispredicts the others.
     - high
     - Every ratio is a count of identical unit devices. In wurx_comparator the bias diode is 8 pfet units, the tail 32 and the second stage 2 units, and each hysteresis sink is one nfet unit mirrored off a diode of 3 such units. The gm/ID tables carry a W-per-finger axis.
     - The comparator schematic and layout (LVS in signoff). The gm/ID tables hold two or more widths and lengths inside every model bin and interpolate inside one bin (test_lookup_between_table_points_matches_ngspice, test_lookup_stays_inside_its_width_bin).
   * - R5
     - Off pfet_01v8_lvt devices at ff or fs, 85 C and 1.3 V leak 0.3 to 0.6 uA per um at L = 0.35 um, so about 1.8 um of such devices fails the 1.5 uA row.
     - high
     - Every pfet that is off at rest has L of at least 1 um. In wurx_comparator these are the output inverter pfet (L = 1.2 um) and, while OUT is high, the first inverter pfet (L = 1.2 um). The hysteresis switches are nfets.
     - test_off_pfet_leakage_at_ff_hot holds the tables' off-pfet leakage at ff, 85 C and 1.3 V against a separate ngspice run. wurx_reference has no pfet that is off at rest, and its off start-up nfets leak 0.065 nA at ff_hot (README, Reference). The supply_current row runs benches/current.sp on the three extracted cells at every corner, 1.0 and 1.3 V and -40, 27 and 85 C.
   * - R6
     - With VB from two diodes DET sits at 0.40 to 0.45 V at ss, -40 C and 1.0 V, and the comparator's PMOS tail is starved.
     - high
     - The pair's fingers are W = 12 um, L = 5 um, which leaves 120 mV across the tail at ss_cold with the inputs at 0.3 V, and its body is on VDD (see C4). The comparator bench places its inputs around the REF of wurx_detector at rest, from 0.172 V at ss_cold to 0.299 V at ff_hot, and a set vcm places them at the ends of the range.
     - test_tail_keeps_five_thermal_voltages_at_the_top_of_the_input_range (schematic, ss_cold, ss_1v0, sf, fs), and the comparator_delay and comparator_offset rows in signoff. test_common_mode_is_ref_at_the_operating_point holds the bench's common mode to REF at tt within 1 mV.
   * - R7
     - The worst corner is near 0.5 uA, so doubling the reference's output mirror cannot fail the 1.5 uA row.
     - medium
     - The design is never made to draw more current. The mirror_doubled entry that names spec:supply_current will stay listed as a miss, and a second entry runs the branch-current proof.
     - The mirror_doubled_branch fault, which doubles the comparator bias sink of wurx_reference in the design file and is caught by ``make check-branches`` in signoff (the comparator bias sink at +92 % at tt). The mirror_doubled entry, which names spec:supply_current, is listed as a miss (wurx_slice:faults:mirror_doubled).
   * - R8
     - The rms of DET over 200 us scatters by 12.7 %, so a 15 % check fails about a quarter of runs.
     - medium
     - The noise check compares the Welch density with .noise across the band, or the rms over at least 5 ms.
     - Not built yet (project:proof:noise_sizing).
   * - R9
     - The xhigh_po resistor falls by about 13 % at 85 C on top of its low corner, so the reference current rises 1.6 times from tt to ff_hot.
     - medium
     - The current budget uses 1.6 times plus leakage and the mirrors' drain voltages. With the model card's coefficient applied by hand to the first cut, IBIAS spreads from 0.49 of its tt value at ss_cold to 1.74 times at ff_hot, wider than planned, and the reference's own rows take both ends into their bounds.
     - The reference_ibias and reference_sink rows in signoff at every corner and at -40, 27 and 85 C, ``make check-branches`` at tt, and the supply_current row. ngspice leaves the resistor's coefficient out, so that row sees 1.4 and not 1.6 times the tt current at ff_hot.
   * - R10
     - MD's gate sits behind megohms and MR's gate on VB directly, so a 1.3 to 1.0 V step moves DET minus REF by 10.5 mV toward a '1'.
     - medium
     - MR's gate is fed through a resistor and capacitor matched to MD's, and VB is fed by long pfets. In the first cut both gates see 4.16 Mohm, MR's gate has 2 pF to VSS against MD's 2 pF coupling capacitor, and the VB feed is a pfet of L = 8.4 um.
     - Not built yet (wurx_slice:spec:line_step).
   * - R11
     - sky130-hdl21 appears to write the default length for res_xhigh_po_0p35, a scaled exploration point can fall below the smallest model, and the balanced margins are 7.8 to 8.8 mV before half the hysteresis.
     - low
     - The cross-path netlist test compares resistor lengths and multipliers, sizes are clamped and recorded as clamped, and the margin budget uses the lower figures.
     - test_both_paths_keep_lengths_and_multipliers (see N4). The first cut and the exploration record every clamp (tests/test_sizer.py and tests/test_explore.py, with points just past and just inside each clamp). The own row hysteresis_band holds the hysteresis between 1.6 and 3.1 mV at every corner on the extracted comparator, so half of it takes at most half the least '1' margin, and the hysteresis_switch_grounded fault fails it. The margin budget waits for the pattern bench (wurx_slice:spec:pattern_yield).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - S1
     - After a 0.5 V peak carrier at ss, -40 C, DET sits about 385 mV high and only IDET (about 15 nA into 2 pF) discharges it, so DET needs about 50 us to return to REF and the middle of the next '0' reads as '1'.
     - high
     - The detector must bound DET's rise or discharge it faster when DET is far above REF, and the specification's largest RFIN level must be stated. The pattern bench must run at that level at ss_cold. A sense path on each of DET and REF (a copy of MD on VB against a 4.9 nA pfet pull-up, which turns on a drop nfet to VSS once the copy starves) was chosen after a diode nfet to VSS, a bounded switch and diodes from DET to REF all left OUT high for more than 60 us at ss_cold (D1).
     - The strong_carrier_recovery row runs benches/recovery.sp on the extracted reference, detector and comparator at every corner, where OUT fell 1.53 to 5.95 us after the burst against 40 us, and tests/test_recovery_bench.py holds its measure on behavioural stand-ins. The pattern bench at 0.5 V and the sense threshold with mismatch are not run yet (project:case:strong_carrier).
   * - S2
     - The delay bench timed only one edge, so a slow release could pass the 20 us row.
     - medium
     - The comparator bench steps 10 mV beyond the upper trip point from the settled low state and 10 mV beyond the lower trip point from the settled high state, prints delay_rise_us and delay_fall_us, and prints the larger as delay_us. A missing edge voids the run.
     - comparator_delay row in signoff, and tests/test_comparator_bench.py, which holds the bench to a behavioural stand-in with a slower fall and with a slower rise.
   * - S3
     - During a 1 us ramp the pfet gate line draws about 20 nA of charging current, so started can read 1 before the core has settled, and a start-up branch that switches off and never re-arms leaves the core dead.
     - medium
     - started must be 1 only if the current averaged over a window ending 1 ms after the ramp stays above half its operating value, and the bench must show that the operating point is not the zero-current state.
     - benches/startup.sp runs the startup row in signoff on the extracted reference, and tests/test_reference_bench.py holds its measure on behavioural stand-ins (a pulse during the ramp that falls back to zero prints 0, 0.51 of the operating value prints 1, 0.49 prints 0). A start-up that does not act again after a collapse is F3.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R12
     - MD's body is tied to DET, so its gate-body capacitance couples the carrier onto DET and a 0.5 pF hold cut the 50 mV shift at tt to 9.55 mV, under the 10 mV row.
     - high
     - The capacitance on DET, the comparator's input included, stays at 1.5 pF or more. The detector holds 2 pF of MIM on DET and on REF, drawn as two equal 31.5 by 31.5 um capacitors over the pocket.
     - The detector_shift row on the extracted cells (12.54 mV at 1.0 V, 12.57 mV at 1.3 V), and test_shift_against_hand_calculation, with k = 0.8825 including Chold / (Chold + Cgg) (12.94 against 12.70 mV on the schematic). lvs of wurx_detector holds both capacitors' sizes.
   * - R13
     - A recovery bench without the comparator passed at 27.5 us where the slice with the comparator's input capacitance recovered at 40 us and OUT fell at 46.2 us.
     - medium
     - The recovery bench holds the reference, the detector and the comparator, and its figure is the time until OUT falls.
     - benches/recovery.sp, which wires the three cells as the slice does, with 1 pF on OUT, and the strong_carrier_recovery row on the extracted cells.
   * - R14
     - With unequal sinks a 1.3 to 1.0 V step brought DET minus REF within 1 to 2 sigma of the upper trip point at ss_cold.
     - high
     - Both sinks carry the same current (3 units each on NBIAS) and r is the ratio of MR's fingers to MD's (4 to 3). DET and REF get equal holds, and in the layout the sinks share one common-centroid row and the two p-wells of the pocket hold ten fingers each, so both nodes see the same well junction to VDD.
     - ``make check-branches`` holds both sinks to 25 nA at tt, and lvs of wurx_detector holds the unit counts. The extracted netlist gives DET 56.3 fF and REF 59.8 fF of wiring towards VDD. The line_step row is not built yet (wurx_slice:spec:line_step).
   * - R15
     - ngspice applies no temperature coefficient to the kit's xhigh_po resistor, so sign-off sees about 0.68 of the tt reference current at ss_cold instead of about 0.58, and 1.4 times instead of 1.6 at ff_hot.
     - medium
     - The reference's bounds and the current budget use the model card's coefficient by hand, and an own study scales every xhigh_po length by that coefficient at -40 and 85 C.
     - The study in the README's Reference section, with every xhigh_po length scaled at -40 and 85 C. Five of 40 mismatch samples at ss_cold then take more than 20 us (project:case:delay_mismatch_cold). The test of ngspice's resistance against the coefficient stays an expected failure (project:reference:resistor_tc).
   * - R16
     - At rest some devices carry picoamperes (a switch that is off, the output inverters) and dummies none, so a relative 10 % check of every device cannot pass.
     - medium
     - The design file records each device's rest state (conducting, off or dummy) and each conducting device's branch and intended branch current. Branches are held within 10 %, off devices under 0.2 nA and dummies under 0.01 nA.
     - ``make check-branches`` and tests/test_branches.py, with a branch just past 10 % high and low, an off device and a dummy just over their bounds, and a device missing from either side. Each cell declares its branches in the design file, so a declared branch with no conducting device fails on its own line (test_slice_without_its_ref_pull_up_fails_that_branch, which deletes XUR). ``make check-branches`` also holds ID and gm of each of the 145 conducting devices within 10 % of the prediction that ``wurx predict`` wrote from the gm/ID tables, and tests/test_predictions.py runs that proof (every device passed at tt).

Findings of the comparator work
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - C1
     - ngspice's DC sweep through the hysteresis window jumps between the stable and the unstable equilibrium of the comparator, so a .dc sweep up and down gave trip points at the wrong fold or in the middle branch.
     - medium
     - The trip points come from a stepped sweep run as a transient, with levels held until the output has settled, and from a separate slow ramp. Both start outside the window, where the state is unique.
     - test_offset_by_stepped_sweep_and_by_ramp_agree, five mismatch samples at tt.
   * - C2
     - A hysteresis current made by 16 series pfet units on the common bias gate latched into a second, nearly dead state, because the lower devices of the stack had their sources near the output node and were off.
     - medium
     - Each hysteresis sink is one nfet unit mirrored off a diode of identical units, switched by an nfet.
     - test_offset_by_stepped_sweep_and_by_ramp_agree. With the stack, a signoff sim of the comparator bench at tt and 1.0 V had shown stepped and ramp offsets up to 0.56 mV apart in 40 mismatch samples.
   * - C3
     - The trapezoidal method rang on OUT with 1 pF, and a ringing edge was read as a fall right after a rise.
     - low
     - The comparator bench runs with method=gear.
     - comparator_offset row in signoff, which ran all 80 samples to a value once the change was made.
   * - C4
     - With the pair's body at its source and the inputs at 0.15 V, the pair's source-drain voltage was 11 mV at fs and 21 mV at ff_hot, so the pair sat in triode and the schematic's offset moved to 9.4 mV and 7.2 mV.
     - high
     - The pair's body is on VDD. The body effect raises the source-gate voltage most where the tail node is low, at the fast corners, and the load fingers are wide (W = 3.75 um, L = 3.5 um) so the diode node sits low. The pair then keeps 161 mV at fs and 274 mV at ff_hot with the inputs at 0.15 V.
     - test_pair_stays_saturated_at_the_bottom_of_the_input_range and test_bench_at_the_bottom_of_the_input_range (schematic).
   * - C5
     - With one sink node shared by both hysteresis switches, both switches conducted while OUT crossed mid-rail, joined X to A, and held the comparator in a stable middle state with OUT near 0.4 V at ff_hot with the inputs at 0.15 V. It was seen in a trial with load fingers of W = 15 um, L = 1 um.
     - high
     - Each side has its own sink, so no path joins A to X.
     - test_bench_at_the_bottom_of_the_input_range at ff_hot (schematic).
   * - C6
     - With the second-stage nfet drawn as one load finger and fed by one unit of 3.125 nA, the extracted cell's rising edge took 16.5 us at ss_cold, because its gate loaded X and its unit charged Y slowly through the wiring. With the reference's current at ss_cold, about 60 % of its typical value, the edge would pass 20 us.
     - high
     - The second stage is 2 units into a short nfet (W = 4.8 um, L = 1.2 um), whose width puts its balance close to the load's diode voltage, and the second stage and the inverters are placed between the load and the pmos rows, so Y stays short. The extracted rising edge is then 10.4 us at sf and 15.6 us at ss_cold with a 15 nA bias (wurx sim on the extracted netlist).
     - comparator_delay_rise row in signoff, on the reference's bias and the detector's REF (13.88 us at ss_cold).

Findings of the gm/ID table work
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - G1
     - At ff and ss the kit's corner sets shift parameters bin by bin, and a current jumps by up to 14 % at a bin edge (nfet at L = 0.18 and 0.25 um, pfet at W = 0.55 and 1 um). A table with one width per bin, interpolated across bins, was off by 4 to 6 % between bins even at tt.
     - high
     - Every W and L bin holds two or more table points of its own, clear of the edges it shares, and a lookup interpolates only among the points of its own bin.
     - test_lookup_between_table_points_matches_ngspice (near_edges, at ff and 85 C), test_lookup_stays_inside_its_width_bin and test_every_bin_holds_two_points_clear_of_its_edges.
   * - G2
     - A width exactly on a bin edge is taken by ngspice from either bin, depending on whether it is written as a literal or as a parameter, and at ff the two bins of a 1 um pfet differ by 7 % in leakage.
     - medium
     - Unit fingers are drawn clear of bin edges. The table widths are such widths.
     - test_off_pfet_leakage_at_ff_hot at W = 1 um, a listed miss (project:gmid:leakage_bin_edge).
   * - G3
     - The sign-off options set gmin to 1e-10 S, which ngspice places across every junction, so a reverse-biased junction adds about 0.1 nA per volt to a supply current that a bench reads.
     - medium
     - The tables hold the device's own drain current, and the leakage check reads the source current. The current bench must count this term when it is built.
     - Not built yet (project:bench:current).

Findings of the netlist and generator work
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - N1
     - The dataset card's own schema example pins VIN and VSS, which its list of nets leaves out, so a reader that checks connections refuses it.
     - low
     - The reader parses a primitive entry by entry first, and the connection check is a second step that lists each pin on an undeclared net. The design file must pass both.
     - test_card_example_reads_as_a_primitive.
   * - N2
     - hdl21 writes an x ahead of every instance name, so XBIAS1 of the design became xXBIAS1, and a bench or test that probes a device vector (@m.xdut.xbias1...) found no such device in the hdl21 netlist.
     - medium
     - The generator hands hdl21 each name without its leading X and the reader turns hdl21's x back into X, so both paths give ngspice the design's instance names.
     - test_rest_states_of_the_comparator, which probes every device of the hdl21 netlist, and the tests of both paths.
   * - N3
     - The kit's MOSFET subcircuits default ad, as, pd and ps to 0, so the hand-written comparator schematic was simulated without junction capacitance, while hdl21 writes the area and perimeter expressions of the kit's schematic symbols.
     - low
     - Both paths write nf and the same junction expressions on every MOSFET, so schematic runs agree between paths and come closer to the extracted cell.
     - test_both_paths_simulate_alike. The comparator's schematic tests pass on the new netlist.
   * - N4
     - The plan reports that sky130-hdl21 7.0.0 writes the default length for res_xhigh_po_0p35. With the kit's own module and parameter class, as the generator uses them, the length given was written.
     - low
     - None needed. The comparison of both paths keeps every resistor length and multiplier.
     - test_both_paths_keep_lengths_and_multipliers.

Findings of the first cut of the reference and detector
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - F1
     - The hand value of 1.86 Mohm gave 29.6 nA at tt and 1.2 V instead of 25 nA, because nfet_01v8_lvt in weak inversion gains about 12 % of current from 0.3 to 0.8 V of drain voltage at every length from 4.2 to 20 um, so an uncascoded core acts as K near 4.6. A cascode on the degenerated side restored 25 nA but held the core in a second state near 0.8 nA after a 1 ms ramp at ss_cold.
     - medium
     - The core stays uncascoded with 2.08 Mohm (six segments of 47 um). Only the comparator's bias sink is cascoded.
     - test_reference_current_lies_in_the_planned_range at every corner, which also holds every output within 10 % of the core current.
   * - F2
     - L = 4 um, the plan's length for MD and the VB feed, lies on a model bin edge of both devices.
     - low
     - Lengths near 4 um are drawn at 4.2 um, and the VB feed at 8.4 um, which also halves the mirror's error with drain voltage.
     - The table widths and lengths of doc/gmid.rst, which keep clear of bin edges.
   * - F3
     - Sign-off's gmin of 1e-10 S places about 0.1 nA on every junction, which seeds a collapsed core and restarts it within 437 us at every corner. With a gmin of 1e-15 S the start-up did not act again within 5 ms at tt, ss_1v0 and ss_cold, and the rise of its node points to about 0.25 s at ss, 27 C and about a minute at ss, -40 C. A start-up that draws under 2 nA at ff, 85 C has little current to re-arm with when cold.
     - medium
     - None yet. Three start-up variants were tried in characterisation runs outside the committed tests: a pfet pull-up, rejected without simulation because its leakage against the nfet pull-down changes about a thousand times between fs and sf at 85 C; the pull-up of 20 off nfet units against 2 pull-down units with 0.2 pF, which is kept; and the same with the capacitor cut to 3 by 3 um, which lost the start from a 1 ms ramp at ss_cold. Every ramp from 1 us to 1 ms starts the kept design at every corner, with either gmin.
     - project:case:startup_rearm, with the figures above.
   * - F4
     - With gmin at 1e-10 S the transient at tt and sf, 1.0 V, -40 C settles away from the operating point (DET at 0.115 V against 0.164 V), because about 0.15 nA leaves each node of the megohm gate-bias chains. With a gmin of 1e-12 S both agree within 0.5 mV.
     - medium
     - The slice's transient benches (line step, pattern, recovery) must check their settled DET against the operating point.
     - benches/recovery.sp prints DET at the operating point and settled before the burst, and voids the run when they differ by more than 2 mV. They agreed within 3 uV at every corner on the extracted cells. The comparator bench prints cm_drift_mv, REF's largest departure from its operating point over the coarse search, at most 0.07 mV on the extracted cells with the earlier stepped coarse sweep. benches/detector.sp prints DET at the operating point beside DET at the end of a 500 us quiet run and takes each shift less the quiet run's change, and on the extracted cells both agree within 0.02 mV at every corner. In a plain deck at ss_cold in which gmin stepping failed and source stepping found the operating point, the quiet transient fell from 164.3 to 105.1 mV, so a bench must check its own settling. The line step and pattern benches are not built yet (project:bench:line_step, project:bench:pattern).

Findings of the detector layout
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Change
     - Covered by
   * - D1
     - Without a discharge path OUT fell 86.0 us after a 100 us burst of 0.5 V peak at ss_cold (43.8 us at tt, 25.7 us at ff_hot). DET rests at 158 mV at ss_cold and 279 mV at ff_hot while the nfet threshold moves the other way, so any device gated by DET and referred to VSS changes by about three decades between those corners. A diode nfet of W = 1 um, L = 4 um from each node to VSS gave 70.6 us at ss_cold and cut the 50 mV shift by 11.9 % at ff_hot, the same of W = 4 um, L = 0.5 um gave 62.8 us and cut the 60 mV shift by 35 % at ff_hot, a switch gated by DET over two sink units gave 77.1 us, and nfet diodes from DET to REF gave 79.9 to 83.9 us, because they need DET minus REF near the threshold.
     - high
     - The sense path of the README's Detector section, whose turn-on is set by a copy of MD against VB and so follows MD's Vgs. Limiting its drop current to 6 sink units cut the undershoot but gave 30.7 us at ss_cold, so the drop is not limited.
     - The strong_carrier_recovery row (benches/recovery.sp) on the extracted cells, and characterisation runs outside the committed benches for the rejected paths. Mismatch of the sense threshold and the pattern bench at 0.5 V are not run yet (project:case:strong_carrier).

Third review, of the built cells
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R17
     - At ff_hot the rest gap REF minus DET is 11.41 mV, because the threshold n Ut ln (4/3) grows with temperature, while the shift of a 60 mV burst falls to 14.76 mV. With the upper trip point at 1.33 mV a '1' clears it by about 0.66 mV without mismatch, and the detector's own mismatch (MD, MR, their sinks and the sense pull-ups) spreads the rest gap with a sigma near 1.9 mV, so about 38 % of parts would miss a 60 mV '1' at 85 C. No row saw it, because pattern_corners runs without mismatch and pattern_yield at ss_1v0 only.
     - high
     - The yield proxy (benches/margin.sp and `wurx yield`) draws the mismatch of the whole slice in one sample and runs at every corner. The threshold ratio and the areas of MR, the sinks and the pull-ups are re-centred in the design-repair work, which the proxy measures. The refinement of `wurx resize` holds the proxy at ss_1v0 as a constraint.
     - The proxy at every corner on the extracted cells, 40 samples each (README, Yield). Without mismatch the proxy gives the '1' a margin of 1.24 mV at ff_hot on the schematic (gap 11.41 mV, differential shift 14.01 mV, upper trip point 1.35 mV). With mismatch the yield at ff_hot is 0.625 (25 of 40, margin_one 0.86 mV mean, 2.08 mV sigma), listed as project:yield:ff_hot, and 1.000 at ss_1v0 with a rest-gap sigma of 2.08 mV. CI runs 40 samples at ss_1v0.
   * - R18
     - In the ff_hot burst REF rose by 1.05 mV while DET rose by 14.66 mV, because DET couples into VB through the sense copies, whose body is on DET, and VB reaches MR's gate through its ladder. The shift that the comparator sees is about 7 % below the detector bench's shift_mv.
     - medium
     - Every margin uses the differential shift, DET minus REF less its rest value, which the margin bench prints as diff_shift_mv. No filter is added on VB, because the matched ladders carry VB to both gates alike.
     - benches/margin.sp, and tests/test_margin_bench.py, which holds the proxy's '1' margin at tt with seed 1 against the least DET minus REF overdrive of a direct transient of one '1' bit and one '0' bit at the same seed within 1 mV (10.733 against 10.740 mV at 60 mV peak, and -1.609 against -1.607 mV at 30 mV, where OUT stayed low), and the differential shift on the scaled carrier against the same burst at 43.3 MHz within 3 %.
