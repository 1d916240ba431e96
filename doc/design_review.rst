CLARE design review
===================

The plan was read by reviewers who had only the requirements and the plan. They worked concrete
cases through it by hand and reported the faults they could show. A second reading of the plan
and the specification added the cases C1 to C4, a review of the design as landed added
R10 to R14, and a second review of the signed-off design added R15 to R27, each with a case
it ran on copies of the CI run folders. Each row gives the failing case, its severity,
the fix that went into the design (or the reason for none) and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The reset switches pull both sense outputs low while strobe is low. A NAND SR latch
       forces both of its outputs high on 0/0, so every decision is lost when strobe falls and
       47.5 kOhm reads code 0 instead of 3.
     - serious
     - NOR SR latch, which holds on 0/0. The ports table gives the strobe width and the
       capture window.
     - comp_decision reads t 100 ns after strobe falls at +5 mV and -5 mV and prints
       hold_errors (row decision_hold). The planted fault nand_sr_latch swaps the latch in the
       schematic and in the layout and must fail that row. The channel bench captures after strobe has fallen (function_tt).
   * - R2
     - The shunt drains sit at X, about 1.4 V above the copies under their cascodes. Output
       conductance takes 3 % to 6 % off the copies, the gain falls towards 7.5 and CMRR is
       near 56 dB.
     - serious
     - Each shunt has its own cascode on the copies' bias line vcn, and the fold mirror's
       input and output work at equal VSD.
     - ia_step prints copy_ratio at 0.5 V and 1.4 V input common mode at every corner (row
       ia_copy_ratio). ia_cmrr runs 30 fixed-seed samples (row ia_cmrr).
   * - R3
     - A switched tail runs the comparator's input pair at 1.7 V to 2.1 V of overdrive, the
       integration gain falls to 0.6 to 0.8 and the latch pair's offset reaches the input
       nearly undivided.
     - serious
     - PMOS current-source tail mirrored from pbias (10 uA, now 7.1 uA) in series with the strobe switch.
     - comp_offset prints integration_gain at the T1, T4 and T7 common modes in a nominal run
       (row comp_integration_gain), and the offset over 30 samples at every corner.
   * - R4
     - At vdd = 3.6 V the rail-to-rail HV devices see up to 3.6 V against the 3.3 V gate
       rating, and ngspice reports nothing.
     - serious, partly fixed
     - The specification requires 3.6 V, so the excess stays. Rail-to-rail devices use
       L = 0.6 um (NMOS) and 0.5 um (PMOS) or longer.
     - ``make stress`` prints the largest \|VGS\|, \|VGD\| and \|VDS\| of every HV device over a
       whole channel measurement at ff_cold and at slow, -20 C, 3.6 V. 188 of 271 devices
       exceed 3.3 V, up to 4.06 V, every one of them in the comparators and the level
       shifters. The datasheet lists each.
   * - R5
     - At slow process, -20 C, vdd = 3.6 V and vdd_d = 1.08 V the level shifter's pull-down
       has about 0.25 V of overdrive against a PMOS with 2.8 V, a crossing that no corner
       reaches.
     - serious
     - The shifter is sized at that crossing with current-limited pull-ups.
     - The lvlup bench runs at ss_cold with vdd raised to 3.6 V (row lvlup_crossing) from both
       power-up states. ``make crossings`` runs it with the other blocks' shortest benches at
       the crossings of the ranges (datasheet, Crossings).
   * - R6
     - About 280 runs at the plan's first run times take 88 minutes on 2 cores, and a
       free-running 50 MHz clock through d_cosim costs minutes a run.
     - serious (CI aim)
     - A CPU ceiling for each bench. The channel runs from its operating point with clk only
       for the capture cycles, and the offset search runs inside one ngspice run.
     - Each channel log ends with ngspice's "Total analysis time". The README records the
       time of the whole CI run.
   * - R7
     - The kickback residue differs between taps and between normal and test mode, by 3 mV
       to 6 mV at T1.
     - minor
     - The model carries the residue of each mode's bus source, from a block simulation of
       the bank with the real taps and the shared bus. comp_offset uses each tap's own
       network at T1, T4 and T7.
     - The model bench finds the trip points of all seven comparators through the IA and
       through 1 kOhm plus the gate (row model_trip_agreement, 1.8 mV to 3.0 mV in
       clare-ci-4 on the switched tail, 0.60 mV to 0.61 mV in clare-ci-5 on the unswitched
       one, 0.60 mV in clare-ci-6 with every analog block extracted). The residues of the two modes differed by up to 13.5 mV on the switched tail
       (run records-2026-12-24-b182495) and by under 0.2 mV on the unswitched one (run
       records-2026-12-24-71c892d).
   * - R8
     - A single bubble can move the Gray-decoded code by more than one (1110111 decodes to 0).
     - minor
     - Three-input majority bubble correction ahead of the Gray stage.
     - enc_sim checks all 128 inputs against a reference model, with every single bubble
       within one code of each clean code next to it (rows encoder_bench_failures and
       encoder_bench_checks). The planted fault vote_lost_term drops one term of the vote
       and is caught.
   * - R9
     - The supply row cannot see the encoder's current, since d_cosim draws none.
     - minor
     - An estimate from the kit's Liberty, printed beside supply.idd_ua as an estimate.
     - enc_flow prints idd_d_est_ua from OpenSTA's report_power on the routed encoder with
       the typical Liberty and clk at 50 MHz, and the README and datasheet give it beside
       supply.idd_ua as an estimate.
   * - C1
     - The taps scale with vref but the signal 8 Vin does not, so vref 3 % low (1.164 V) at
       92.5 kOhm leaves 34 mV to T7 instead of 60 mV. Every bench used exactly 1.2 V.
     - serious
     - vref gets a tolerance of 1 % over supply and temperature in the datasheet, and its
       8 mV goes into the error budget (50 mV in all against 60 mV). The datasheet states
       that a change of vref moves the taps by a share of it and the signal by all of it.
     - The channel bench runs every code centre at vref = 1.188 V and 1.212 V at every corner
       (row codes_vref). A tt run at vref = 1.164 V and 92.5 kOhm confirmed the case: amp was
       0.422 V against T7 at 0.388 V, still code 6 with nominal devices but 34 mV from the
       boundary.
   * - C2
     - comp_offset measured only at 0.76 V. At T7 (0.40 V) the input pair of a PMOS-input
       latch can leave saturation before regeneration, the integration gain collapses and
       sigma can pass at mid-scale while comparator 7 misses.
     - serious
     - The input pair drives the NMOS latch directly, with no PMOS latch stacked under it, so
       the sense nodes regenerate near VTn and the pair stays in saturation at T7.
     - comp_offset prints vos_t1_mv, vos_t4_mv and vos_t7_mv, each held to 10 mV sigma over
       30 samples at every corner (rows latch_offset_t1, latch_offset_t4, latch_offset_t7).
       vos_mv is the offset at the tap with the largest sigma.
   * - C3
     - The offset and decision-time rows must hold on the extracted layout, but they are
       judged in a configuration of kind models, where the schematic passes them whatever
       the layout does.
     - serious
     - The drawn comparator bank and ladder will get a configuration of kind analog with DRC,
       LVS and extraction, which judges latch offset and decision time.
     - signoff/clare_core.toml (kind analog) holds the drawn comparator, ladder and level
       shifter to zero DRC errors, an LVS match and decision_time on the extracted bench, and
       clare.toml simulates their extracted netlists in every row.
   * - C4
     - With the settled value taken at 10 us, settle_us can never exceed 10 us, and a 3.2 us
       time constant passes while missing the requirement.
     - serious
     - ia_step runs to the end of phase one and takes the final value at 21 us.
     - ia_step (row ia_settling).
   * - R10
     - The model row compared only test-mode trip points, which bypass the amplifier. With
       one RG unit left out (gain 7.0) comparator 7 trips at 114 kOhm while the atest search
       still finds 0.400 V.
     - serious
     - The model bench finds the trip points of all seven comparators in both modes, and the
       model prints its trip points against the ideal code boundaries, which a planted
       circuit fault must move.
     - The model bench at every corner (rows model_trip_agreement and
       model_trip_boundaries), and the planted fault rg_unit_missing, which leaves one RG
       unit out and is caught by model_trip_boundaries while the agreement row still holds.
   * - R11
     - A bus trunk beside the strobe trunk couples about 12 fF, which moved every trip point
       by 12.7 mV at tt in comp_offset.
     - serious
     - The floorplan shields the bus trunk with vss on both sides and runs strobe and
       strobe_b as a pair at the far side of the comparator. The floorplan's extracted
       capacitances replace the estimates in clare_channel.sp.
     - ``make coupling`` (bus to strobe and strobe_b under 0.02 fF) and ``make
       coupling_shift``: trip points of comparators 1 and 7 equal with and without the
       capacitors between nets, at the 0.1 mV resolution of the search.
   * - R12
     - With atest left at 0.3 V and test_en falling 1 us before the strobe, the bus has not
       recovered and 47.5 kOhm reads code 4.
     - minor
     - The ports table requires test_en low for 3 us at least before the strobe edge.
     - channel at 47.5 kOhm with atest at 0.3 V and test_en falling as phase one starts
       (row test_recovery), code 3 at every corner.
   * - R13
     - The model bench cannot fit its CPU ceiling if it reruns mismatch.
     - minor
     - The model bench takes only nominal parameters. The sigma parameters and the long
       records come from ``make records``.
     - The model bench's ngspice CPU time at ss_cold, printed by the bench, and ``make
       records`` for the sigmas and the long records (datasheet, Model).
   * - R14
     - The installed kit's MOS mismatch parameters are older than the kit's current ones.
     - minor (margin)
     - The offsets are run once with the newer parameters set over the installed ones, and
       the datasheet states the margin.
     - ``make kit_margin`` at tt and ff_cold (commit 338f241, extracted): comparator 6.77 mV to
       6.85 mV sigma against 10 mV, amplifier output offset 7.0 mV sigma against its 12 mV
       project row (datasheet, Margin against a kit update).
   * - R15
     - The code rows can pass without a decision. The channel bench set no start state for
       the hold latches, and with the strobe held low tt 120 kOhm read 7 and ff_cold 5 kOhm
       read 0, both with code_err 0.
     - serious
     - Every hold latch starts opposite to its decision (channel_fixture.inc), and the bench
       reads d1 to d7 before the strobe, while it is high and after it. A code counts only
       where every decision changed during the strobe and was held.
     - The code rows. With the strobe held low every code row fails (all 25 points at tt,
       one centre and test_recovery at each other corner, a scratch copy of the bench). The
       planted fault strobe_swapped swaps strobe_hv and strobe_hv_b at the bank and fails
       function_tt, though every code it reads is right.
   * - R16
     - The comparator's common node had no level between strobes. In the channel's start
       state the integration gain at T1, ss_hot, was 3.10 against 4.
     - serious
     - The tail switch is gone. The tail runs into the pair all the time and the reset
       switches hold the sense nodes at vss between strobes, so common idles at its operating
       level (7.3 uA more a comparator). A keep-alive current under a switched tail was tried
       and left the gain at 3.80 at ff_cold (doc/failures.md). comp_offset and comp_decision
       start from the channel's operating point with a throw-away strobe first. The new
       netlist was reviewed before it was drawn (table below).
     - comp_integration_gain at every corner in that state (6.03 to 7.44 extracted), the
       offset rows (3.90 mV to 4.11 mV sigma), ``make crossings``.
   * - R17
     - The pair's n-well on common had a junction to the substrate that the extraction does
       not give, worth 4 ns of decision time at ss_hot.
     - serious
     - The pair's body is on vdd and the pair sits in the supply's well, so the junction is on
       the supply. signoff's extraction gives no well junction and refuses the kit's ddnwpsub
       in a project-made netlist, so keeping the well on common would have needed a capacitor
       stand-in.
     - decision_time and the offset rows on the new layout, which has no well on a signal net.
   * - R18
     - Decision time was timed on comparator 4 only, with overdrive from the ideal tap.
     - serious
     - comp_decision bisects the trip points of comparators 1, 4 and 7 in the bank to 0.1 mV,
       then times each at 5 mV either side of its own trip. t_decide_ns is the slowest of six.
     - decision_time: 10.17 ns at ss_hot (comparator 4, bus below its trip), hold_errors 0.
   * - R19
     - The sense nodes were not routed as mirror images (7.36 against 7.06 fF), which gave
       -1.05 mV of systematic offset between stiff sources at tt.
     - medium
     - Metal3 sense bars of equal length over every pair gate, both latch crossings on Metal2
       with their gate contacts alike, the pair in the wide vdd well so that no inp finger is
       outermost, and two trims measured on the extraction: 7.966 and 7.947 fF, 0.345 and
       0.352 fF to rst, 1.447 fF each to common.
     - The project row comp_balance (0.5 mV) in signoff/clare_core.toml: 0.05 mV to 0.15 mV.
   * - R20
     - Nothing bounded the systematic offset, and the layout fault tested only connectivity.
     - medium
     - The row of R19 with a planted matching fault.
     - sense_p_stub adds 0.91 fF of Metal2 to sense_p and fails comp_balance (2.25 mV to
       2.80 mV). latch_own_drain is still caught by LVS.
   * - R21
     - No planted fault could move the model's agreement figure.
     - medium
     - amp_gain_sign makes the model's amplifier output rise with the input. The first
       fault, the test-mode residue with the wrong sign, moved the trips by 18.6 mV on the
       switched-tail comparator but by under 1 mV on R16's unswitched tail, and CI's faults
       check found it uncaught; at 12 mV the row sees only the ladder's ratios, vref and
       the gain.
     - model_trip_agreement fails with it: 18.6 mV at tt (scratch run of the model bench),
       the edge of the transistor search's widest window, with the model's normal-mode
       trips at -10 mV to -100 mV of input; the faults check of CI runs it at every corner.
   * - R22
     - The flow's derate figure was a constant.
     - medium
     - timing.tcl applies the derate, writes the SDC after it, and the figure is the smallest
       margin of the early and late factors read back from that file, on cells and nets. The
       underated slacks are printed beside the derated ones, each log names its Liberty, and
       slew, capacitance and fanout violators are a figure.
     - encoder_derate and the project row encoder_electrical; tests of flow/figures.py with
       early and late swapped.
   * - R23
     - The supply row left out the encoder.
     - medium
     - The supply bench runs the routed encoder on the kit's standard-cell SPICE with its SPEF
       wire capacitance. clk runs for 50 cycles around capture, and the clocked cycles' own
       current is added for the rest of the measurement, because a clock over all 40 us would
       take hours (on the pending list). d1 to d7 carry the encoder's pin loads.
     - supply_current: 101.0 uA at tt (87.0 uA with clk only around capture, 14.3 uA for the
       encoder while clocked).
   * - R24
     - The encoder's check count did not prove 128 inputs, and multi-bubble inputs were
       compared with nothing.
     - low
     - enc_sim counts only comparisons of the encoder's outputs, prints the distinct inputs
       (128), and compares every code and tdo sequence with a table that logic/encoder_table.py
       writes from the Gray code's definition.
     - enc_sim: failures 0, checks 1935, inputs 128 (project row encoder_bench_inputs);
       vote_lost_term still fails it.
   * - R25
     - The kit-rule script measured a parallel run one edge fragment at a time.
     - low
     - The run is the length of the wide line's outline that each neighbouring polygon faces.
     - The via-pad case in the tests of layout/rules.py; ``make rules`` on every drawn cell.
   * - R26
     - The floorplan is never checked by signoff.
     - low
     - Not fixed yet. The amplifier and the test mux are drawn now (layout/clare_amp.py) and
       signed off in clare_core.toml, but the floorplan places only the comparators over the
       ladder, so the channel's macro with its own configuration is still to be drawn.
     - DRC and LVS of that macro, when it exists.
   * - R27
     - ``make demo`` failed on a fresh clone.
     - medium
     - demo depends on the layout, and .ci/run runs ``make demo`` on its fresh clone before
       ``make check``.
     - .ci/run, with an empty HOME.

