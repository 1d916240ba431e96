# Design failures

Each entry is a failure met while building CLARE, with its cause and the fix that went in.

## Amplifier

**Copy ratio 0.5 % low.** The first shunts and copies had about 0.17 V on their drains under the vcn cascodes, at the edge of saturation, so the copies lost 0.5 % against their shunts. The shunts and copies became w = 64 um, l = 6 um under w = 64 um, l = 2 um cascodes, which leaves about 0.2 V, and the copy ratio was then within 0.1 % at every corner (ia_step). The offset resize below moved it to 0.44 % at worst.

**Output offset of 31 mV sigma.** The first sizes gave an IA output offset of 31 mV sigma over 30 draws at tt, against the 20 mV that the mismatch budget allows. Longer shunts and copies (l = 6 um), long simple sinks (w = 8 um, l = 16 um) and l = 6 um X sources took it to 12.7 mV. That figure came from a scratch bench and is not a row yet.

**Gain falls below 0.4 V at the output.** At 0.32 V the small-signal gain drops to 7.70 (ss_hot) to 7.94, because the copies' cascodes run out of headroom. The lowest trip point is 0.40 V, where the gain still holds within 0.5 %, so no code depends on it. Going lower would cost copy ratio, so the output range is stated as 0.4 V to 2.2 V.

**Output offset of 15 mV to 17 mV sigma, mostly from the shunts and copies.** With the sizes above, ia_offset gave 14.8 mV to 17.1 mV sigma over the corners and 22.4 mV at tt with the kit's newer mismatch parameters (make kit_margin). `make ia_breakdown` runs ia_offset at tt on copies of the cell that leave one device group's mismatch on and give every other device mm_ok=0. On the old sizes (run records-2026-12-24-14d522b) it gave these shares of the variance:

| group | sigma, installed kit | share | sigma, newer parameters | share |
|---|---|---|---|---|
| shunts and copies, with their cascodes | 11.11 mV | 54 % | 14.28 mV | 41 % |
| followers | 4.46 mV | 9 % | 7.68 mV | 12 % |
| fold mirror | 4.37 mV | 8 % | 7.84 mV | 12 % |
| sinks and their master | 3.90 mV | 7 % | 5.05 mV | 5 % |
| X sources | 3.86 mV | 7 % | 6.78 mV | 9 % |
| R1 and RG | 0.61 mV | 0.2 % | 0.61 mV | 0.1 % |
| bias mirrors | 0.03 mV | 0 % | 0.03 mV | 0 % |
| whole cell | 15.12 mV | | 22.40 mV | |

The groups' variances add up to 84 % and 79 % of the whole cell's, which is within the scatter of 30 samples. The shunts and copies ran at gm/ID 13 to 15, where a few tenths of a millivolt of VT mismatch is already 0.5 % of their current, and RG turns 24 nA of copy error into 5 mV. The current sources have to be made longer rather than wider, because in strong inversion their current mismatch falls with L and hardly with W. The newer parameters almost double the PMOS VT coefficient, so the followers, X sources and fold mirror have to shrink too.

**Shunts of l = 24 um slowed the settling.** The first resize made the shunts and copies w = 64 um, l = 24 um (gm/ID 7 to 9), the fold mirror w = 24 um, l = 12 um under a vcp diode of w = 1 um, l = 6 um, the sinks two units of w = 8 um, l = 32 um, the X sources seven units of the ibias master at w = 8 um, l = 12 um, and the followers w = 96 um, l = 3 um, with a w = 1 um vcn diode to lift the shunts' drains. Offset sigma fell to 6.58 mV to 7.29 mV (ss_cold) and 10.2 mV with the newer parameters, and gain, copy ratio (0.9964), phase margin (78.9 deg) and CMRR (80.7 dB) held, but settling at ss_hot grew from 2.64 us to 3.35 us. Putting one group back at a time at ss_hot showed that the shunts alone did it (2.67 us with the old ones), through their gate capacitance on Y. The shunt length trades offset (ss_cold, 30 samples) against settling (ss_hot): 7.29 mV and 3.35 us at w = 64 um, l = 24 um, 7.70 mV and 3.03 us at w = 48 um, l = 20 um, 8.25 mV and 2.93 us at w = 64 um, l = 16 um. They are now w = 48 um, l = 20 um. Followers of w = 120 um, l = 4 um then took the offset from 7.70 mV to 7.38 mV and the phase margin from 78.9 deg to 69.9 deg, and they were kept. These were scratch runs of signoff sim on the working copy before commit 44d6cfa.

