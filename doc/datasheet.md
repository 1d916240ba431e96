# CLARE datasheet

CLARE measures the tissue resistance between two stimulation electrodes and reports it as a 3-bit code. The stimulator drives 1 uA through the electrode pair, the amplifier gives amp = vref - 8 (vin_p - vin_n), and 10 us into the first phase seven sense amplifiers compare amp with the taps of a resistor ladder hung from the same vref. The encoder turns the seven decisions into the code.

Every analog block is drawn (layout/clare_core.py and layout/clare_amp.py), and every row simulates their extracted netlists. Unless a figure names another run, it comes from run clare-ci-6, the `.ci/run` of commit 2cfc5c6 described in the README.

## Codes

Comparator k trips when amp falls below tap Tk, and the code is the number of tripped comparators. One LSB is 15 kOhm of tissue, which is 120 mV at the amplifier output.

| code | tissue resistance | amp at vref = 1.2 V |
|---|---|---|
| 0 | below 10 kOhm (short) | above 1.120 V |
| 1 to 6 | 10 kOhm to 100 kOhm in 15 kOhm steps | 1.120 V to 0.400 V |
| 7 | above 100 kOhm (open electrode) | below 0.400 V |

The taps sit 2, 5, 8, 11, 14, 17 and 20 units of 30 below vref, so at vref = 1.2 V they are 1.120, 1.000, 0.880, 0.760, 0.640, 0.520 and 0.400 V. Note that a change of vref does not move signal and taps together. amp moves by the whole change, but a tap moves by its share of it (T7 by a third). A vref 3 % low would leave 34 mV between the 92.5 kOhm signal and T7 instead of 60 mV, so vref must stay within 1 % over supply and temperature. That tolerance costs up to 8 mV at the output, and the channel is run at both ends of it.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | | 2.7 V to 3.6 V rectified supply, ground |
| vdd_d | supply | | 1.2 V core supply (1.08 V to 1.32 V) for the level shifters' inputs, the comparator outputs and the encoder |
| vin_p, vin_n | in | vdd | electrode pair, vin_n is the return electrode (0.5 V to 1.4 V common mode) |
| vref | in | vdd | 1.2 V buffered bandgap reference, 1 % over supply and temperature, 500 Ohm source impedance |
| ibias | in | vdd | 1 uA sunk into the channel from the chip's bias generator |
| atest | in | vdd | analog test input, driven by the tester through 1 kOhm |
| strobe | in | vdd_d | a rising edge starts a decision, which is held until the next rising edge; high for 40 ns at least; test_en low for 3 us at least before it |
| test_en | in | vdd_d | 1 connects atest to the comparator bus and puts the encoder in shift mode |
| clk, rst_n, capture | in | vdd_d | encoder clock (50 MHz at most), asynchronous reset, one-cycle load pulse sampled 40 ns or more after the strobe edge |
| code[2:0] | out | vdd_d | tissue code |
| tdo | out | vdd_d | raw decisions in test mode, comparator 7 first |

## Performance

Corners: tt (3.3 V, 27 C), ss_hot (2.7 V, 85 C), ss_cold (2.7 V, -20 C), ff_cold (3.6 V, -20 C). Mismatch rows use fixed-seed samples. The view column says which blocks are extracted.

| figure | specification | result | corner | view |
|---|---|---|---|---|
| code at each code centre, nominal devices, every hold latch starting opposite | exact | exact at all 8 centres | every corner, and at vref 1.188 V and 1.212 V | every analog block extracted |
| code in mismatch | within one code | exact in all 10 samples at all 8 centres | tt | every analog block extracted |
| code 3 at 47.5 kOhm with test_en falling 10 us before the strobe, atest at 0.3 V | exact | exact | every corner | every analog block extracted |
| latch offset sigma, untrimmed, T1 / T4 / T7, from the channel's start state | 10 mV (6 mV stretch) | 4.07 / 4.09 / 4.11 mV | ff_cold, worst corner, 30 samples | extracted |
| comparator offset between stiff sources, T1, T4 and T7 (project row) | 0.5 mV | 0.15 mV | ff_cold | extracted |
| decision time, slowest of comparators 1, 4 and 7 at 5 mV either side of their own trip points, strobe pin to t | 20 ns | 10.07 ns | ss_hot | extracted |
| model trip points against the transistors, both modes | 12 mV | 0.60 mV | every corner | model against every analog block extracted |
| model trip points against the code boundaries | 60 mV (project row) | 0.80 mV to 1.76 mV | every corner | model |
| amplifier gain | 8 within 5 % | 7.973 to 8.002 | every corner | extracted |
| amplifier settling to 30 mV | 10 us | 3.07 us | ss_hot, 100 kOhm | extracted |
| amplifier CMRR at 1 kHz | 60 dB | 78.8 dB worst of 30 at 50 mV input and 0.9 V common mode | tt | extracted |
| follower loop phase margin | 45 deg | 70.8 deg | ss_cold | extracted |
| amplifier output offset sigma at 47.5 kOhm | 12 mV (project row) | 4.76 to 5.37 mV | ss_cold worst, 30 samples | extracted |
| supply current from vdd, vdd_d and vref, encoder clocked at 50 MHz | 120 uA | 101.3 uA | tt, 3.3 V | every analog block extracted, encoder routed |
| comparator integration gain at T1, T4 and T7 | 4 | 6.03 to 7.46 | every corner, nominal | extracted |
| ladder tap error, vref through 500 Ohm | 7 mV | 2.23 mV | ff_cold | extracted |
| mux on resistance, 0.2 V to 1.3 V | 5 kOhm | 2.35 kOhm | ss_hot | extracted |
| level shifter delay, strobe and strobe_b | 5 ns | 3.57 ns (2.79 ns at slow, -20 C, 3.6 V, vdd_d 1.08 V) | ss_hot | extracted |

