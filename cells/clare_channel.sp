* CLARE channel: amplifier, ladder, test mux, seven comparators and the two level shifters

.subckt clare_channel vin_p vin_n vref ibias atest strobe test_en d1 d2 d3 d4 d5 d6 d7 vdd vdd_d vss

* amplifier and bias
xia vin_p vin_n vref amp ibias pbias vdd vss clare_ia

* trip points
xladder vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss clare_ladder

* bus source and its capacitor
xmux amp atest bus test test_b vdd vss clare_mux

* level shifters
xstrobe strobe strobe_hv strobe_hv_b vdd_d vdd vss clare_lvlup
xtest test_en test test_b vdd_d vdd vss clare_lvlup

* comparator bank, comparator k trips when the bus falls below tap k
xcomp1 tap1 bus strobe_hv strobe_hv_b pbias d1 vdd vdd_d vss clare_comp
xcomp2 tap2 bus strobe_hv strobe_hv_b pbias d2 vdd vdd_d vss clare_comp
xcomp3 tap3 bus strobe_hv strobe_hv_b pbias d3 vdd vdd_d vss clare_comp
xcomp4 tap4 bus strobe_hv strobe_hv_b pbias d4 vdd vdd_d vss clare_comp
xcomp5 tap5 bus strobe_hv strobe_hv_b pbias d5 vdd vdd_d vss clare_comp
xcomp6 tap6 bus strobe_hv strobe_hv_b pbias d6 vdd vdd_d vss clare_comp
xcomp7 tap7 bus strobe_hv strobe_hv_b pbias d7 vdd vdd_d vss clare_comp

* amplifier output wire to the mux, estimated; the floorplan does not place the amplifier or the mux yet
cw_amp amp vss 20f

* floorplan wiring of clare_core
* From `make coupling`: Magic, flat clare_core with coupling, less its seven comparators and
* its ladder, which carry their own. Differences under 0.01 fF and the two negative ones
* (pbias -2.8 fF and strobe_b -0.07 fF to vss, fringe that abutment takes away) are left out.
cf_bus bus vss 2.86f
cf_strobe strobe_hv vss 0.34f
cf_strobe_pair strobe_hv strobe_hv_b 1.47f
cf_strobe_b_vdd_d strobe_hv_b vdd_d 1.47f
cf_pbias_vdd pbias vdd 3.18f
cf_tap1 tap1 vss 3.89f
cf_tap2 tap2 vss 2.53f
cf_tap3 tap3 vss 1.85f
cf_tap4 tap4 vss 0.76f
cf_tap5 tap5 vss 1.85f
cf_tap6 tap6 vss 2.53f
cf_tap7 tap7 vss 3.87f
cf_tap1_tap2 tap1 tap2 0.36f
cf_tap6_tap7 tap6 tap7 0.36f

* strobe lines from the level shifters to the bank, estimated; the floorplan does not place the shifters yet
cw_strobe strobe_hv vss 20f
cw_strobe_b strobe_hv_b vss 20f
.ends clare_channel
