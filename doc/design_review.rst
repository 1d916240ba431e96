CLARE design review
===================

The plan was read by reviewers who had only the requirements and the plan. They worked concrete
cases through it by hand and reported the faults they could show. A second reading of the plan
and the specification added the cases C1 to C4, and a review of the design as landed added
R10 to R14. Each row gives the failing case, its severity,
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
       clare-ci-4). The residues of the two modes differ by up to 13.5 mV (run
       records-2026-12-24-b182495).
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
     - ``make kit_margin`` at tt and ff_cold: comparator 5.4 mV to 5.6 mV sigma against 10 mV,
       amplifier output offset 22.4 mV sigma against its 20 mV budget (datasheet, Margin
       against a kit update).
