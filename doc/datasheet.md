# CLARE datasheet

CLARE measures the tissue resistance between two stimulation electrodes and reports it as a 3-bit code. The stimulator drives 1 uA through the electrode pair, the amplifier gives amp = vref - 8 (vin_p - vin_n), and 10 us into the first phase seven sense amplifiers compare amp with the taps of a resistor ladder hung from the same vref. The encoder turns the seven decisions into the code.

Every figure below is a schematic figure from run clare-ci-1, the `.ci/run` of 2026-12-23 on this machine (8 cores), with estimated wire loads. No block is drawn yet, so nothing here is extracted.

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
| strobe | in | vdd_d | a rising edge starts a decision, which is held until the next rising edge; high for 40 ns at least |
| test_en | in | vdd_d | 1 connects atest to the comparator bus and puts the encoder in shift mode |
| clk, rst_n, capture | in | vdd_d | encoder clock (50 MHz at most), asynchronous reset, one-cycle load pulse sampled 40 ns or more after the strobe edge |
| code[2:0] | out | vdd_d | tissue code |
| tdo | out | vdd_d | raw decisions in test mode, comparator 7 first |

## Performance

Corners: tt (3.3 V, 27 C), ss_hot (2.7 V, 85 C), ss_cold (2.7 V, -20 C), ff_cold (3.6 V, -20 C). Mismatch rows use fixed-seed samples.

| figure | specification | result | corner |
|---|---|---|---|
| code at each code centre, nominal devices | exact | exact at all 8 centres | every corner, and at vref 1.188 V and 1.212 V |
| code in mismatch | within one code | exact in all 10 samples at all 8 centres | tt |
| latch offset sigma, untrimmed, T1 / T4 / T7 | 10 mV (6 mV stretch) | 4.26 / 4.35 / 4.37 mV | ff_cold, worst corner, 30 samples |
| decision time at 5 mV overdrive, strobe pin to t | 20 ns | 7.6 ns | ss_hot |
| amplifier gain | 8 within 5 % | 7.996 to 8.013 | every corner |
| amplifier settling to 30 mV | 10 us | 2.64 us | ss_hot, 100 kOhm |
| amplifier CMRR at 1 kHz | 60 dB | 98.1 dB worst of 30 | tt |
| follower loop phase margin | 45 deg | 64.8 deg | ss_cold |
| supply current from vdd, vdd_d and vref | 120 uA | 34.4 uA | tt, 3.3 V |
| comparator integration gain | | 4.7 to 6.5 | every corner, nominal |
| mux on resistance, 0.2 V to 1.3 V | | 2.35 kOhm | ss_hot |
| level shifter delay | | 3.3 ns (2.9 ns at slow, -20 C, 3.6 V, vdd_d 1.08 V) | ss_hot |

The supply figure leaves out the encoder, which d_cosim runs without drawing current. An estimate from the kit's Liberty is still to be added.

## Design notes

**Amplifier.** Each input buffer is a flipped voltage follower whose PMOS carries a fixed 2 uA, so its source X follows the input by a fixed VSG and R1 sees the whole input difference. The NMOS shunt at X absorbs IQ ± IR1 (IQ = 5 uA) under its own cascode on the copies' bias line, so shunt and copies work at the same drain voltage and the copy ratio stays within 0.11 % of unity from 0.5 V to 1.4 V input common mode. The output is linear from 0.4 V up. Below 0.4 V the copies' cascodes run out of headroom and the gain falls to about 7.7 at 0.32 V, which only touches code 7. All bias comes from ibias through mirrors, so there is no start-up circuit. The amplifier also gives pbias, the gate of a 1 uA PMOS diode (w = 2 um, l = 2 um), to the comparator tails.

**Ladder.** Thirty 10 kOhm rhigh units draw 4 uA from vref. The taps carry 0.43 pF each, a seventh of the bus capacitance, so that one comparator's kickback on its tap matches the kickback of seven on the bus. vref loading through its 500 Ohm moves the taps by up to 2.2 mV.

**Comparator.** The input pair (w = 8 um, l = 0.5 um, 4 um² a device) runs from a 10 uA current source in series with the strobe switch, near gm/ID 11.5. The pair drives an NMOS latch directly. A PMOS latch stacked under the pair, as first planned, would have to lift the pair's drains to VTn + |VTp| before regeneration, and at T7 (0.40 V) that put the pair in triode and let the latch offset through undivided. Strong-NMOS detectors follow the sense nodes into a NOR latch, which holds the decision while strobe is low and the sense nodes are reset. Each comparator holds pbias to vdd with a local MOS capacitor, because seven tails switching at once would otherwise pull the shared line by 0.1 V. After a decision the losing side keeps the tail current until strobe falls, so a short strobe (40 ns to 50 ns) keeps the average current down. The integration gain is 4.7 to 6.5, below the 8 first estimated, and the offset still meets the stretch target.

**Test mux.** Two transmission gates select amp or atest, and C_bus (2.9 pF of MIM) sits on the comparator side, so the bus sees the same capacitance in both modes.

**Device ratings.** The kit rates sg13_hv gates at 3.3 V at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). At vdd = 3.6 V the rail-to-rail devices (tail switch, latch logic, level shifters, mux gates) exceed that by up to 0.3 V. They use the rated lengths, and the stress run that will record the largest gate and drain voltage of every device is not built yet.

## Limitations

- Latch offset and decision time are required from the extracted layout. They are met on the schematic only, since the comparator bank and ladder are not drawn yet.
- comp_offset places the other six comparators on the bus as two merged groups of three with scaled widths, to stay inside its CPU budget. On one seed that stand-in agreed with six real comparators within 0.4 mV.
- The Python model, the encoder's testbench and its OpenROAD flow are not built yet. signoff/pending lists them.