The supply row simulates the routed encoder on the kit's standard-cell SPICE with its wire capacitance, clocked for 50 cycles around capture, and adds the clocked cycles' own current over the idle encoder for the rest of the measurement (pending list). At tt the whole IP draws 87.3 uA with the clock stopped, and the clock adds 14.3 uA.

Towards full-scale input the CMRR is lower than in its row, because the n-side shunt and its copy approach triode there.

## Design notes

**Amplifier.** Each input buffer is a flipped voltage follower whose PMOS carries a fixed 2 uA, so its source X follows the input by a fixed VSG and R1 sees the whole input difference. The NMOS shunt at X absorbs IQ ± IR1 (IQ = 5 uA) under its own cascode on the copies' bias line, so shunt and copies work at the same drain voltage and the copy ratio stays within 0.11 % of unity from 0.5 V to 1.4 V input common mode. The output is linear from 0.4 V up. Below 0.4 V the copies' cascodes run out of headroom and the gain falls to about 7.7 at 0.32 V (a sizing run outside CI), which only touches code 7. All bias comes from ibias through mirrors, so there is no start-up circuit. The sizes, the offset breakdown and the schematic against the extraction are in the section Amplifier. The amplifier also gives pbias, the gate of a 1 uA PMOS diode (w = 2.8 um, l = 2 um), to the comparator tails.

**Ladder.** Thirty 10 kOhm rhigh units draw 4 uA from vref. The taps carry 0.43 pF each, a seventh of the bus capacitance, so that one comparator's kickback on its tap matches the kickback of seven on the bus. vref loading through its 500 Ohm moves the taps by up to 2.2 mV.

**Comparator.** The input pair (w = 8 um, l = 0.5 um, 4 um² a device) runs from a 7.1 uA current source, near gm/ID 12.9. The source is ten w = 2 um, l = 2 um units against the amplifier's 2.8/2 pbias diode, and it is never switched. While strobe is low its current runs through the pair into the reset switches, which hold both sense nodes at vss, so the pair's common node idles at its operating level and the first strobe after a long pause decides exactly like the next one. When strobe rises the reset opens and the pair integrates its input difference onto the sense nodes, which drive an NMOS latch directly. A PMOS latch stacked under the pair, as first planned, would have to lift the pair's drains to VTn + |VTp| before regeneration, and at T7 (0.40 V) that put the pair in triode. Strong-NMOS detectors follow the sense nodes into a NOR latch, which holds the decision while strobe is low and the sense nodes are reset. The pair's body is on vdd, so the pair sits in the supply's well and no well junction loads common. At T1, ss_cold, 2.7 V, common sits at 2.15 V, which leaves the tail source 0.51 V. Each comparator holds pbias to vdd with a local MOS capacitor (about 0.6 pF) against the kick of its tail's drain at each decision. The cell takes strobe at vdd level from clare_lvlup, and its reset inverter works from strobe alone, so strobe_b drives nothing inside the cell. The unswitched tails cost 7.3 uA a comparator between strobes, 51 uA for the bank. On the extracted comparator the integration gain is 6.03 to 7.44 over the corners, in the state the channel really has.

**Test mux.** Two transmission gates select amp or atest, and C_bus (2.9 pF of MIM) sits on the comparator side, so the bus sees the same capacitance in both modes.

**Device ratings.** The kit rates sg13_hv gates at 3.3 V at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). The specification requires vdd up to 3.6 V, so the rail-to-rail devices exceed that rating, and they use the rated lengths. The section on device stress lists each of them.

## Amplifier

**Sizes.** (gm/ID from the committed tables in sizing/tables, as noted beside each device in cells/clare_ia.sp.) The shunts and their copies set most of the output offset through their threshold, so they are long: w = 48 um, l = 20 um in four fingers (gm/ID 8.2 at 5 uA), under w = 64 um, l = 2 um cascodes. The followers are w = 120 um, l = 4 um in eight fingers (gm/ID 17.7 at 2 uA), the X sources seven w = 8 um, l = 12 um units of the ibias master, the 2 uA sinks two w = 8 um, l = 32 um units of their master, and the fold mirror w = 24 um, l = 12 um under w = 40 um, l = 1 um cascodes. R1 is two and RG eight rppd units of 25 kOhm (w = 1 um, l = 97 um). The current sources are made longer rather than wider, because in strong inversion their current mismatch falls with L and hardly with W. The shunts' length trades offset against settling, since their gates load Y (doc/failures.md, Amplifier).

**Offset breakdown.** `make ia_breakdown` runs ia_offset at tt with 30 fixed-seed samples on copies of the schematic cell that leave one device group's mismatch on and give every other device mm_ok=0, once with the installed kit and once with the newer mismatch parameters of the section Margin against a kit update. The sizes before are those of run records-2026-12-24-14d522b (the record committed in 0ef18cd), the sizes after those of run records-2026-12-24-44d6cfa (records/ia_breakdown.csv and records/ia_breakdown_kit.csv). The share is the group's variance over the whole cell's, and the shares add up to 73 % to 85 % of it, within the scatter of 30 samples.

