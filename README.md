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

Every figure comes from `signoff run` on signoff/clare.toml and signoff/clare_core.toml in run `clare-ci-6`, the `.ci/run` of commit 2cfc5c6 in a fresh clone with an empty HOME on 2026-12-24 (8 cores). Both configurations end SIGNOFF PASS. signoff/pending holds two project rows, the supply bench's clock window and comp_decision's CPU time against the plan. Every analog block (amplifier, test mux, comparator, ladder and level shifter) is drawn and extracted, and every row simulates their extracted netlists.

| figure | specification limit | result | corner | view | run |
|---|---|---|---|---|---|
| DRC errors, clare_comp, clare_ladder, clare_lvlup, clare_mux, clare_ia_core, clare_ia | 0 | 0 | | extracted | clare-ci-6 |
| LVS | match | match | | extracted | clare-ci-6 |
| comparator offset between stiff sources at T1, T4 and T7 (project row) | 0.5 mV | 0.05 to 0.15 mV, worst of the three | | extracted | clare-ci-6 |
| code at the 8 code centres, nominal devices, every hold latch starting opposite | exact | exact | every corner, and at vref 1.188 V and 1.212 V | extracted | clare-ci-6 |
| code in 10 fixed-seed mismatch samples | within one code | exact | tt | extracted | clare-ci-6 |
| code 3 at 47.5 kOhm after test mode | exact | exact | every corner | extracted | clare-ci-6 |
| latch offset sigma, untrimmed, 30 samples from the channel's start state | 10 mV (6 mV stretch) | 4.11 mV | ff_cold | extracted | clare-ci-6 |
| comparator integration gain at T1, T4 and T7 from the channel's start state | 4 | 6.03 to 7.46 | every corner | extracted | clare-ci-6 |
| decision time, slowest of comparators 1, 4 and 7 at 5 mV either side of their own trip points | 20 ns | 10.07 ns | ss_hot | extracted | clare-ci-6 |
| decisions lost before the strobe or not held after it | 0 | 0 | every corner | extracted | clare-ci-6 |
| ladder tap error (project row) | 7 mV | 2.23 mV | ff_cold | extracted | clare-ci-6 |
| amplifier gain, in the channel's configuration and on clare_ia_core alone (project row) | 7.6 to 8.4 | 7.973 to 8.002 | every corner | extracted | clare-ci-6 |
| amplifier settling to 0.25 LSB | 10 us | 3.07 us | ss_hot | extracted | clare-ci-6 |
| amplifier copy ratio at 0.5 V and 1.4 V common mode (project row) | 0.99 to 1.01 | 0.9958 | ff_cold | extracted | clare-ci-6 |
| amplifier CMRR at 1 kHz, worst of 30 samples at 50 mV input and 0.9 V common mode, lower towards full-scale input | 60 dB | 78.8 dB | tt | extracted | clare-ci-6 |
| follower loop phase margin | 45 deg | 70.8 deg | ss_cold | extracted | clare-ci-6 |
| amplifier output offset sigma (project row) | 12 mV | 5.37 mV | ss_cold | extracted | clare-ci-6 |
| mux on resistance, in the channel's configuration and on clare_mux alone (project row) | 5 kOhm | 2.35 kOhm | ss_hot | extracted | clare-ci-6 |
| level shifter delay | 5 ns | 3.57 ns | ss_hot | extracted | clare-ci-6 |
| supply current from vdd, vdd_d and vref, with the routed encoder as transistors | 120 uA | 101.3 uA | tt, 3.3 V | extracted, encoder routed | clare-ci-6 |
| model trip points against the transistors, both modes, all seven comparators | 12 mV | 0.60 mV | every corner | model against the extracted blocks | clare-ci-6 |
| model trip points against the code boundaries (project row) | 60 mV | 1.76 mV | ss_cold | model | clare-ci-6 |
| encoder testbench failures, checks, distinct inputs | 0, 128 at least, 128 | 0, 1935, 128 | | RTL | clare-ci-6 |
| unknown encoder outputs after reset | 0 | 0 | | RTL | clare-ci-6 |
| routing violations, slew, capacitance and fanout violators of the encoder | 0 | 0, 0 | | routed | clare-ci-6 |
| encoder slack with the derate read back from its SDC, slow / fast Liberty | 0 ns at least | 0.46 / 0.19 ns | slow, fast | routed | clare-ci-6 |

