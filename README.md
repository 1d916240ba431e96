# CLARE

CLARE is the electrode-impedance check channel of a wirelessly powered neurostimulator on IHP SG13G2. Before each stimulation burst the stimulator drives a 1 uA biphasic pulse through two electrodes, and 10 us into the first phase CLARE sorts the tissue resistance between them into a 3-bit code: six 15 kOhm codes from 10 kOhm to 100 kOhm, code 0 for a short and code 7 for an open electrode. It runs from the rectified supply (2.7 V to 3.6 V, -20 C to 85 C) on sg13_hv devices, and its encoder runs from the 1.2 V core supply.

```
 vin_p ─┐  ┌──────── clare_ia ────────┐  amp  ┌ clare_mux ┐  bus  ┌ clare_comp x7 ┐ d1..d7 ┌ clare_encoder ┐
        ├─►│ followers ─ R1 ─ mirrors ├──────►│ amp/atest ├──┬───►│ tap k vs bus  ├───────►│ bubble, Gray, ├─► code[2:0]
 vin_n ─┘  │ RG from vref, pbias      │       └─────▲─────┘  │    └──▲─────▲──────┘        │ shift (test)  ├─► tdo
           └────────────┬─────────────┘             │      C_bus     │     │               └───────────────┘
 vref ──────────────────┴──────► clare_ladder ── taps T1..T7 ──────────┘     │
 atest ── 1 kOhm ─────────────────────────────────┘      strobe, test_en ── clare_lvlup (vdd_d to vdd)
```

The amplifier is current-mode: two flipped voltage followers put the input difference across R1 (50 kOhm of rppd), cascoded mirrors copy the shunt currents, and their difference flows from vref through RG (200 kOhm), so amp = vref - 8 (vin_p - vin_n). A ladder of thirty rhigh units from vref gives the seven trip points 120 mV apart. Seven PMOS-input latch-type sense amplifiers compare the bus with their taps at the strobe edge. Their offset is not trimmed, so it is designed in: a 7.1 uA current-source tail keeps the input pair near gm/ID 13, and the pair drives an NMOS latch directly so that it stays in saturation down to the lowest tap. The tail is never switched. Between strobes its current runs into the reset switches, so the pair idles at its operating point and every decision starts from the same state. A NOR latch in each comparator holds the decision until the next strobe. The encoder removes single bubbles, decodes the thermometer through Gray to binary and, in test mode, shifts the raw decisions out on tdo.

The design, its ports and its budgets are described in doc/datasheet.md. The review of the plan is in doc/design_review.rst and the failures met on the way in doc/failures.md.

## Results

Every figure comes from `signoff run` on signoff/clare.toml and signoff/clare_core.toml in run `clare-ci-4`, the `.ci/run` of commit 7d37fe0 in a fresh clone with an empty HOME on 2026-12-24 (8 cores). Both configurations end SIGNOFF PASS, and signoff/pending is empty. The comparator, the ladder and the level shifter are drawn and extracted, and every row simulates their extracted netlists. The amplifier and the test mux stay schematic with estimated wire loads.

| figure | specification limit | result | corner | view | run |
|---|---|---|---|---|---|
| DRC errors, clare_comp, clare_ladder, clare_lvlup | 0 | 0 | | extracted | clare-ci-4 |
| LVS | match | match | | extracted | clare-ci-4 |
| code at the 8 code centres, nominal devices | exact | exact | tt | comparator, ladder, shifters extracted | clare-ci-4 |
| code at the 8 code centres, nominal devices | exact | exact | every corner | comparator, ladder, shifters extracted | clare-ci-4 |
| code in 10 fixed-seed mismatch samples | within one code | exact | tt | comparator, ladder, shifters extracted | clare-ci-4 |
| latch offset sigma, untrimmed, 30 samples | 10 mV (6 mV stretch) | 3.42 mV | ff_cold | extracted | clare-ci-4 |
| decision time at 5 mV overdrive | 20 ns | 10.35 ns | ss_hot | extracted | clare-ci-4 |
| ladder tap error (project row) | 7 mV | 2.23 mV | ff_cold | extracted | clare-ci-4 |
| amplifier gain | 7.6 to 8.4 | 7.996 to 8.013 | every corner | schematic | clare-ci-4 |
| amplifier settling to 0.25 LSB | 10 us | 2.64 us | ss_hot | schematic | clare-ci-4 |
| amplifier CMRR at 1 kHz, worst of 30 samples | 60 dB | 98.1 dB | tt | schematic | clare-ci-4 |
| follower loop phase margin | 45 deg | 64.8 deg | ss_cold | schematic | clare-ci-4 |
| amplifier output offset sigma (project row) | 20 mV | 17.1 mV | ss_cold | schematic | clare-ci-4 |
| supply current from vdd, vdd_d and vref | 120 uA | 34.4 uA | tt, 3.3 V | comparator, ladder, shifters extracted | clare-ci-4 |
| encoder current on vdd_d at 50 MHz, estimate | | 27.0 uA | typical Liberty, 1.2 V | routed netlist | clare-ci-4 |
| model trip points against the transistors, both modes, all seven comparators | 12 mV | 3.0 mV | ff_cold | model against comparator, ladder, shifters extracted | clare-ci-4 |
| model trip points against the code boundaries (project row) | 60 mV | 5.27 mV | ff_cold | model | clare-ci-4 |
| encoder testbench failures, checks | 0, 128 at least | 0, 363 | | RTL | clare-ci-4 |
| unknown encoder outputs after reset | 0 | 0 | | RTL | clare-ci-4 |
| routing violations of the encoder | 0 | 0 | | routed | clare-ci-4 |
| encoder slack with a 5 % derate, slow / fast Liberty | 0 ns at least | 0.46 / 0.19 ns | slow, fast | routed | clare-ci-4 |