**Resized amplifier.** At commit 44d6cfa, with the large devices split into fingers (ng) for a common-centroid layout, ia_offset gives 5.54 mV to 6.17 mV sigma (ss_cold) over 30 samples and 5.24 mV to 5.91 mV over 100, and 8.71 mV at tt with the newer parameters (7.94 mV to 8.00 mV over 100 samples at tt and ff_cold). The mean offset is 2.0 mV to 3.5 mV, of which 1.7 mV is there with no mismatch at all. The fingers changed the draws that the devices get (the ss_cold samples correlate only 0.36 with those before), so the 30-sample sigma there moved from 7.38 mV to 6.17 mV with the same seeds. A 30-sample sigma is only good to about 13 %. Gain is 7.972 to 8.002, settling 3.00 us at ss_hot, copy ratio 0.9958 at worst, phase margin 70.2 deg at ss_cold and CMRR 78.9 dB (tt, worst of 30). At the crossings of records/crossings.toml the gain is 7.972 to 7.995, settling 2.80 us and the copy ratio 0.9956. At full scale the n-side shunt and its copy sit up to 0.03 V inside triode (ff_cold, 0.4 V input), and the copy cascode keeps 0.03 V above saturation at 0.4 V output (ss_hot), so the 0.4 V floor of the output now binds the shunts as well as the cascodes. The breakdown of the new sizes is in records/ia_breakdown.csv. The shunts and copies still lead with 34 % of the variance, then the followers (16 %), X sources (13 %) and sinks (12 %), and with the newer parameters the followers (20 %) come close to the shunts (24 %). In an operating point at tt the amplifier draws 28.8 uA from vdd, 0.6 uA more than before.

**Copy currents read by device name.** ia_step read the copy ratio, and ia_loop compared its open loop's operating point with the closed cell, from the drain currents of named devices (`@n.xdut.xcore.xmcp...[ids]`). Once the amplifier is simulated from its extraction those names are gone, because signoff renumbers extracted devices. The amplifier is now drawn as clare_ia_core, with the shunt and copy sources on ports of their own and the follower loops open between Y and G, and clare_ia adds the Metal4 straps that close them. ia_step returns the four sources to ground through 0 V sources that read the currents, and ia_loop compares the shunt gates and the output of the open cell with those of the plain clare_ia (0.00028 to 0.00043 ppm at tt on the extraction, commit 6f90987).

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

**Floating common node.** While strobe is low the pair's common node (sources and n-well) has no defined level. It sits at 0.67 V in comp_offset, where a `.nodeset` starts it, and near 0 V in the channel, where the 1 TOhm shunts pull it down. Between the two, the nominal trip points move by 1.5 mV to 3.7 mV (10 samples at tt and ff_cold, schematic). A reset NMOS from common to vss was tried and gave -9 mV to -12 mV of systematic offset at T1 and T4 (tt and ff_cold, schematic), because the pair then turns on from cut-off and kicks the tap and the bus differently. It was not kept. The comparator now has no tail switch at all (the next two entries).