The planted faults are all caught: strobe and strobe_b swapped at the bank (function_tt, no decision proven in any of the 8 runs), a NAND hold latch in the comparator's schematic and layout (decision_hold, 6 at every corner), one RG unit left out of the amplifier's schematic and layout (the model's boundary row, 113.9 mV to 114.6 mV on the extracted amplifier, while the agreement row still holds), the model's amplifier gain with the wrong sign (model_trip_agreement, 18.6 mV), a bubble vote with one term lost (the encoder testbench, 301 failures), a latch gate wired to the wrong sense node in the layout (LVS) and 0.9 fF of Metal2 stub on sense_p (comp_balance, 2.25 mV to 2.80 mV).

From the model with the sigmas of run records-2026-12-24-338f241 (amplifier 4.76 mV to 5.37 mV, comparators 3.89 mV to 4.11 mV), every one of 1000 draws reads the exact code at every code centre and corner, and the chance of a wrong code is 5.1e-9 at worst at 5 kOhm (ss_cold) and below 1e-18 at the other centres. With the kit's newer mismatch parameters the amplifier's offset sigma is 7.05 mV and the comparator's 6.85 mV at worst (make kit_margin at 338f241). The crossings, device stress, floorplan coupling, kit-update margin, the amplifier's schematic against its extraction and the model's long records are outside CI, in the datasheet with the run that made them.

## Use

    make demo            # the whole channel at tt, the code for each of the eight tissue resistances
    make check           # builds from source, runs the unit tests and the kit-rule script, then signoff run on each configuration
    make layout          # the drawn cells, build/layout/*.gds
    make layout_plots    # doc/plots/*.png of the drawn cells
    make crossings       # records outside CI: each block's shortest bench at the crossings of the ranges
    make stress          # records outside CI: largest gate and drain voltages of every HV device at 3.6 V
    make kit_margin      # records outside CI: offsets with the kit's newer mismatch parameters
    make ia_breakdown    # records outside CI: amplifier offset with one device group's mismatch on at a time
    make amp_views       # records outside CI: the amplifier's benches on its schematic and on its extraction
    make coupling        # records outside CI: the floorplan extracted with coupling
    make coupling_shift  # records outside CI: trip points of comparators 1 and 7 with and without it
    make records         # records outside CI: offset sigmas at every corner, decision time against overdrive, the model bench at every corner and the model's code, chance of a wrong code and yield
    make plots           # doc/plots/*.png of the records, from the committed record files
    make flow            # the encoder through the stock OpenROAD flow, with its slack and current estimate

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice 45, Icarus Verilog, Yosys, OpenROAD and OpenSTA, OpenROAD-flow-scripts under FLOW_HOME, KLayout, Magic and the IHP SG13G2 kit under PDK_ROOT. gdstk, klayout and matplotlib come from PyPI into build/venv, which the build makes from requirements.txt. signoff judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs what the build uses and calls `make check` with an empty HOME.

The CI run clare-ci-6 took 2192 s. `signoff run` on clare.toml took 1204 s for its rows and 715 s for its planted faults, with every bench's runs sharing the 8 cores, and clare_core.toml 133 s for its rows and 15 s for its faults. The supply bench, with the routed encoder as transistors, reports 330 s of ngspice analysis time at tt. The channel's runs at tt report 10.1 s to 18.4 s of analysis time in their logs with other runs on the machine, against the ceiling of 20 s, and 8.3 s to 13.5 s one run at a time on an otherwise idle machine (a scratch `signoff sim signoff/clare.toml channel --corner tt --samples 0 --at vref_v=1.2 -j 1` at commit 6f90987, with every analog block extracted). The model bench's ngspice runs took 94.4 s to 102.2 s of CPU a corner, inside the plan's 120 s. comp_decision took 180 s to 205 s a corner (its log's elapsed time) against the plan's 20 s (pending list).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and clare_channel.sp, which connects them |
| layout/ | the gdstk scripts that draw the comparator, ladder, level shifter and floorplan (clare_core.py) and the test mux and amplifier (clare_amp.py), the kit-rule script, the coupling extraction and the plot script |
| records/ | configurations and scripts of the records outside CI, and the record files they generate |
| benches/ | ngspice decks, one a bench, the channel's code check, and the model bench in benches/model |
| model/ | the Python model of the channel's trip points and its chance of a wrong code |
| logic/ | the encoder in SystemVerilog, its testbench and reset test, and the build of its Icarus image |
| flow/ | the encoder through the stock OpenROAD flow, its timing at both corners and its current estimate |
| sizing/ | gm/ID and delay tables of the sg13_hv devices, with their generators |
| signoff/ | clare.toml (whole channel), clare_core.toml (the drawn cells), the copies of the locked limits, and pending |
| doc/ | datasheet, design review, failures, and the plots made by make layout_plots and make plots |
| tests/ | unit tests, planted faults |
