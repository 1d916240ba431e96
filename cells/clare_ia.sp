* CLARE instrumentation amplifier: current-mode, gain 2 RG / R1 = 8, amp = vref - 8 (vin_p - vin_n)
*
* Each input buffer is a flipped voltage follower. The PMOS follower mf (bulk at its source X)
* carries the 2 uA that the long-channel sink at its drain Y holds, so X = vin + a fixed VSG.
* X is fed with 7 uA from vdd; the NMOS shunt msh at X (gate driven from Y) absorbs
* IQ -+ IR1 (IQ = 5 uA), IR1 = (X_p - X_n) / R1. Each shunt has its own cascode on the copies'
* line vcn, so shunt and copies sit at one drain voltage (design review R2). Side n's copy
* sinks from amp; side p's copy is folded through a wide-swing cascoded PMOS mirror (input and
* output at equal VSD) and sources into amp, so 2 IR1 flows from vref through RG.
* R1 = 2 and RG = 8 identical 25 kOhm rppd units, plus two dummies (one array in layout).
* Every bias comes from ibias (1 uA sunk into the pin) through mirrors; nothing is self-biased.
* pbias: diode-connected sg13_hv_pmos w=2u l=2u carrying 1 uA, the comparators' tail reference.
* About 30 uA from vdd at tt, 3.3 V (7 + 7 followers, 5 + 5 fold, 6 bias; ibias's own 1 uA).
* Sizes: the X sources, sinks, shunts and copies are long for matching (IA offset sigma about
* 13 mV at the output over 30 draws at tt); shunts and copies sit at about 0.2 V under
* wide-swing cascodes, which keeps amp linear down to about 0.35 V.
*
* clare_ia_core has the loop of each follower cut between Y (the follower's drain) and the
* shunt gate G, so that the loop-gain bench (benches/ia_loop.sp) can break it with every
* load of the cell in place. clare_ia joins them and is the cell.

.subckt clare_ia vin_p vin_n vref amp ibias pbias vdd vss
xcore vin_p vin_n vref amp ibias pbias vdd vss y_p y_p y_n y_n clare_ia_core
.ends clare_ia

.subckt clare_ia_core vin_p vin_n vref amp ibias pbias vdd vss y_p g_p y_n g_n

* ---- bias, all from ibias ----
* ibias master: PMOS diode at the pin (1 uA)
xmpb  ibias ibias vdd vdd sg13_hv_pmos w=4u l=6u
* PMOS copies: 1 uA into the NMOS master, 1 uA into the vcn diode
xmpb1 nb   ibias vdd vdd sg13_hv_pmos w=4u l=6u
xmpb2 vcn  ibias vdd vdd sg13_hv_pmos w=4u l=6u
* 1 uA into the sinks' master
xmpb3 ns   ibias vdd vdd sg13_hv_pmos w=4u l=6u
* sinks' master: long and in strong inversion, for matching (no cascode)
xmns  ns   ns  vss vss sg13_hv_nmos w=4u l=16u
* vcn: wide-swing cascode line of every NMOS cascode
xmnvc vcn vcn vss vss sg13_hv_nmos w=1.2u l=4u
* NMOS master, wide-swing cascoded (diode taken from the cascode's drain)
xmnb  nbd  nb  vss vss sg13_hv_nmos w=8u l=4u
xmnbc nb   vcn nbd vss sg13_hv_nmos w=8u l=1u
* 1 uA into the PMOS cascode line vcp
xmnp  npd  nb  vss vss sg13_hv_nmos w=8u l=4u
xmnpc vcp  vcn npd vss sg13_hv_nmos w=8u l=1u
xmpvc vcp  vcp vdd vdd sg13_hv_pmos w=1.5u l=4u
* 1 uA into the pbias diode (interface device: w=2u l=2u, decoupled to vdd)
xmnq  nqd  nb  vss vss sg13_hv_nmos w=8u l=4u
xmnqc pbias vcn nqd vss sg13_hv_nmos w=8u l=1u
xmpq  pbias pbias vdd vdd sg13_hv_pmos w=2u l=2u
xcpb  pbias vdd cap_cmim w=25.8u l=25.8u

* ---- follower p ----
* 7 uA into X
xmsp  x_p  ibias vdd vdd sg13_hv_pmos w=28u l=6u
* PMOS follower, bulk at its source
xmfp  y_p  vin_p x_p x_p sg13_hv_pmos w=60u l=2u
* 2 uA sink at Y
xmkp  y_p  ns  vss vss sg13_hv_nmos w=8u l=16u
* shunt and its own cascode
xmhp  hp   g_p vss vss sg13_hv_nmos w=64u l=6u
xmhpc x_p  vcn hp  vss sg13_hv_nmos w=64u l=2u

* ---- follower n ----
xmsn  x_n  ibias vdd vdd sg13_hv_pmos w=28u l=6u
xmfn  y_n  vin_n x_n x_n sg13_hv_pmos w=60u l=2u
xmkn  y_n  ns  vss vss sg13_hv_nmos w=8u l=16u
xmhn  hn   g_n vss vss sg13_hv_nmos w=64u l=6u
xmhnc x_n  vcn hn  vss sg13_hv_nmos w=64u l=2u

* ---- R1 = 2 x 25 kOhm between the X nodes ----
xr1a x_p r1m vss rppd w=1u l=97u
xr1b r1m x_n vss rppd w=1u l=97u

* ---- copies ----
* side n: copy of the n shunt sinks from amp
xmcn  cn   g_n vss vss sg13_hv_nmos w=64u l=6u
xmcnc amp  vcn cn  vss sg13_hv_nmos w=64u l=2u
* side p: copy of the p shunt into the PMOS fold mirror
xmcp  cp   g_p vss vss sg13_hv_nmos w=64u l=6u
xmcpc fin  vcn cp  vss sg13_hv_nmos w=64u l=2u
* fold: wide-swing cascoded PMOS mirror, input and output at equal VSD, sources into amp
xmfa  fa   fin vdd vdd sg13_hv_pmos w=40u l=4u
xmfac fin  vcp fa  vdd sg13_hv_pmos w=40u l=1u
xmfb  fb   fin vdd vdd sg13_hv_pmos w=40u l=4u
xmfbc amp  vcp fb  vdd sg13_hv_pmos w=40u l=1u

* ---- RG = 8 x 25 kOhm from vref to amp ----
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
