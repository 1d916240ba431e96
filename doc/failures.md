# Design failures

Each entry is a failure met while building CLARE, with its cause and the fix that went in.

## Amplifier

**Copy ratio 0.5 % low.** The first shunts and copies had about 0.17 V on their drains under the vcn cascodes, at the edge of saturation, so the copies lost 0.5 % against their shunts. The shunts and copies became w = 64 um, l = 6 um under w = 64 um, l = 2 um cascodes, which leaves about 0.2 V, and the copy ratio is now within 0.1 % at every corner (ia_step).

**Output offset of 31 mV sigma.** The first sizes gave an IA output offset of 31 mV sigma over 30 draws at tt, against the 20 mV that the mismatch budget allows. Longer shunts and copies (l = 6 um), long simple sinks (w = 8 um, l = 16 um) and l = 6 um X sources took it to 12.7 mV. That figure came from a scratch bench and is not a row yet.

**Gain falls below 0.4 V at the output.** At 0.32 V the small-signal gain drops to 7.70 (ss_hot) to 7.94, because the copies' cascodes run out of headroom. The lowest trip point is 0.40 V, where the gain still holds within 0.5 %, so no code depends on it. Going lower would cost copy ratio, so the output range is stated as 0.4 V to 2.2 V.

## Comparator and level shifter

**Stacked PMOS latch at T7.** With the planned PMOS latch under the input pair, the pair's drains had to reach about 1.4 V before regeneration. At the T7 common mode (0.40 V) the pair went into triode and both sense nodes rose together to 0.8 V. The pair now drives an NMOS latch directly, and winner detectors follow the sense nodes.

**Strobe switch above the current source.** The source's gate charge pushed pbias up and the tail never conducted. The switch now sits below the source.

**pbias kick.** With the switch below the source, the swing of the tail drain still pulled the shared pbias down by 0.1 V, which multiplied the tail current about five times. A local MOS capacitor on pbias in each comparator holds the kick near 15 mV.

**Timestep failures at ff_cold.** ngspice stopped with "timestep too small" at pbias in 1 to 2 of 30 ff_cold samples, first with a MIM decoupling capacitor and then with the MOS one under gear integration. The MOS capacitor with trapezoidal integration in comp_offset ran 120 samples with no failure.

**Offset that depended on the stored decision.** The hold latch's gates sat directly on the sense nodes and loaded them differently with each stored state. The detectors now buffer the latch from the sense nodes.

**False offset from kickback.** With only the comparator under test on the bus, comp_offset showed 12 mV to 15 mV of offset. The other comparators' inputs now sit on the bus too, so it gets seven kicks as in the channel.

**Stand-ins for the other comparators.** Simplified stand-ins with their pair drains grounded shifted the trip point by 1 mV to 3 mV. Each stand-in keeps its latch, detectors and wire loads, which agrees with six real comparators within 0.4 mV (one seed).

**Search window too short.** An 8 ns decision window moved trip points by 0.1 mV to 0.3 mV at the ss corners. The window is 11 ns.

**Slow operating points.** Each cold operating point of comp_offset took hundreds of Newton iterations. `.nodeset` on every node with a known reset value cut that, and `.ic` sets the hold latch's start, which `.nodeset` did not hold.

**Level shifter too slow.** The falling edge took 6.2 ns at ss_hot and strobe_b lagged strobe by 2 ns. A stronger input inverter, smaller buffer loads, 0.5/1 loads with 8 um pull-downs, and out_b taken from out brought it to 3.3 ns.

**Integration gain caught on the tail spike.** Taking the regeneration onset at half slope caught the tail's charge spike and gave 2.7 at ff_cold. The onset is now where the sense nodes' common mode reaches 80 % of its peak.

**Floating common node.** While strobe is low the pair's common node (sources and n-well) has no defined level. It sits at 0.67 V in comp_offset, where a `.nodeset` starts it, and near 0 V in the channel, where the 1 TOhm shunts pull it down. Between the two, the nominal trip points move by 1.5 mV to 3.7 mV (10 samples at tt and ff_cold, schematic). A reset NMOS from common to vss was tried and gave -9 mV to -12 mV of systematic offset at T1 and T4 (tt and ff_cold, schematic), because the pair then turns on from cut-off and kicks the tap and the bus differently. It was not kept. The difference stays in the budget for the comparator's systematic offset, and the model takes its comparator offsets from the same kind of bench as the trip points it is compared with.

## Comparator and level shifter layout

