CLARE model: input-referred noise of the comparator's pair while it integrates

* The pair of clare_comp (xin_p, xin_n) at its integration bias, 7.1 uA from the tail and
* both drains at 0.3 V, about halfway to the latch's threshold. The latch's noise is left
* out, because the integration gain divides it by 4 or more. ngspice has no periodic
* noise, so this density over the integration's bandwidth is an estimate.
.param common_level=0.76

vdd vdd 0 {vdd}
itail vdd common 7.1u
vcm inn 0 {common_level}
vdiff inp inn dc 0 ac 1
xin_p sense_p inp common vdd sg13_hv_pmos w=8u l=0.5u ng=2
xin_n sense_n inn common vdd sg13_hv_pmos w=8u l=0.5u ng=2

* drain currents into 0.3 V, read as voltages
vsense_p sense_p drain 0
vsense_n sense_n drain 0
vdrain drain 0 0.3
hsense_p out_p 0 vsense_p 1
hsense_n out_n 0 vsense_n 1

.control
set num_threads=1
noise v(out_p, out_n) vdiff lin 1 100meg 100meg
setplot noise1
let density = inoise_spectrum
echo "pair_noise_density = $&density"
.endc
.end