| device group | before, installed kit | after, installed kit | before, newer parameters | after, newer parameters |
|---|---|---|---|---|
| shunts and copies, with their cascodes | 11.11 mV (54 %) | 3.29 mV (34 %) | 14.28 mV (41 %) | 4.25 mV (24 %) |
| followers | 4.46 mV (9 %) | 2.23 mV (16 %) | 7.68 mV (12 %) | 3.90 mV (20 %) |
| X sources | 3.86 mV (7 %) | 1.99 mV (13 %) | 6.78 mV (9 %) | 3.42 mV (15 %) |
| sinks and their master | 3.90 mV (7 %) | 1.97 mV (12 %) | 5.05 mV (5 %) | 2.53 mV (8 %) |
| fold mirror and its cascodes | 4.37 mV (8 %) | 1.09 mV (4 %) | 7.84 mV (12 %) | 1.92 mV (5 %) |
| R1 and RG | 0.61 mV (0.2 %) | 0.61 mV (1 %) | 0.61 mV (0.1 %) | 0.61 mV (0.5 %) |
| bias mirrors | 0.03 mV (0 %) | 0.10 mV (0 %) | 0.03 mV (0 %) | 0.12 mV (0 %) |
| whole cell | 15.12 mV | 5.60 mV | 22.40 mV | 8.71 mV |

The breakdown runs on the schematic, because it switches the mismatch of single devices in a copy of the cell. On the extraction, with every device split into its drawn units, the whole cell gives 4.84 mV at tt with the installed kit and 7.05 mV with the newer parameters (sections Mismatch records and Margin against a kit update).

**Schematic against extracted.** `make amp_views` runs the amplifier's benches at every corner on the schematic (`signoff sim --schematic`) and on the extraction, at the same commit. At commit 338f241 (run amp-views-2026-12-24-338f241), each figure at its worst corner:

| figure | limit | schematic | extracted | corner |
|---|---|---|---|---|
| gain, lowest of 10 kOhm and 100 kOhm | 7.6 to 8.4 | 7.972 | 7.973 | ss_cold |
| settling to 30 mV at 100 kOhm | 10 us | 2.98 us | 3.07 us | ss_hot |
| copy ratio, furthest from 1, 0.5 V and 1.4 V common mode | 0.99 to 1.01 | 0.9958 | 0.9958 | ff_cold |
| CMRR at 1 kHz, worst of 30 samples at 50 mV input and 0.9 V common mode | 60 dB | 78.9 dB | 78.8 dB | tt |
| follower loop phase margin | 45 deg | 70.2 deg | 70.8 deg | ss_cold |
| output offset sigma at 47.5 kOhm, 30 samples | 12 mV (project row) | 6.17 mV | 5.37 mV | ss_cold |
| current from vdd before the pulse | | 30.86 uA | 30.64 uA | ff_cold, the highest |

The extraction splits every device into its drawn units, and each unit draws its own mismatch, so the same seeds give other samples on the extraction than on the schematic. A sigma over 30 samples is only good to about 13 %, so the two offset figures agree. The extracted wiring adds 285 fF and 292 fF to y_p and y_n, most of it the gate area that Magic counts as poly over substrate (section Limitations), and the settling at ss_hot grows by 0.09 us. Against the sizes before the resize (run clare-ci-5, schematic), settling at ss_hot went from 2.64 us to 3.07 us, the phase margin at ss_cold from 64.8 deg to 70.8 deg, and the CMRR's worst sample at tt from 98.1 dB to 78.8 dB. The CMRR's fall has not been traced to a device group; at 50 mV input it keeps 18.8 dB over its 60 dB limit.

**Cells.** clare_ia_core and clare_ia are 228.0 x 225.0 um (51293 um²), clare_mux 46.5 x 48.6 um (2260 um²), both in the section Layout with their matching and plots. `signoff run signoff/clare_core.toml` judges each cell alone on its extraction: the amplifier core's gain at every corner (ia_gain, ia_step with the extracted ladder and mux around it) and the mux's on resistance at every corner (mux_on_resistance, mux_ron).

## Model

model/clare_model.py models the channel's trip points from the nominal parameters of its blocks. The reference node sags through its 500 Ohm with the ladder's current and the amplifier's, the taps are fixed shares of that node, and the amplifier output follows its measured gain and offset:

    v(vref) = (1.2 V - 500 Ohm * I_amp(vin)) / (1 + 500 Ohm / R_ladder)
    T_k     = ratio_k * v(vref)
    amp     = v(vref) + V_offset - G * vin
    L_k     = T_k + V_os,k + r_k(Z)

Comparator k trips when the bus falls below L_k. V_os,k is its offset between stiff sources, and r_k(Z) is the kickback residue that its tap network and the bus source Z leave at the decision. Z is the amplifier's output resistance (178 kOhm to 222 kOhm) in normal mode, and the tester's 1 kOhm with the test gate in test mode. In test mode the trip point is L_k on atest. In normal mode vin_k solves amp(vin) = L_k(vin), and the tissue trip point is (vin_k - 0.2 mV) / 1 uA, where 0.2 mV is the charge that the two 100 nF double layers take in 10 us.

The model bench (benches/model, a command bench in signoff/clare.toml) runs the block simulations at each corner through signoff's header and netlist, evaluates the model, and then bisects the transistor trip points of all seven comparators in both modes, each step a real strobe edge in the whole channel from its operating point.

| parameter | block simulation |
|---|---|
| tap ratios, ladder current | the drawn ladder from 1.2 V (ladder.sp) |
| gain, output offset, vref current, output resistance | the amplifier at DC inputs of 0 mV to 100 mV with the bus capacitor as its load (ia.sp) |
| amplifier noise | .noise at amp from 1 kHz to 100 MHz (ia.sp) |
| V_os,k, r_k in both modes | the bank of seven drawn comparators with the ladder, mux and level shifters. Each offset is bisected to 0.1 mV between stiff sources, all seven in one run a step. Each residue comes from the latch's split at its onset with the real tap and the shared bus, against the split's slope 1 mV either side (comp.sp) |
| comparator noise, estimate | .noise of the input pair at its integration bias, over the bandwidth 1/(2 T_int) of the integration time to the latch's onset (pair_noise.sp) |
| transistor trip points | atest bisected in 3 steps over 4.8 mV either side of the model (0.6 mV resolution), and the DC input over the same span referred to the input. A trip in the outer steps is searched again over 19.2 mV (trips.sp) |

