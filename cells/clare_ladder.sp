* CLARE reference ladder, thirty rhigh units from vref to vss
.subckt clare_ladder vref t1 t2 t3 t4 t5 t6 t7 vss

* ladder units
* w 2 um, l 14 um: 9.997 kOhm at tt (rhigh model, simulated), 4.0 uA at 1.2 V and 27 C
xr1 vref n1 vss rhigh w=2u l=14u
xr2 n1 t1 vss rhigh w=2u l=14u
xr3 t1 n3 vss rhigh w=2u l=14u
xr4 n3 n4 vss rhigh w=2u l=14u
xr5 n4 t2 vss rhigh w=2u l=14u
xr6 t2 n6 vss rhigh w=2u l=14u
xr7 n6 n7 vss rhigh w=2u l=14u
xr8 n7 t3 vss rhigh w=2u l=14u
xr9 t3 n9 vss rhigh w=2u l=14u
xr10 n9 n10 vss rhigh w=2u l=14u
xr11 n10 t4 vss rhigh w=2u l=14u
xr12 t4 n12 vss rhigh w=2u l=14u
xr13 n12 n13 vss rhigh w=2u l=14u
xr14 n13 t5 vss rhigh w=2u l=14u
xr15 t5 n15 vss rhigh w=2u l=14u
xr16 n15 n16 vss rhigh w=2u l=14u
xr17 n16 t6 vss rhigh w=2u l=14u
xr18 t6 n18 vss rhigh w=2u l=14u
xr19 n18 n19 vss rhigh w=2u l=14u
xr20 n19 t7 vss rhigh w=2u l=14u
xr21 t7 n21 vss rhigh w=2u l=14u
xr22 n21 n22 vss rhigh w=2u l=14u
xr23 n22 n23 vss rhigh w=2u l=14u
xr24 n23 n24 vss rhigh w=2u l=14u
xr25 n24 n25 vss rhigh w=2u l=14u
xr26 n25 n26 vss rhigh w=2u l=14u
xr27 n26 n27 vss rhigh w=2u l=14u
xr28 n27 n28 vss rhigh w=2u l=14u
xr29 n28 n29 vss rhigh w=2u l=14u
xr30 n29 vss vss rhigh w=2u l=14u

* end dummies
xrdummy_top vss vss vss rhigh w=2u l=14u
xrdummy_bottom vss vss vss rhigh w=2u l=14u

* tap capacitors
* 16.9 um square: 0.43 pF, C_bus/7, so one comparator's kickback on its tap matches seven on the bus
xc1 t1 vss cap_cmim w=16.9u l=16.9u
xc2 t2 vss cap_cmim w=16.9u l=16.9u
xc3 t3 vss cap_cmim w=16.9u l=16.9u
xc4 t4 vss cap_cmim w=16.9u l=16.9u
xc5 t5 vss cap_cmim w=16.9u l=16.9u
xc6 t6 vss cap_cmim w=16.9u l=16.9u
xc7 t7 vss cap_cmim w=16.9u l=16.9u

.ends clare_ladder
