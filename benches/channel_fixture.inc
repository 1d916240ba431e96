* channel surroundings shared by the whole-channel benches

* reference and tester
* test_en stays low unless a case sets test_on, and then falls at test_fall
.param atest_v=0.6 test_on=0 test_fall=1u
vtest test_src 0 pwl(0 {test_on*vdd_d} {test_fall} {test_on*vdd_d} {test_fall+1n} 0)
vref vref_src 0 {vref_v}
rref vref_src vref 500
vatest atest_src 0 {atest_v}
ratest atest_src atest 1k
rtest test_src test_en 1k

* stimulator return and output resistance
vhold hold 0 0.9
rstim vin_p hold 100meg
rreturn vin_n hold 100

* electrodes and tissue
relec_p vin_p elec_p 1meg
celec_p vin_p elec_p 100n
rtis elec_p elec_n {rtissue}
relec_n elec_n vin_n 1meg
celec_n elec_n vin_n 100n

xchan vin_p vin_n vref ibias atest strobe test_en d1 d2 d3 d4 d5 d6 d7 vdd vdd_d 0 clare_channel