**Keep-alive current under a switched tail.** A small PMOS from pbias into common gave common an idle level near one VSG above the higher input, but the integration gain fell to 3.80 to 4.31 at ff_cold with 0.71 uA and 4.01 to 4.67 with 0.09 uA, against 4.70 to 5.40 with the floating node (comp_offset in the channel's start state, schematic, nominal). While strobe is low the tail source has no path, its drain sits at vdd, and at the strobe its charge (about 25 fF over 1.8 V) lifts common 0.2 V above its operating level, so the pair integrates at a high current and low gm/ID. The keep-alive only moves the start point, not the spike. The tail switch is gone instead: the tail runs into the pair all the time, and the reset switches hold the sense nodes at vss between strobes. The gain is now 7.5 to 8.5 on the schematic and 6.03 to 7.44 extracted, the same with and without a throw-away strobe, for 7.3 uA more a comparator between strobes.

**Floating common node after a strobe.** With the switched tail, common sat at 0.025 V at the operating point, 1.25 V 40 ns after a strobe and 0.99 V 4 us later (tt, schematic), so every figure depended on how long ago the last strobe was. With the unswitched tail it holds 1.456 V at T4, tt.

**Pair well on common.** The pair's own n-well on common carried a junction to the substrate that Magic's extraction does not give, and signoff refuses the kit's ddnwpsub in a project-made extracted netlist ("ddnwpsub is not defined"; with the subcircuit copied in, "douter is no kit device, resistor or capacitor"). The pair's body is now on vdd and the pair sits in the supply's well, so the junction is on the supply. At T1, ss_cold, 2.7 V common is at 2.15 V, which leaves the tail source 0.51 V. With the unswitched tail, a ddnwpsub of the old well's size on common had changed the gain only from 7.23 to 7.98 to 7.22 to 7.31 (tt, schematic).

**Long steps across the idle gap.** With a 20 ns largest step to cross comp_offset's 3 us idle gap cheaply, the extracted comparator's decision was not monotonic in its input, and the bisection returned 2.0 mV and -2.3 mV at neighbouring taps (tt). With 0.1 ns steps it tripped at 0.375 mV at all three. A pulse source with a fixed count now puts a breakpoint every 0.5 ns for 12 ns from the measured strobe edge, which matches a run with 0.125 ns breakpoints and reltol 1e-4.

**Timestep stall after the throw-away strobe.** 2 of 30 ff_cold samples of comp_offset (extracted) stopped with "Timestep too small" at pbias just after the throw-away strobe fell, with trapezoidal and with Gear integration. reltol=1e-4 ran both. With it, tt sample 26 still stopped at pbias 12 ns in, during a T4 search. Gear, xmu=0.4 and trtol=1 each ran that sample, but xmu stopped sample 10 instead. The amplifier's 1 pF on pbias, added to the bench as the channel has it, ran both samples but stopped 3 of 30 tt samples and 6 of 30 ff_cold samples in a CI run, so it was taken out again. The bench now uses trtol=1, which had run 4 samples at each corner without a stall when CI was started on it.

**A decision read only after the strobe misses a swapped strobe.** With strobe_hv and strobe_hv_b swapped at the bank, the comparators are reset while strobe is high and decide within a few ns of its fall. Read only after the strobe, 120 kOhm at tt still read code 7 with code_err 0. The channel bench now reads every decision before the strobe, while it is still high, and after it.

**A post script that exits is a crash, not a catch.** signoff treats a post script's non-zero exit as a run that can't run, and a planted fault is caught only when an item goes from pass to fail. On a decision that was not proven, channel_code.py prints the reason and no code_err, which fails the row. An unreadable log still exits non-zero.

**Throw-away strobe kicked the bus.** In comp_decision with the switched tail, the seven comparators left the bus 24 mV off after the throw-away strobe, recovering through the amplifier's 205 kOhm (0.5 mV at 2 us). The measured strobe comes 4 us after it, and the bench prints the bus error at the measured strobe (5 uV at ss_hot with the unswitched tail).

**Stop and resume inside one transient.** One comp_decision transient that stopped after each strobe to move the bus either stalled at pbias or took a 0.44 us step in which a hold latch flipped without a strobe. Every bisection step is a fresh run, 150 s to 200 s of CPU a corner.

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

**Magic hung on a poly short.** A latch gate contact 0.17 um from the reset's gate poly (under the 0.18 um Gat.b space) merged sense_p with rst, and Magic's ext2spice ran for over 15 minutes without end inside `signoff run --only drc,lvs`.

**Sense nodes unbalanced.** The signed-off layout had 7.36 against 7.06 fF on sense_p and sense_n and -0.9 to -1.05 mV of offset between stiff sources at tt (comp_balance on commit 846bcc1). Metal3 bars of equal length over every pair gate and both latch crossings on Metal2 brought the totals to 7.56 and 7.58 fF but left rst 0.03 fF apart (0.375 mV), and a Metal3 crossing of sense_p had picked up q through sidewall coupling 2 um away. Moving the reset up 0.2 um, a wider sense_p pad under it and a 0.5 um run-on of the sense_p bar over the outer dummies give 7.966 and 7.947 fF, 0.345 and 0.352 fF to rst and 1.447 fF each to common, and 0.05 mV to 0.15 mV between stiff sources.

## Whole channel

**Operating point at -20 C.** At ss_cold 21 of the 24 channel runs found no operating point and ngspice fell back to a transient one, and one more failed outright ("timestep too small"). The idle tail nodes of the seven comparators sit near 0 V with leakage of order 1e-24 A at -20 C, so the matrix is nearly singular. `rshunt=1e12` in the channel and supply benches (under 4 pA a node) fixed every run.

## Model and its bench

**Offsets against a stiff bus ran out of their window.** The first comparator block simulation held only the bus input on a stiff source and left the tap on the ladder. Every comparator then tripped more than 12.8 mV above its tap, because the pair's common node kicks the tap up through its 20 kOhm to 70 kOhm while the stiff bus does not move. The offsets are now taken between stiff sources on both inputs (0.5 mV to 1.3 mV), and the kickback of the real tap and the shared bus goes into the residue of each mode.

**Model bench over its CPU ceiling.** With each transistor trip point bisected over 12.8 mV in 5 steps, the bench took 132 s of ngspice CPU at tt against 120 s, at about 1.3 s a decision in the whole channel, a quarter of it in the operating point. The operating points now start from .nodeset files that one run writes for both modes, and the searches take 3 steps over 4.8 mV around the model, with a wider search only for a trip in the outer steps. It took 93.8 s to 104.5 s in CI on the switched-tail comparator (clare-ci-4), 203 s to 217 s on the unswitched one (clare-ci-5), and 94.4 s to 102.2 s in clare-ci-6 with the amplifier and the mux extracted, and 73.7 s to 80.4 s one corner at a time with no other simulation running (records-2026-12-24-338f241). The bench's search did not change between clare-ci-5 and clare-ci-6, and the whole CI run took 2192 s against 5013 s, so the load on the machine accounts for at least part of the difference; no run has separated it from the change of the amplifier's view.

**Gear stalled on ibias at ff_cold.** One test-mode step stopped with "timestep too small" at 0.83 ns, before the strobe, on the node ibias. Trapezoidal integration passed the same step. The model's decks now use trapezoidal integration and run a stalled step again with Gear.

**Operating point lost under the RG fault.** With one RG unit left out, one shared-bus run of the comparator deck found no operating point. The .nodeset file held both ends of the 1 mOhm links that switch each comparator between its stiff sources and the shared bus at different voltages. That deck's nodesets now cover only nodes inside the cells, and each attempt starts with no finished time, so a run that produced nothing can never reuse the last one's.

**Chance of a wrong code stuck at 2e-9.** The first integration over the amplifier's offset stopped at 6 sigma and took one minus the chance of a right code, which left a floor near 2e-9 at 120 kOhm. The wrong side is now summed directly and the integration runs to 10 sigma.

## Logic and co-simulation

**Comparisons inside `.control`.** `>` and `=` in a `let` are read as output redirection ("ambiguous output redirect"). The benches use `gt` and `eq`.

**Icarus 13 and `$isunknown`.** `$isunknown({a, b})` returned 1 for fully known values, so a reset check failed falsely. The checks test `^{...} === 1'bx`, or one signal at a time.

**Reset that never fired.** A testbench that declared `logic rst_n = 0` gave no negative edge, so the asynchronous reset never ran. rst_n is driven to 0 inside an initial block, which makes the x-to-0 edge.

**Unknowns hidden by d_cosim.** Through the bridges an encoder with no reset still reads 0 V, not an undefined level. Reset unknowns are therefore checked in Icarus, not in the channel bench.

**Floorplan too small for the grid.** The encoder's first floorplan, a 30 um core, stopped the flow at the power grid (PDN-0185), because the grid's TopMetal straps do not fit under about 54 um. The core is 60 um square.

**Gray decode of multi-bubble inputs.** A table made from the count of high decisions disagreed with the RTL on 58 of the 60 inputs that keep two or more bubbles after the vote, and the RTL was first changed to count. That leaves out the Gray stage that the specification asks for, so the RTL was put back, and the table now reads each Gray bit from the thermometer edges of its runs (T1 and not T3 or T5 and not T7, T2 and not T6, T4) before decoding to binary. It is written from the Gray code's definition, not from the RTL.

**write_sdc folds equal derates.** OpenSTA writes one `set_timing_derate -early 0.9500` line without a type when cell and net derates are equal, and splits them only where they differ. The flow's figure parser reads a line without a type as cells and nets, and takes a missing split as 1.0.

**sta crashed counting fanout violators.** `sta::max_fanout_violation_count` crashed OpenSTA on the routed encoder. The violators are counted from report_check_types in the timing log.

**Kit-rule script blind to pads.** A 0.5 x 5 um Metal2 line beside a 0.2 um line 0.26 um away with via pads every 0.9 um reaching to 0.215 um was never reported, because no single edge fragment ran over 1 um. The run is now the length of the wide line's outline that each neighbouring polygon faces within the search distance.

## Benches and tools

**Channel over its CPU ceiling.** With the extracted comparator the channel bench took 18.7 s to 20.5 s of analysis at tt against its 20 s ceiling, most of it in model evaluation at 3,371 time points, two thirds of them forced by the 5 ns step. A 50 ns largest step lets the settling phase take longer steps and brought it to 8.7 s to 11.8 s with amp_v unchanged to 0.01 mV. The same change to the supply bench stopped on its timestep during the supply ramp, so that bench keeps its 10 ns step (46 s at tt against 60 s).

**No analysis time from `rusage totaltime`.** In decks with the encoder's d_cosim instance, `rusage totaltime` printed nothing. The channel and supply benches use `rusage all`, which prints "Total analysis time (seconds)" in the log.

**Saves lost after `reset`.** A `reset` in `.control` clears the save list, so the device currents of a second run were missing. Each run in ia_step names its saves again after its reset.

**Mismatch parameters of a kit update.** With the newer sg13_hv mismatch parameters one ff_cold comparator sample stopped on its timestep at pbias. `reltol=1e-4` in the margin configuration fixed it, and the other samples' trip points did not change.

**Scratch runs on the wrong kit.** ngspice started without `PDK=ihp-sg13g2` reads the OSDI paths of the default kit from `.spiceinit`. Scratch scripts export it.

**Decision record voided at -1 mV.** The first decision-time record lost its whole run when comparator 4 decided against a -1 mV overdrive, because signoff voids a run whose measure fails while other lines use it. The record lists that measure in may_fail and writes the wrong decision as an outcome.

**Encoder as transistors in the supply bench.** With the routed encoder on the kit's standard cells and clk at 50 MHz over the whole 40 us measurement, each cycle cost about 75 accepted and 30 rejected time points at about 15 ms an iteration, 363 s for 50 cycles, so one tt run would take 4 to 6 hours. clk now runs for 50 cycles around capture, and the clocked cycles' own current over the idle encoder is added for the rest of the measurement (pending list). Gear integration stopped 1.5 us into the supply ramp where the hold latches snap to their power-up state, so the bench uses trapezoidal steps at reltol 1e-4. With the switched-tail comparator the same bench also stopped at 2.4 us on vref, with Gear and with gmin raised; with the unswitched tail it runs through (549 s of analysis at tt).

**Channel time under load.** One channel run at tt took 24 s to 38 s of analysis time for 3,261 to 4,228 iterations with seven other runs on the machine, against 9.8 s for 4,189 iterations on a quiet machine. The channel's ceiling of 20 s holds only when it has a core to itself.


**comp_decision stopped at pbias.** On the unswitched tail, the ff_cold run of comp_decision in CI stopped on its timestep at pbias ("timestep too small") as comparator 4 decided on the throw-away strobe, so its trip search read no level and decision_hold failed at that corner (and so did the nand_sr_latch fault, which needs the row to pass without it). With trtol=1 alone the tt and ff_cold runs still stopped at pbias on a latch's decision. With reltol=1e-4 as well, as comp_offset has, the four corners ran through, at 400 s to 450 s of CPU each against 220 s to 260 s (scratch runs of CI's decks at commit 17b3a90).