Review of the comparator's idle state
-------------------------------------

The unswitched tail and the pair's body on vdd were reviewed before they were drawn, from the
specification and the new netlist alone, with the reviewer's own fixture and simulations.

.. list-table::
   :header-rows: 1
   :widths: 30 9 30 30

   * - finding
     - severity
     - response
     - covered by
   * - Seven comparators strobed together kick a shared source. With 40 kOhm and 100 fF on
       the shared input the bank's T7 trip moved by -26 mV, and a bus 5 mV below T7 was
       decided wrongly.
     - serious in that fixture
     - The channel already has what the fix asks for: C_bus (2.9 pF of MIM) on the bus and
       0.43 pF on each tap. Trip points are judged in the bank of seven, in the channel.
     - The model bench's trip points in the whole channel, both modes (model_trip_agreement),
       and the code rows.
   * - Both detectors can trip on the metastable plateau, and t glitches for about 1 ns at
       1 uV of input (ss, 85 C).
     - low
     - Not changed. capture samples t 40 ns or more after the strobe edge (ports table), long
       after any such glitch.
     - The channel's decision reads while the strobe is high and after it.
   * - The integration gain in the comments (7.5 to 8.4) is higher than the reviewer's 6.1 to
       7.4 by another method, and the offset sigma is 4.3 mV rather than 3.4 mV.
     - low
     - The comments and the datasheet give comp_offset's extracted figures (6.03 to 7.44, and
       3.90 mV to 4.11 mV sigma).
     - comp_integration_gain and the offset rows.
   * - The cell needs a strobe at vdd level.
     - low
     - It is driven by clare_lvlup, and the datasheet's ports table says so.
     - lvlup_delay.