The compared figure is the largest distance between the model's trip points and the transistors' over both modes and all seven comparators, at the amplifier output (normal mode referred by the measured gain). A second figure, a project row at 60 mV, is the largest distance of the model's tissue trip points from the code boundaries, at the output at the ideal gain of 8. The planted fault rg_unit_missing leaves one of the eight RG units out, in the schematic and in the drawn amplifier. The model then follows the gain of 7.0 from its block simulation and still agrees with the transistors, and the boundary row catches it (114.05 mV at tt, with agreement at 1.8 mV, on the extracted amplifier in a scratch `signoff sim signoff/clare.toml model --corner tt` of a patched copy of commit b503ad9).

Run records-2026-12-24-338f241 (`make records` at commit 338f241, every analog block from its extracted layout, the resized amplifier) gave, from the model bench:

| corner | model against transistors, test / normal | model against the boundaries | gain | amplifier noise | comparator noise (estimate) | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 0.60 / 0.60 mV | 1.37 mV | 7.960 | 0.33 mV rms | 0.27 mV rms | 79.0 s |
| ss_hot | 0.60 / 0.60 mV | 1.70 mV | 7.961 | 0.35 mV rms | 0.31 mV rms | 80.4 s |
| ss_cold | 0.60 / 0.60 mV | 1.76 mV | 7.958 | 0.30 mV rms | 0.24 mV rms | 73.7 s |
| ff_cold | 0.60 / 0.60 mV | 0.80 mV | 7.959 | 0.30 mV rms | 0.24 mV rms | 74.3 s |

The CPU time is the sum of the bench's ngspice runs, one corner at a time with no other simulation on the machine, against the plan's 120 s a corner. In records-2026-12-24-71c892d, four corners at once on 8 cores, the same bench took 140 s to 165 s, and in CI it shares the cores with every other bench (pending list). The model and the transistors agree to 0.6 mV, which is the transistor search's resolution (half of its 1.2 mV last step). The offsets between stiff sources are -0.1 mV at every comparator and corner, at the 0.1 mV resolution of their search, since the sense routing is balanced. The residues are -0.43 mV to 0.30 mV in normal mode and -0.25 mV to 0.30 mV in test mode, against -5.2 mV to 12.4 mV on the switched tail (records-2026-12-24-b182495). The extracted amplifier's gain in the model's DC block simulation is 7.958 to 7.961, and its output resistance 178 kOhm to 222 kOhm.

![trip points](plots/trip_points.png)

![amplifier output](plots/amp_tissue.png)

From the model, the code against tissue resistance from 0 to 150 kOhm in 100 Ohm steps (records/model_curves.csv) rises monotonically from 0 to 7 at every corner, stepping within 0.2 kOhm of each boundary (9.8 kOhm to 10.0 kOhm for the first, 100.1 kOhm for the last).

The chance of a wrong code comes from the model with the offset sigmas of the mismatch records below (the amplifier's common to all seven comparators, each comparator's own, interpolated between T1, T4 and T7) and the noise above. It is the chance that any decision differs from the ideal thermometer, which bounds a wrong code from above, because the bubble vote can mend a wrong decision. The yield is the share of 1000 fixed-seed draws that read the exact code, from the model.

| code centre | 5 kOhm | 17.5 kOhm | 32.5 kOhm | 47.5 kOhm | 62.5 kOhm | 77.5 kOhm | 92.5 kOhm | 120 kOhm |
|---|---|---|---|---|---|---|---|---|
| yield, every corner | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| chance of a wrong code, tt | 5.2e-10 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 |
| chance of a wrong code, ss_hot | 3.7e-10 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 |
| chance of a wrong code, ss_cold | 5.1e-9 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 |
| chance of a wrong code, ff_cold | 3.2e-10 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 | below 1e-18 |

Every one of the 1000 draws read the exact code at every centre and corner. Code 0 is the weakest, because its centre lies 40 mV from T1 rather than 60 mV, and ss_cold is the worst corner, where the amplifier's offset sigma is largest (5.37 mV). Against records-2026-12-24-71c892d, made before the amplifier's resize (its sigma 14.8 mV to 17.1 mV on the schematic), the chance at 5 kOhm fell from 6.5e-3 to 5.2e-10 at tt and from 1.5e-2 to 5.1e-9 at ss_cold, and at the centres of codes 1 to 6 from 1.0e-4 to 6.9e-4 to below 1e-18, and the worst yield rose from 0.979 to 1.000. The amplifier's offset sigma (4.8 mV to 5.4 mV), common to all seven decisions, is now close to each comparator's own (3.9 mV to 4.1 mV).

![wrong code](plots/wrong_code.png)

## Mismatch records

