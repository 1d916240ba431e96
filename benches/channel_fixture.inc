* channel surroundings shared by the whole-channel benches

* reference and tester
vref vref_src 0 {vref_v}
rref vref_src vref 500
vatest atest_src 0 0.6
ratest atest_src atest 1k
vtest test_src 0 0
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
