* clare_comp: PMOS-input latch-type sense amplifier with untrimmed offset, NOR hold latch
.subckt clare_comp inp inn strobe strobe_b pbias t vdd vdd_d vss

* tail
* The tail is never switched. While strobe is low its current runs through the pair into
* the reset switches, so common idles at its operating level and no stored charge reaches
* it at the strobe. A switched tail left common floating between strobes, and the charge
* of its idle drain at vdd took the integration gain below 4. It costs 7.1 uA a comparator.
* We hold pbias to vdd with a local MOS capacitor against the kick that the tail's drain
* gives it at each decision, about 0.6 pF at its 0.86 V of VSG (sizing table, l 10 um,
* 3.0 fF/um^2).
xdecouple vdd pbias vdd vdd sg13_hv_pmos w=20u l=10u ng=2
* ten w=2u l=2u units against the amplifier's 2.8/2 bias diode give 7.1 uA
xsource common pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=10

* input pair
* gm/ID 12.9 at 3.6 uA, L 0.5 um (sizing table), W L of 4 um^2 for 3.2 mV pair sigma
* The body is on vdd, so the pair sits in the supply's well and no well junction loads
* common. Its body effect keeps common 0.55 V under vdd at T1, ss_cold, 2.7 V.
xin_p sense_p inp common vdd sg13_hv_pmos w=8u l=0.5u ng=2
xin_n sense_n inn common vdd sg13_hv_pmos w=8u l=0.5u ng=2

* latch
* The pair drives the NMOS latch directly. A PMOS latch stacked under the pair would
* lift the pair's drains to VTn + |VTp| before regeneration, above the 1.1 V where the
* pair leaves saturation at the T7 tap (0.40 V). Here they regenerate near VTn.
* 7 mV sigma at 2 um^2, divided by the integration gain of 6.0 to 7.4 (extracted)
xlatch_p sense_p sense_n vss vss sg13_hv_nmos w=2u l=1u
xlatch_n sense_n sense_p vss vss sg13_hv_nmos w=2u l=1u

* reset
* The reset switches hold the sense nodes at vss against the idle tail current until
* strobe rises. Their gates come from strobe through a local inverter, and strobe_b drives
* nothing in this cell.
* 0.5/1, 4.7 fF on strobe, 0.13 ns into the reset gates (delay table)
xrst_n rst strobe vss vss sg13_hv_nmos w=0.5u l=1u
xrst_p rst strobe vdd vdd sg13_hv_pmos w=0.5u l=1u
xreset_p sense_p rst vss vss sg13_hv_nmos w=1u l=0.6u
xreset_n sense_n rst vss vss sg13_hv_nmos w=1u l=0.6u

* winner detectors
* The winning node only rises to the pair's source, 1.2 V at T7 at ff_cold, so the
* detectors switch low, a strong NMOS against a weak PMOS (delay table, 2/0.6 with
* 0.5/2). They also give both sense nodes the same load whatever the hold latch holds.
xdetect_pn level_p sense_p vss vss sg13_hv_nmos w=2u l=0.6u
xdetect_pp level_p sense_p vdd vdd sg13_hv_pmos w=0.5u l=2u
xdetect_nn level_n sense_n vss vss sg13_hv_nmos w=2u l=0.6u
xdetect_np level_n sense_n vdd vdd sg13_hv_pmos w=0.5u l=2u
* 1/0.6 with 2/0.5, 70 ps into the latch gates (delay table)
xclear_n clear level_p vss vss sg13_hv_nmos w=1u l=0.6u
xclear_p clear level_p vdd vdd sg13_hv_pmos w=2u l=0.5u
xset_n set level_n vss vss sg13_hv_nmos w=1u l=0.6u
xset_p set level_n vdd vdd sg13_hv_pmos w=2u l=0.5u

* NOR hold latch
* set and clear are both low while strobe is low, and a NOR latch holds on 0/0
xnor_set_a q_b set vss vss sg13_hv_nmos w=1u l=0.6u
xnor_set_b q_b q vss vss sg13_hv_nmos w=1u l=0.6u
xnor_set_c set_mid set vdd vdd sg13_hv_pmos w=2u l=0.5u
xnor_set_d q_b q set_mid vdd sg13_hv_pmos w=2u l=0.5u
xnor_clear_a q clear vss vss sg13_hv_nmos w=1u l=0.6u
xnor_clear_b q q_b vss vss sg13_hv_nmos w=1u l=0.6u
xnor_clear_c clear_mid clear vdd vdd sg13_hv_pmos w=2u l=0.5u
xnor_clear_d q q_b clear_mid vdd sg13_hv_pmos w=2u l=0.5u

* core-level output
* on vdd_d, so the PMOS is off with its gate at vdd, 2/0.5 for drive at 1.08 V
xout_n t q_b vss vss sg13_hv_nmos w=1u l=0.6u
xout_p t q_b vdd_d vdd_d sg13_hv_pmos w=2u l=0.5u
.ends clare_comp
