* clare_lvlup: cross-coupled level shifter from vdd_d to vdd with buffered outputs
.subckt clare_lvlup in out out_b vdd_d vdd vss

* input inverter on vdd_d
* 6/0.5 PMOS because it pulls up with only 1.08 V at ss
xinv_n in_b in vss vss sg13_hv_nmos w=2u l=0.6u
xinv_p in_b in vdd_d vdd_d sg13_hv_pmos w=6u l=0.5u

* shifter
* Sized at slow process, -20 C, vdd 3.6 V and vdd_d 1.08 V, where the pull-downs are
* weakest against the loads. There each 8/0.6 NMOS sinks 125 uA at half supply against
* 55 uA from a 0.5/1 PMOS, a margin of 2.3. With the pull-downs cut to 3 um the
* shifter still switches there, within 3.7 ns.
xpull up_b in vss vss sg13_hv_nmos w=8u l=0.6u
xpull_b up in_b vss vss sg13_hv_nmos w=8u l=0.6u
xload up_b up vdd vdd sg13_hv_pmos w=0.5u l=1u
xload_b up up_b vdd vdd sg13_hv_pmos w=0.5u l=1u

* output buffers
* Both outputs come from up_b, which falls fast when in rises, so strobe_b follows
* strobe by one stage. The dummy inverter gives up the same load as up_b.
* 0.5/0.6 with 1/0.5, 4 fF on up_b (delay table)
xbuf_n drive up_b vss vss sg13_hv_nmos w=0.5u l=0.6u
xbuf_p drive up_b vdd vdd sg13_hv_pmos w=1u l=0.5u
xdummy_n dummy up vss vss sg13_hv_nmos w=0.5u l=0.6u
xdummy_p dummy up vdd vdd sg13_hv_pmos w=1u l=0.5u
* 1/0.6 with 2/0.5 into 31 fF, about 0.2 ns (delay table)
xpre_n drive_b drive vss vss sg13_hv_nmos w=1u l=0.6u
xpre_p drive_b drive vdd vdd sg13_hv_pmos w=2u l=0.5u
* out carries seven reset inverters (33 fF), the out_b buffer and the line, about 70 fF
* 4/0.6 with 8/0.5, 0.15 ns to 0.19 ns into 100 fF (delay table)
xout_n out drive_b vss vss sg13_hv_nmos w=4u l=0.6u
xout_p out drive_b vdd vdd sg13_hv_pmos w=8u l=0.5u
* out_b carries seven tail switches and the line, about 40 fF
* 2/0.6 with 4/0.5, 0.15 ns into 50 fF (delay table)
xoutb_n out_b out vss vss sg13_hv_nmos w=2u l=0.6u
xoutb_p out_b out vdd vdd sg13_hv_pmos w=4u l=0.5u
.ends clare_lvlup
