* clare_ia: current-mode instrumentation amplifier, amp = vref - 8 (vin_p - vin_n)

* clare_ia_core is drawn with the follower loops cut between each follower's drain Y and
* its shunt gate G, and with the sources of the shunts and copies on ports of their own
* (sh_p co_p sh_n co_n). ia_loop breaks the loops there and ia_step reads the copy ratio
* there, both on the extracted core. clare_ia joins Y to G and the four sources to vss.

.subckt clare_ia vin_p vin_n vref amp ibias pbias vdd vss
xcore vin_p vin_n vref amp ibias pbias vdd vss y_p y_p y_n y_n vss vss vss vss clare_ia_core
.ends clare_ia

.subckt clare_ia_core vin_p vin_n vref amp ibias pbias vdd vss y_p g_p y_n g_n sh_p co_p sh_n co_n

* bias from ibias
* ibias master, gm/ID 5.7 at 1 uA and l 12 um, strong inversion for mirror matching (sizing table);
* the X sources are seven units of it
xmpb  ibias ibias vdd vdd sg13_hv_pmos w=8u l=12u
* 1 uA copies into the NMOS master, the vcn diode and the sinks' master
xmpb1 nb   ibias vdd vdd sg13_hv_pmos w=8u l=12u
xmpb2 vcn  ibias vdd vdd sg13_hv_pmos w=8u l=12u
xmpb3 ns   ibias vdd vdd sg13_hv_pmos w=8u l=12u
* sinks' master, gm/ID 6.3 at 1 uA, l 32 um for matching, no cascode needed at Y
xmns  ns   ns  vss vss sg13_hv_nmos w=8u l=32u
* vcn diode, gm/ID 6.5 at 1 uA, sets about 0.2 V on every cascoded NMOS drain
xmnvc vcn vcn vss vss sg13_hv_nmos w=1u l=4u
* NMOS master, gm/ID 13.8 at 1 uA with 0.19 V on its drain, wide-swing cascoded
xmnb  nbd  nb  vss vss sg13_hv_nmos w=8u l=4u
xmnbc nb   vcn nbd vss sg13_hv_nmos w=8u l=1u
* vcp diode, gm/ID 2.9 at 1 uA, leaves 0.4 V to 0.45 V across the fold mirror
xmnp  npd  nb  vss vss sg13_hv_nmos w=8u l=4u
xmnpc vcp  vcn npd vss sg13_hv_nmos w=8u l=1u
xmpvc vcp  vcp vdd vdd sg13_hv_pmos w=1u l=6u
* pbias diode, 1 uA; the comparators' tails are ten w 2 um, l 2 um units, so this
* 2.8/2 diode gives them 7.1 uA, which keeps their integration gain above 4 at fast, 85 C
xmnq  nqd  nb  vss vss sg13_hv_nmos w=8u l=4u
xmnqc pbias vcn nqd vss sg13_hv_nmos w=8u l=1u
xmpq  pbias pbias vdd vdd sg13_hv_pmos w=2.8u l=2u
* 1 pF holds pbias against the tails' kick
xcpb  pbias vdd cap_cmim w=25.8u l=25.8u

* follower p
* 7 uA into X, seven units of the ibias master, 0.2 V above saturation at 1.4 V input and 2.7 V
xmsp  x_p  ibias vdd vdd sg13_hv_pmos w=8u l=12u m=7
* follower, bulk at its source, gm/ID 17.7 at 2 uA, wide for a small VSG at 1.4 V input
* and 480 um2 for its VT, which goes straight to the input
xmfp  y_p  vin_p x_p x_p sg13_hv_pmos w=120u l=4u ng=8
* 2 uA sink, two units of its master
xmkp  y_p  ns  vss vss sg13_hv_nmos w=8u l=32u m=2
* shunt, gm/ID 8.2 at 5 uA, l 20 um because its VT sets most of the offset. At full scale
* the n side reaches the edge of saturation, as its copy does. Cascode at gm/ID 20.
xmhp  hp   g_p sh_p vss sg13_hv_nmos w=48u l=20u ng=4
xmhpc x_p  vcn hp  vss sg13_hv_nmos w=64u l=2u ng=4

* follower n
xmsn  x_n  ibias vdd vdd sg13_hv_pmos w=8u l=12u m=7
xmfn  y_n  vin_n x_n x_n sg13_hv_pmos w=120u l=4u ng=8
xmkn  y_n  ns  vss vss sg13_hv_nmos w=8u l=32u m=2
xmhn  hn   g_n sh_n vss sg13_hv_nmos w=48u l=20u ng=4
xmhnc x_n  vcn hn  vss sg13_hv_nmos w=64u l=2u ng=4

* R1 = 2 x 25 kOhm, rppd w 1 um and l 97 um a unit
xr1a x_p r1m vss rppd w=1u l=97u
xr1b r1m x_n vss rppd w=1u l=97u

* copies
* side n copy sinks from amp, same size and drain voltage as its shunt
xmcn  cn   g_n co_n vss sg13_hv_nmos w=48u l=20u ng=4
xmcnc amp  vcn cn  vss sg13_hv_nmos w=64u l=2u ng=4
* side p copy into the fold, same size and drain voltage as its shunt
xmcp  cp   g_p co_p vss sg13_hv_nmos w=48u l=20u ng=4
xmcpc fin  vcn cp  vss sg13_hv_nmos w=64u l=2u ng=4
* fold mirror, gm/ID 5.0 at 4 uA for matching, room that the output (never far above vref)
* leaves it; cascodes at gm/ID 16
xmfa  fa   fin vdd vdd sg13_hv_pmos w=24u l=12u ng=2
xmfac fin  vcp fa  vdd sg13_hv_pmos w=40u l=1u
xmfb  fb   fin vdd vdd sg13_hv_pmos w=24u l=12u ng=2
xmfbc amp  vcp fb  vdd sg13_hv_pmos w=40u l=1u

* RG = 8 x 25 kOhm from vref to amp
xrg1 vref rg1 vss rppd w=1u l=97u
xrg2 rg1  rg2 vss rppd w=1u l=97u
xrg3 rg2  rg3 vss rppd w=1u l=97u
xrg4 rg3  rg4 vss rppd w=1u l=97u
xrg5 rg4  rg5 vss rppd w=1u l=97u
xrg6 rg5  rg6 vss rppd w=1u l=97u
xrg7 rg6  rg7 vss rppd w=1u l=97u
xrg8 rg7  amp vss rppd w=1u l=97u
* dummies at the ends of the array
xrd1 vss vss vss rppd w=1u l=97u
xrd2 vss vss vss rppd w=1u l=97u

.ends clare_ia_core