The planted faults are all caught: a NAND hold latch in the comparator's schematic and layout (decision_hold), one RG unit left out of the amplifier (the model's boundary row, while the agreement row still holds), a bubble vote with one term lost (the encoder testbench), and a latch gate wired to the wrong sense node in the layout (LVS). The crossings, device stress, floorplan coupling, kit-update margin and the model's long records are outside CI, in the datasheet with the run that made them.

## Use

    make demo            # the whole channel at tt, the code for each of the eight tissue resistances
    make check           # builds from source, runs the unit tests and the kit-rule script, then signoff run on each configuration
    make layout          # the drawn cells, build/layout/*.gds
    make layout_plots    # doc/plots/*.png of the drawn cells
    make crossings       # records outside CI: each block's shortest bench at the crossings of the ranges
    make stress          # records outside CI: largest gate and drain voltages of every HV device at 3.6 V
    make kit_margin      # records outside CI: offsets with the kit's newer mismatch parameters
    make coupling        # records outside CI: the floorplan extracted with coupling
    make coupling_shift  # records outside CI: trip points of comparators 1 and 7 with and without it
    make records         # records outside CI: offset sigmas at every corner, decision time against overdrive, the model bench at every corner and the model's code, chance of a wrong code and yield
    make plots           # doc/plots/*.png of the records, from the committed record files
    make flow            # the encoder through the stock OpenROAD flow, with its slack and current estimate

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice 45, Icarus Verilog, Yosys, OpenROAD and OpenSTA, OpenROAD-flow-scripts under FLOW_HOME, KLayout, Magic and the IHP SG13G2 kit under PDK_ROOT. gdstk, klayout and matplotlib come from PyPI into build/venv, which the build makes from requirements.txt. signoff judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what the build uses and calls `make check` with an empty HOME.

The CI run clare-ci-4 took 753 s, of which `signoff run` on clare.toml took 494 s for its rows and 190 s for its planted faults. The benches' CPU times depend on how many runs share the machine. One channel run at tt (47.5 kOhm) reports 20.6 s of ngspice analysis time in its log, just over its ceiling of 20 s, for the 4,189 iterations that took 9.8 s in the record run records-2026-12-24-b182495, and its ten mismatch samples took 12.0 s to 15.5 s. One comp_offset run at tt took 6.6 s of elapsed time against 10 s. The model bench's ngspice runs took 93.8 s to 104.5 s of CPU a corner against its ceiling of 120 s. At ss_cold its three search decks report 84.5 s of analysis time.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and clare_channel.sp, which connects them |
| layout/ | the gdstk script that draws the comparator, ladder, level shifter and floorplan, the kit-rule script, the coupling extraction and the plot script |
| records/ | configurations and scripts of the records outside CI, and the record files they generate |
| benches/ | ngspice decks, one a bench, the channel's code check, and the model bench in benches/model |
| model/ | the Python model of the channel's trip points and its chance of a wrong code |
| logic/ | the encoder in SystemVerilog, its testbench and reset test, and the build of its Icarus image |
| flow/ | the encoder through the stock OpenROAD flow, its timing at both corners and its current estimate |
| sizing/ | gm/ID and delay tables of the sg13_hv devices, with their generators |
| signoff/ | clare.toml (whole channel), clare_core.toml (the drawn cells), the copies of the locked limits, and pending |
| doc/ | datasheet, design review, failures, and the plots made by make layout_plots and make plots |
| tests/ | unit tests, planted faults |