**Pair drains unequal.** The first comparator layout drew the ABBA pair as one four-finger device with shared diffusion. sense_p then took both end drains (2.72 um²) and sense_n the middle one (1.52 um²), and strobe_b crossed only sense_p on its way to its riser. The extracted comparator made no decision at -5 mV overdrive in comp_decision at ss_hot and tt. The pair is now two two-finger halves in the order A-B, dummy, B-A, so each sense node has two end drains and the same neighbours, and strobe_b comes down as a tee with a riser on each side.

**Pair body on the wrong net.** The schematic ties the pair's bulk to common, but the first layout put the pair in the vdd well, and LVS reported common's two bodies unmatched. The pair now sits in an n-well of its own on common with its own tie.

**Latch neighbours.** The lower latch cross wire carried about 0.27 fF more to vss than the upper one. Both wires now keep 0.5 um to their vss neighbours, and the two sense nodes differ by 0.30 fF of extracted wiring instead of 0.72 fF.

**Port labels.** The layout script's label helper passed `datatype` to gdstk.Label, which takes `texttype`, so `make layout` stopped at the first label.

**pSD spacing in the level shifter.** The pSD areas of the pre-driver PMOS and the out PMOS were 0.21 um apart against 0.31 um (pSD.b). The output buffers moved 0.1 um.

**Decision time judged on an undrawn shifter.** comp_decision drives the bank through clare_lvlup, so the decision_time row of the drawn core stayed a schematic figure while the shifter had no layout. The shifter is drawn now, and the row runs with every block of the bench extracted.

**Latch fault that no longer reached the simulation.** Once clare_comp was simulated from its extracted layout, the NAND-latch fault still patched only the schematic. LVS stopped matching, the extracted netlist lost its net names, and comp_decision's `.ic` on the latch failed, which is a crash and not a catch. The patch now puts the same slip into the layout script too (NMOS in series and PMOS in parallel in each latch half), so the faulted cell passes DRC and LVS and is simulated. comp_decision then found no edge to time on a latch that had already lost its state, which voided the run. It now times the decision only where the power-up state held, and hold_errors reports the loss (2 at tt with the fault, 0 without).

**Hold state lost at ss_cold.** With the extracted comparator and the shifter still on its schematic, comp_decision at ss_cold lost the hold latch's power-up state before the strobe in one of its two runs and found no decision. With the extracted shifter the same bench held it at every corner. The bench starts from an operating point that converges only through ngspice's transient fallback, so the latch's initial state is sensitive to the shifter's start.

**Wide-line spacing in the kit's deck.** The kit's DRC deck measures the wide-line spaces (M1.e, Mn.e, Mn.f, TM2.bR) with shielding, so a wide line's own edge hides its neighbour and two wide lines too close pass. A run of the kit's deck on two 0.5 um Metal1 lines 0.2 um apart over 5 um reported only the wide-to-narrow pair. layout/rules.py measures without shielding and has a test for that case.

**Integration gain at the fast, hot, low-supply crossing.** `make crossings` on the extracted comparator gave an integration gain of 3.88 at fast process, 85 C and vdd 2.7 V, against the row's 4, while the offset sigma there was 3.56 mV over 30 samples against 10 mV. The gain is about gm/ID of the pair times the latch's threshold, and both are lowest there. A pair twice as wide (16 um, four fingers a device) raised the gain to 5.7 to 6.0 on the schematic, but it needed a new layout and moved the nominal trip point at T4 by 9 mV in comp_offset, so it was not kept. The tails now run at 7.1 uA instead of 10 uA. They are ten w = 2 um, l = 2 um units against the amplifier's pbias diode, which became w = 2.8 um, so the drawn comparator did not change. The pair moves from gm/ID 11.3 to 12.9, and a scratch run of comp_offset at the crossing gave 4.21 to 4.78, while the decision time at ss_hot grew from 7.75 ns to 9.18 ns (comp_decision, against 20 ns). `make crossings` was run again on the new bias.

**Hold latch lost before the strobe at -20 C.** After the tails moved to 7.1 uA, comp_decision at the slow, -20 C crossing with bcs resistors and capacitors found no operating point with the hold latch's initial state forced, fell back to a transient one, and t4 lost that state before the strobe (hold_errors 1). It is the near-singular matrix of the idle tail nodes at -20 C that the channel bench met earlier. `rshunt=1e12` in comp_decision and in the decision record gave hold_errors 0 there and at ss_cold, with decision times of 9.29 ns to 9.75 ns.

## Whole channel