`make records` also runs comp_offset and ia_offset with 30 fixed-seed samples at each corner (run records-2026-12-24-338f241: the extracted comparator with its unswitched tail and its pair's body on vdd, each sample starting as the channel starts, after a throw-away strobe; the extracted amplifier at its new sizes). records/sigmas.toml holds the sigmas that the model uses. The comparator's figures are the same as in records-2026-12-24-ad41f5f, made on the same comparator with the amplifier still a schematic, to the last digit; there the amplifier's sigma was 14.81 mV to 17.11 mV.

| corner | amplifier output offset sigma | amplifier mean offset | comparator offset sigma, T1 / T4 / T7 | comparator mean offset, T1 / T4 / T7 |
|---|---|---|---|---|
| tt | 4.84 mV | 2.49 mV | 4.01 / 4.03 / 4.06 mV | -0.56 / 0.42 / 1.61 mV |
| ss_hot | 4.76 mV | 2.16 mV | 3.93 / 3.95 / 3.97 mV | -0.54 / 0.40 / 1.59 mV |
| ss_cold | 5.37 mV | 2.36 mV | 3.89 / 3.93 / 3.94 mV | -0.62 / 0.37 / 1.56 mV |
| ff_cold | 4.80 mV | 3.06 mV | 4.07 / 4.09 / 4.11 mV | -0.57 / 0.48 / 1.73 mV |

The comparator's sigma is about 0.7 mV above the switched tail's (3.17 mV to 3.42 mV in records-2026-12-24-b182495, measured without the throw-away strobe). The two cells differ in the tail's idle state, in the pair's body (vdd now, common then) and in the layout's sense routing; no run has split the 0.7 mV between them.

comp_offset stands the rest of the bank in as two merged groups of three, so its mean offsets include a residue of that stand-in and of its Thevenin tap network, and differ from the model bench's offsets between stiff sources by up to 3 mV. The model takes its nominal offsets from its own bank of seven.

![offset histograms](plots/offset_histograms.png)

Decision time against overdrive at ss_hot (records/decision_overdrive.csv, run records-2026-12-24-338f241, the same figures as records-2026-12-24-71c892d: the bank of seven drawn comparators, comparator 4 at T4; its trip point is bisected first to 0.1 mV, -0.15 mV from T4, and each overdrive is taken from it; each run starts with a throw-away strobe that comparator 4 decides the other way; strobe pin to t4 at vdd_d/2):

| overdrive | 1 mV | 2 mV | 5 mV | 10 mV | 20 mV | 50 mV | 100 mV |
|---|---|---|---|---|---|---|---|
| bus below trip point, t4 rises | 11.46 ns | 10.86 ns | 10.04 ns | 9.44 ns | 8.87 ns | 8.17 ns | 7.50 ns |
| bus above trip point, t4 falls | 11.20 ns | 10.56 ns | 9.72 ns | 9.10 ns | 8.53 ns | 7.83 ns | 7.15 ns |

Every overdrive from 1 mV up was decided the right way and timed. The time grows by about 0.6 ns for each halving of the overdrive, the latch's regeneration.

![decision time](plots/decision_overdrive.png)

## Encoder

The encoder (logic/clare_encoder.sv) takes a majority of each decision and its two neighbours, with a 1 below comparator 1 and a 0 above comparator 7, and decodes the corrected thermometer through Gray to binary. capture loads the code register and, in a 7-bit shift register, the raw decisions, which clk then shifts out on tdo while test_en is high, comparator 7 first. capture wins over shift. rst_n clears both registers without a clock.

Its testbench (logic/clare_encoder_tb.sv) captures all 128 values of t and compares the code and the whole tdo sequence of each with a table that logic/encoder_table.py writes from the encoder's documented behaviour, not from the RTL: the vote, then each Gray bit read from the thermometer edges of its runs (T1 and not T3 or T5 and not T7, T2 and not T6, T4), then Gray to binary. It also checks that code holds while shifting, that a clock with test_en low does not shift, and that capture wins over shift. Only comparisons of the encoder's outputs count as checks, and the bench prints the number of distinct inputs it checked. The reset test (logic/clare_encoder_reset_tb.sv) holds rst_n low with every input unknown and clk still, then running through 0, 1 and unknown, and releases it with the inputs still unknown, counting unknown output bits at five points.

The flow script (flow/run_flow.sh) runs the stock OpenROAD flow on the kit's 1.2 V cells with a 20 ns clock and both the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in repair. Inputs and outputs take a fifth of the period each. OpenSTA then times the routed netlist with its parasitics at each corner alone. timing.tcl sets a 5 % derate on cell and net delays, writes the constraints out after it, and the derate figure is the smallest margin of the early and late factors read back from that file. The underated slacks are printed beside the derated ones, each timing log names its Liberty, and the slew, capacitance and fanout violators are counted. The flow's own LVS is not run, because it fails as installed. The core is 60 x 60 um, wider than the cells need, because the power grid's TopMetal straps do not fit in a smaller one.

| figure | limit | result |
|---|---|---|
| testbench failures | 0 | 0 |
| testbench checks | 128 at least | 363 |
| unknown outputs after reset | 0 | 0 |
| routing violations after detailed route | 0 | 0 |
| worst slack at the slow corner, 5 % derate | 0 ns at least | 0.46 ns (hold; setup 14.9 ns) |
| worst slack at the fast corner, 5 % derate | 0 ns at least | 0.19 ns (hold; setup 15.5 ns) |
| vdd_d current at 50 MHz, estimate from the typical Liberty | | 27.0 uA |

The supply bench simulates the routed encoder as transistors on the kit's standard-cell SPICE with its SPEF wire capacitance (flow/routed_spice.py writes the subcircuit from 6_final.v and 6_final.spef), beside the whole analog channel. clk runs at 50 MHz for 50 cycles around capture, and the clocked cycles' own current over the idle encoder is added for the other 39 us of the measurement, so supply.idd_ua holds for clk running all the time. A clock over the whole 40 us would take 4 to 6 hours of ngspice CPU. The encoder draws 14.3 uA from 1.2 V while clocked, close to the plan's 13 uA and half of OpenSTA's Liberty estimate of 27.0 uA. clk only needs to run for capture and test-mode shifting. Each decision d_k drives one buffer input of the encoder (2.26 fF) over 1.5 fF to 2.4 fF of routed wire, and benches/encoder_pins.inc, written by the same script, puts that load on d1 to d7 in every channel bench.

Inputs with two or more bubbles left after the vote (60 of the 128) are compared with the table like every other input. The Gray decode gives them codes that can be far from the count of ones (0001100 reads 7, 1100111 reads 0, t[6:0] written comparator 7 first). Such a pattern needs a comparator to decide wrongly with its tap 120 mV or more from the bus, far beyond the comparators' 4 mV offset sigma.

## Layout

The comparator, the ladder and the level shifter are drawn by layout/clare_core.py from the kit's PCells (made one at a time through KLayout into a device library), wired with explicit rectangles and via stacks. The test mux and the amplifier are drawn by layout/clare_amp.py with the same helpers. The amplifier takes every size from cells/clare_ia.sp and splits each transistor into equal units by a table at the top of the script, so a resized netlist is drawn again by `make layout`. It is drawn as clare_ia_core, with each follower loop open between Y and G and the sources of the shunts and copies on ports of their own (sh_p, co_p, sh_n, co_n), so that ia_loop can break the loops and ia_step can read the copy currents on the extraction. clare_ia places the core and joins Y to G and the four sources to vss with three Metal4 straps above the channel. `make layout` writes build/layout/*.gds, and `make layout_plots` makes the pictures below. All six cells have no DRC error in the kit's deck and match their schematics in LVS (`signoff run signoff/clare_core.toml`). The project's own script, layout/rules.py, measures LU.b and the wide-line spaces on every drawn GDS in `make check`.

| cell | size | area | matching |
|---|---|---|---|
| clare_comp | 36.0 x 34.2 um | 1231 um² | input pair as A-B, dummy, B-A (two two-finger halves a device), each sense node with two end drains; NMOS latch side by side with dummies; sense_p and sense_n as mirror images with trims (7.966 and 7.947 fF of extracted wiring, 0.10 mV between stiff sources at tt) |
| clare_ladder | 201.9 x 41.8 um | 8439 um² | thirty rhigh units and two dummies in one row at one pitch and orientation, joined by Metal1 at alternate ends; tap capacitors in a line under the row, each under its tap |
| clare_lvlup | 29.6 x 9.1 um | 269 um² | pull-downs and loads as mirror images, the buffer on up_b mirrored by the dummy on up (3.75 and 3.55 fF) |
| clare_mux | 46.5 x 48.6 um | 2260 um² | the two transmission gates as mirror images about the axis, both PMOS in one well around its tie; C_bus over them, its top plate brought down on the axis (amp and atest 2.24 fF each to vss and 1.16 fF each to bus, bus 11.3 fF of wiring to vss) |
| clare_ia_core | 228.0 x 225.0 um | 51293 um² | R1 and RG as ten rppd units in one row with R1 in the middle and a dummy at each end, inside a substrate ring; each shunt and its copy, their cascodes, the X sources, the followers and the fold mirror and its cascodes as ABBA rows of equal units, each follower unit in a well on its own source, the shunt and copy sources on Metal2 tracks of their own; the PMOS bias mirror and the pbias diode in one row, the diode at its right end, with the pbias capacitor and the pbias port on the right; a Metal3 channel between the resistors and the rows joins the rows |
| clare_ia | 228.0 x 225.0 um | 51293 um² | clare_ia_core with its straps (y_p 285.11 and y_n 292.03 fF, x_p 128.76 and x_n 119.51 fF, hp 62.24 and hn 63.58 fF of extracted wiring) |
| clare_core (floorplan) | 266.0 x 86.0 um | 22876 um² | seven comparators abutted at 36 um over the ladder, tap 4 straight under comparator 4, the other taps jogging on Metal3 |

The sizes and wiring of clare_ia_core and clare_ia are those of the resized amplifier at commit 087c306 (`signoff run signoff/clare_core.toml --only drc,lvs` and `signoff extract signoff/clare.toml clare_ia`).

![clare_comp](plots/clare_comp.png)

In the comparator the pair sits in the wide vdd well with the MOS capacitor halves on pbias on either side and the tail source above, so no pair finger lies next to a well edge. sense_p and sense_n run on Metal3 bars of equal length over every pair gate, rise on Metal2 as mirror images, and cross to the latch gates on Metal2 with both gate contacts alike. Two trims measured on the extraction (a 0.5 um run-on of the sense_p bar over the outer dummies and a 1.3 um Metal2 stub on sense_n) leave 7.966 and 7.947 fF on the two nodes, 0.345 and 0.352 fF to rst and 1.447 fF each to common. The latch, reset and detectors stack on the cell's axis, and the NOR latch halves and their inverters sit left (clear) and right (set). The output inverter's PMOS has its own well on vdd_d. Metal3 trunks cross the whole width, so abutted comparators join them. From the bottom they are vss, the bus, vss, then pbias and vdd, vss, vdd, vdd_d, and strobe_b and strobe as a pair at the top, as far from the bus as the cell allows.

![clare_ladder](plots/clare_ladder.png)

![clare_lvlup](plots/clare_lvlup.png)

![clare_mux](plots/clare_mux.png)

![clare_ia](plots/clare_ia.png)

![clare_core](plots/clare_core.png)

The floorplan was extracted once with coupling (`make coupling`, Magic with the kit's tech, flat). The bus couples less than 0.02 fF to strobe and strobe_b, against the 12 fF that moved every trip point by 12.7 mV in the design review. The capacitances that the floorplan adds beyond its cells are in clare_channel.sp with their source. `make coupling_shift` finds the trip points of comparators 1 and 7 through atest with and without the capacitors between nets, at tt. Both came out the same at the search's 0.1 mV resolution (1.1263 V and 0.40265 V, commit 88c3bdd). The floorplan does not place the two level shifters yet, so the strobe lines between them and the bank stay 20 fF estimates.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings that the ranges allow and that no corner reaches (records/crossings.toml). The amplifier and mux rows come from commit b503ad9, on their extracted layouts (`make crossings CROSSING_BENCHES="ia_step mux_ron"`), and the ladder row from commit b182495. The comparator and shifter rows were run again on the unswitched tail and the balanced layout at commit 22f1f8b, with comp_decision timing comparators 1, 4 and 7 at 5 mV either side of their own trip points and comp_offset without the pbias capacitor that it has since. Every row holds.

| bench | slow, -20 C, 3.6 V, vdd_d 1.08 V | fast, 85 C, 2.7 V, vdd_d 1.32 V | ss with res, cap bcs (85 C / -20 C) | ff with res, cap wcs, -20 C |
|---|---|---|---|---|
| ia_step gain, lowest | 7.975 | 7.978 | 7.976 / 7.973 | 7.978 |
| ia_step settling | 2.87 us | 2.41 us | 2.43 / 2.17 us | 2.85 us |
| ia_step copy ratio, furthest from 1 | 0.99646 | 0.99642 | 0.99630 / 0.99570 | 0.99654 |
| ladder_taps tap error | 1.34 mV | 2.84 mV | 2.84 / 2.23 mV | 1.34 mV |
| comp_decision decision time | 9.81 ns | 8.69 ns | 10.19 / 9.14 ns | 8.47 ns |
| comp_decision decisions lost | 0 | 0 | 0 / 0 | 0 |
| comp_offset integration gain | 7.41 | 5.61 | 6.03 / 7.39 | 6.69 |
| mux_ron on resistance | 0.65 kOhm | 1.52 kOhm | 2.35 / 1.86 kOhm | 0.54 kOhm |
| lvlup delay, strobe and strobe_b | 2.79 ns | 2.45 ns | 3.57 / 3.13 ns | 1.62 ns |

The integration gain is lowest at the fast, hot, low-supply crossing, where gm/ID of the pair and the latch threshold are both lowest. It was 3.88 there with 10 uA switched tails and 4.21 with 7.1 uA ones, and the unswitched tail takes it to 5.61.

## Device stress

`make stress` records the largest |VGS|, |VGD| and |VDS| of every HV device over a whole channel measurement (47.5 kOhm, operating point, pulse, strobe and capture) at vdd = 3.6 V, at ff_cold and at slow process, -20 C (commit b182495). On the extracted netlists 207 of 416 device fingers exceed 3.3 V, up to 4.00 V. The table below is the schematic run, whose names follow the cells; 188 of its 271 devices exceed 3.3 V, each of the seven comparators alike (xcomp1..7, worst of the seven). No amplifier, ladder or mux device exceeds it. Values above 3.6 V are overshoots at the strobe edges, where internal nodes are pushed past the rails. The kit's BVDSS, above 5.3 V, is never approached. This record was made on the comparator with a switched tail (xswitch in the table) and on the amplifier's sizes before commit 44d6cfa, and it has not been run again on the present comparator or on the resized and drawn amplifier.

| device | type | largest | corner |
|---|---|---|---|
| xcomp1..7.xnor_clear_d | pmos | \|VDS\| 4.04 V | ss_cold |
| xstrobe.xbuf_p | pmos | \|VGS\| 4.01 V | ff_cold |
| xstrobe.xload | pmos | \|VDS\| 4.01 V | ff_cold |
| xstrobe.xload_b | pmos | \|VGS\| 4.01 V | ff_cold |
| xstrobe.xbuf_n | nmos | \|VGD\| 4.01 V | ff_cold |
| xcomp1..7.xswitch | pmos | \|VGD\| 3.90 V | ss_cold |
| xcomp1..7.xrst_p | pmos | \|VDS\| 3.80 V | ff_cold |
| xcomp1..7.xreset_n | nmos | \|VGS\| 3.77 V | ff_cold |
| xcomp1..7.xreset_p | nmos | \|VGS\| 3.77 V | ff_cold |
| xcomp1..7.xrst_n | nmos | \|VDS\| 3.77 V | ff_cold |
| xcomp1..7.xdetect_np | pmos | \|VDS\| 3.73 V | ss_cold |
| xcomp1..7.xset_p | pmos | \|VGS\| 3.73 V | ss_cold |
| xcomp1..7.xset_n | nmos | \|VGD\| 3.72 V | ss_cold |
| xcomp1..7.xclear_p | pmos | \|VGS\| 3.71 V | ss_cold |
| xcomp1..7.xdetect_pp | pmos | \|VDS\| 3.71 V | ss_cold |
| xstrobe.xoutb_n | nmos | \|VDS\| 3.71 V | ss_cold |
| xcomp1..7.xclear_n | nmos | \|VGD\| 3.70 V | ss_cold |
| xstrobe.xdummy_n | nmos | \|VGS\| 3.70 V | ff_cold |
| xstrobe.xpull_b | nmos | \|VDS\| 3.70 V | ff_cold |
| xstrobe.xdummy_p | pmos | \|VGD\| 3.70 V | ff_cold |
| xcomp1..7.xdetect_nn | nmos | \|VGD\| 3.68 V | ff_cold |
| xcomp1..7.xdetect_pn | nmos | \|VGD\| 3.68 V | ff_cold |
| xstrobe.xout_n | nmos | \|VDS\| 3.68 V | ss_cold |
| xstrobe.xoutb_p | pmos | \|VGD\| 3.67 V | ss_cold |
| xcomp1..7.xnor_set_d | pmos | \|VGS\| 3.67 V | ss_cold |
| xstrobe.xpre_n | nmos | \|VDS\| 3.66 V | ff_cold |
| xstrobe.xout_p | pmos | \|VGD\| 3.66 V | ff_cold |
| xstrobe.xpull | nmos | \|VDS\| 3.65 V | ss_cold |
| xstrobe.xpre_p | pmos | \|VGD\| 3.64 V | ff_cold |
| xcomp1..7.xnor_clear_b | nmos | \|VGS\| 3.64 V | ss_cold |
| xcomp1..7.xnor_set_a | nmos | \|VDS\| 3.64 V | ss_cold |
| xcomp1..7.xnor_set_b | nmos | \|VDS\| 3.64 V | ss_cold |
| xcomp1..7.xout_n | nmos | \|VGS\| 3.64 V | ss_cold |
| xcomp1..7.xout_p | pmos | \|VGD\| 3.64 V | ss_cold |
| xcomp1..7.xnor_clear_a | nmos | \|VGS\| 3.63 V | ss_cold |
| xcomp1..7.xnor_clear_c | pmos | \|VGS\| 3.62 V | ss_cold |
| xcomp1..7.xnor_set_c | pmos | \|VGS\| 3.61 V | ss_cold |
| xtest.xoutb_n | nmos | \|VDS\| 3.60 V | ff_cold |
| xtest.xoutb_p | pmos | \|VGD\| 3.60 V | ss_cold |
| xtest.xbuf_n | nmos | \|VGS\| 3.60 V | ff_cold |
| xtest.xbuf_p | pmos | \|VGD\| 3.60 V | ff_cold |
| xtest.xdummy_n | nmos | \|VGD\| 3.60 V | ff_cold |
| xtest.xdummy_p | pmos | \|VGS\| 3.60 V | ff_cold |
| xtest.xload | pmos | \|VGS\| 3.60 V | ff_cold |
| xtest.xload_b | pmos | \|VGD\| 3.60 V | ff_cold |
| xtest.xout_n | nmos | \|VGS\| 3.60 V | ff_cold |
| xtest.xout_p | pmos | \|VGD\| 3.60 V | ff_cold |
| xtest.xpre_n | nmos | \|VGD\| 3.60 V | ff_cold |
| xtest.xpre_p | pmos | \|VGS\| 3.60 V | ff_cold |
| xtest.xpull | nmos | \|VGD\| 3.60 V | ff_cold |

## Margin against a kit update

The installed kit's sg13_hv mismatch parameters are older than the kit's change "Update LV- and HV-MOS mismatch parameter and model geometry dependency", which gives 8 mV·um and 0.01 (PMOS) and 9 mV·um and 0.008 (NMOS) for the threshold and mobility terms. `make kit_margin` sets those four values over the installed ones (records/kit_margin.toml, commit 338f241, the extracted comparator and the extracted, resized amplifier, 30 samples; the installed column is the mismatch record records-2026-12-24-338f241 of the same commit). The geometry dependency of that change is not modelled.

| figure | installed kit | newer parameters | limit |
|---|---|---|---|
| comparator offset sigma T1 / T4 / T7, tt | 4.01 / 4.03 / 4.06 mV | 6.77 / 6.81 / 6.82 mV | 10 mV (6 mV stretch) |
| comparator offset sigma T1 / T4 / T7, ff_cold | 4.07 / 4.09 / 4.11 mV | 6.81 / 6.83 / 6.85 mV | 10 mV (6 mV stretch) |
| amplifier output offset sigma, tt / ff_cold | 4.84 / 4.80 mV | 7.05 / 7.01 mV | 12 mV (project row); 14 mV with the newer parameters |

With the newer parameters the comparator still meets its row but not the 6 mV stretch target, and the amplifier meets both its project row and the 14 mV that the amplifier's resize set for the newer parameters. Together the two would leave the 60 mV from a code centre to its trip points 6.1 sigma wide (sqrt(7.05² + 6.81²) = 9.8 mV at tt) and the 40 mV of code 0 4.1 sigma wide, against 9.5 and 6.4 sigma with the installed kit. Before the resize the amplifier gave 22.4 mV with the newer parameters (commit b182495, schematic).

## Limitations

- Magic counts the gate area of every transistor as poly over substrate (87.4 aF/um² in the kit's extraction rules), so the extracted wiring on a gate net includes about 0.09 fF per um² of gate and more on its edges. In clare_ia that is about 168 fF of the 285 fF on y_p, which carries 1920 um² of shunt and copy gates.
- The comparators' tails run all the time, so the bank draws 51 uA between strobes. A switched tail left the pair's common node without a defined level (doc/failures.md).
- strobe_b drives nothing inside clare_comp. The level shifter still makes it, and the bank's strobe_b trunk stays drawn.
- The supply bench clocks the encoder for 50 cycles around capture and adds the clocked current for the rest of the measurement, because a clock over all 40 us would take hours of CPU. This is on the pending list.
- The kit's DRC deck measures the wide-line spaces with shielding and can pass two wide lines that are too close. layout/rules.py measures them without shielding.
- comp_offset places the other six comparators on the bus as two merged groups of three with scaled widths, to stay inside its CPU budget. On one seed that stand-in agreed with six real comparators within 0.4 mV.
- ngspice has no periodic noise analysis, so the comparator's noise is an estimate from .noise of its input pair.
- The whole-channel benches fail a run where a decision did not change at the strobe, so a comparator that decides against its expected side under mismatch fails codes_mismatch even where the code would be within one.
- The floorplan (clare_core) places the seven comparators over the ladder, but not the amplifier, the test mux or the level shifters, and it has no sign-off configuration of its own. The wires between those blocks stay estimates in clare_channel.sp.
