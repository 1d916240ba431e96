* CLARE comparator bus source select, amp in normal mode, atest in test mode
.subckt clare_mux amp atest bus test test_b vdd vss

* normal path, on while test is low
* NMOS w 4 um carries the low end, and with the PMOS ron stays under 2.4 kOhm to 1.3 V (worst ss, 2.7 V, 85 C, simulated)
xmn_amp amp test_b bus vss sg13_hv_nmos w=4u l=0.6u ng=1
* PMOS w 8 um holds ron near 1.3 V, where body effect leaves the NMOS little overdrive
xmp_amp amp test bus vdd sg13_hv_pmos w=8u l=0.5u ng=1

* test path, on while test is high
* same pair as the normal path, so both modes load the bus alike
xmn_atest atest test bus vss sg13_hv_nmos w=4u l=0.6u ng=1
xmp_atest atest test_b bus vdd sg13_hv_pmos w=8u l=0.5u ng=1

* bus capacitor
* 43.9 um square: 2.90 pF, and the switches and wire (39 fF) and seven comparator gates (about 50 fF) bring C_bus to 3.0 pF
xcbus bus vss cap_cmim w=43.9u l=43.9u

.ends clare_mux