**A model fault that no longer moved the model.** The planted slip that took the test-mode residue with the wrong sign moved the model's trips by 18.6 mV on the switched-tail comparator, but the unswitched tail leaves residues of 0.4 mV at most, so the slip moved them by under 1 mV and model_trip_agreement (12 mV) passed with it in CI. At 12 mV the row sees only the ladder's ratios, vref and the amplifier's gain; the planted slip is now the gain's sign (amp_gain_sign), which gave 18.6 mV at tt, the transistor search's widest window, in a scratch run.

**Decision record started in the answer at 100 mV.** The throw-away strobe put the tap under test 50 mV to the far side of the bus, so at an overdrive of 100 mV the bus still lay 50 mV on the measured side and the latch held the answer before the measured strobe. The record stopped with "t4 lost its start state". The tap now sits 50 mV beyond the overdrive.

**Decision times lost to destroy all.** The rewritten decision record kept each delay in the transient plot, which the next `destroy all` removed, so every case failed with "RHS delay invalid". The delay is kept in the constant plot, as comp_decision keeps its measures.

**Figures too small for their unit.** With the residues of the unswitched tail the model bench printed boundary_err_mv at 1.05 mV to 2.07 mV against a 60 mV limit, and signoff took the figure for one without its unit prefix at tt and ff_cold. The model bench lists its two mV figures as printed.