**Operating point at -20 C.** At ss_cold 21 of the 24 channel runs found no operating point and ngspice fell back to a transient one, and one more failed outright ("timestep too small"). The idle tail nodes of the seven comparators sit near 0 V with leakage of order 1e-24 A at -20 C, so the matrix is nearly singular. `rshunt=1e12` in the channel and supply benches (under 4 pA a node) fixed every run.

## Model and its bench

**Offsets against a stiff bus ran out of their window.** The first comparator block simulation held only the bus input on a stiff source and left the tap on the ladder. Every comparator then tripped more than 12.8 mV above its tap, because the pair's common node kicks the tap up through its 20 kOhm to 70 kOhm while the stiff bus does not move. The offsets are now taken between stiff sources on both inputs (0.5 mV to 1.3 mV), and the kickback of the real tap and the shared bus goes into the residue of each mode.

**Model bench over its CPU ceiling.** With each transistor trip point bisected over 12.8 mV in 5 steps, the bench took 132 s of ngspice CPU at tt against 120 s, at about 1.3 s a decision in the whole channel, a quarter of it in the operating point. The operating points now start from .nodeset files that one run writes for both modes, and the searches take 3 steps over 4.8 mV around the model, with a wider search only for a trip in the outer steps. It takes 93.8 s to 104.5 s in CI (clare-ci-4).

**Gear stalled on ibias at ff_cold.** One test-mode step stopped with "timestep too small" at 0.83 ns, before the strobe, on the node ibias. Trapezoidal integration passed the same step. The model's decks now use trapezoidal integration and run a stalled step again with Gear.

**Operating point lost under the RG fault.** With one RG unit left out, one shared-bus run of the comparator deck found no operating point. The .nodeset file held both ends of the 1 mOhm links that switch each comparator between its stiff sources and the shared bus at different voltages. That deck's nodesets now cover only nodes inside the cells, and each attempt starts with no finished time, so a run that produced nothing can never reuse the last one's.

**Chance of a wrong code stuck at 2e-9.** The first integration over the amplifier's offset stopped at 6 sigma and took one minus the chance of a right code, which left a floor near 2e-9 at 120 kOhm. The wrong side is now summed directly and the integration runs to 10 sigma.

## Logic and co-simulation

**Comparisons inside `.control`.** `>` and `=` in a `let` are read as output redirection ("ambiguous output redirect"). The benches use `gt` and `eq`.

**Icarus 13 and `$isunknown`.** `$isunknown({a, b})` returned 1 for fully known values, so a reset check failed falsely. The checks test `^{...} === 1'bx`, or one signal at a time.

**Reset that never fired.** A testbench that declared `logic rst_n = 0` gave no negative edge, so the asynchronous reset never ran. rst_n is driven to 0 inside an initial block, which makes the x-to-0 edge.

**Unknowns hidden by d_cosim.** Through the bridges an encoder with no reset still reads 0 V, not an undefined level. Reset unknowns are therefore checked in Icarus, not in the channel bench.

**Floorplan too small for the grid.** The encoder's first floorplan, a 30 um core, stopped the flow at the power grid (PDN-0185), because the grid's TopMetal straps do not fit under about 54 um. The core is 60 um square.

## Benches and tools

**Channel over its CPU ceiling.** With the extracted comparator the channel bench took 18.7 s to 20.5 s of analysis at tt against its 20 s ceiling, most of it in model evaluation at 3,371 time points, two thirds of them forced by the 5 ns step. A 50 ns largest step lets the settling phase take longer steps and brought it to 8.7 s to 11.8 s with amp_v unchanged to 0.01 mV. The same change to the supply bench stopped on its timestep during the supply ramp, so that bench keeps its 10 ns step (46 s at tt against 60 s).

**No analysis time from `rusage totaltime`.** In decks with the encoder's d_cosim instance, `rusage totaltime` printed nothing. The channel and supply benches use `rusage all`, which prints "Total analysis time (seconds)" in the log.

**Saves lost after `reset`.** A `reset` in `.control` clears the save list, so the device currents of a second run were missing. Each run in ia_step names its saves again after its reset.

**Mismatch parameters of a kit update.** With the newer sg13_hv mismatch parameters one ff_cold comparator sample stopped on its timestep at pbias. `reltol=1e-4` in the margin configuration fixed it, and the other samples' trip points did not change.

**Scratch runs on the wrong kit.** ngspice started without `PDK=ihp-sg13g2` reads the OSDI paths of the default kit from `.spiceinit`. Scratch scripts export it.

**Decision record voided at -1 mV.** The first decision-time record lost its whole run when comparator 4 decided against a -1 mV overdrive, because signoff voids a run whose measure fails while other lines use it. The record lists that measure in may_fail and writes the wrong decision as an outcome.
