* Domain load of the rail pair: 30-stage inverter chain at fan-out 5, lvt at L 0.35 um, 20 pF on each local line

.param line_cap = 20p

* INVERTERS
* An inverter whose input is low has its off NMOS on VSSL; one whose input is high has its off PMOS on VDDL.
.subckt domain_inv_low in out vdd vddl vss vssl
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xn out in vssl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends domain_inv_low

.subckt domain_inv_high in out vdd vddl vss vssl
xp out in vddl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends domain_inv_high

* CHAIN
* The chain input is held low, so odd stages see a low input.
.subckt domain vdd vddl vss vssl
vin n0 vss 0
xs1 n0 n1 vdd vddl vss vssl domain_inv_low
xd1_1 n1 dummy1_1 vdd vddl vss vssl domain_inv_high
xd1_2 n1 dummy1_2 vdd vddl vss vssl domain_inv_high
xd1_3 n1 dummy1_3 vdd vddl vss vssl domain_inv_high
xd1_4 n1 dummy1_4 vdd vddl vss vssl domain_inv_high
xs2 n1 n2 vdd vddl vss vssl domain_inv_high
xd2_1 n2 dummy2_1 vdd vddl vss vssl domain_inv_low
xd2_2 n2 dummy2_2 vdd vddl vss vssl domain_inv_low
xd2_3 n2 dummy2_3 vdd vddl vss vssl domain_inv_low
xd2_4 n2 dummy2_4 vdd vddl vss vssl domain_inv_low
xs3 n2 n3 vdd vddl vss vssl domain_inv_low
xd3_1 n3 dummy3_1 vdd vddl vss vssl domain_inv_high
xd3_2 n3 dummy3_2 vdd vddl vss vssl domain_inv_high
xd3_3 n3 dummy3_3 vdd vddl vss vssl domain_inv_high
xd3_4 n3 dummy3_4 vdd vddl vss vssl domain_inv_high
xs4 n3 n4 vdd vddl vss vssl domain_inv_high
xd4_1 n4 dummy4_1 vdd vddl vss vssl domain_inv_low
xd4_2 n4 dummy4_2 vdd vddl vss vssl domain_inv_low
xd4_3 n4 dummy4_3 vdd vddl vss vssl domain_inv_low
xd4_4 n4 dummy4_4 vdd vddl vss vssl domain_inv_low
xs5 n4 n5 vdd vddl vss vssl domain_inv_low
xd5_1 n5 dummy5_1 vdd vddl vss vssl domain_inv_high
xd5_2 n5 dummy5_2 vdd vddl vss vssl domain_inv_high
xd5_3 n5 dummy5_3 vdd vddl vss vssl domain_inv_high
xd5_4 n5 dummy5_4 vdd vddl vss vssl domain_inv_high
xs6 n5 n6 vdd vddl vss vssl domain_inv_high
xd6_1 n6 dummy6_1 vdd vddl vss vssl domain_inv_low
xd6_2 n6 dummy6_2 vdd vddl vss vssl domain_inv_low
xd6_3 n6 dummy6_3 vdd vddl vss vssl domain_inv_low
xd6_4 n6 dummy6_4 vdd vddl vss vssl domain_inv_low
xs7 n6 n7 vdd vddl vss vssl domain_inv_low
xd7_1 n7 dummy7_1 vdd vddl vss vssl domain_inv_high
xd7_2 n7 dummy7_2 vdd vddl vss vssl domain_inv_high
xd7_3 n7 dummy7_3 vdd vddl vss vssl domain_inv_high
xd7_4 n7 dummy7_4 vdd vddl vss vssl domain_inv_high
xs8 n7 n8 vdd vddl vss vssl domain_inv_high
xd8_1 n8 dummy8_1 vdd vddl vss vssl domain_inv_low
xd8_2 n8 dummy8_2 vdd vddl vss vssl domain_inv_low
xd8_3 n8 dummy8_3 vdd vddl vss vssl domain_inv_low
xd8_4 n8 dummy8_4 vdd vddl vss vssl domain_inv_low
xs9 n8 n9 vdd vddl vss vssl domain_inv_low
xd9_1 n9 dummy9_1 vdd vddl vss vssl domain_inv_high
xd9_2 n9 dummy9_2 vdd vddl vss vssl domain_inv_high
xd9_3 n9 dummy9_3 vdd vddl vss vssl domain_inv_high
xd9_4 n9 dummy9_4 vdd vddl vss vssl domain_inv_high
xs10 n9 n10 vdd vddl vss vssl domain_inv_high
xd10_1 n10 dummy10_1 vdd vddl vss vssl domain_inv_low
xd10_2 n10 dummy10_2 vdd vddl vss vssl domain_inv_low
xd10_3 n10 dummy10_3 vdd vddl vss vssl domain_inv_low
xd10_4 n10 dummy10_4 vdd vddl vss vssl domain_inv_low
xs11 n10 n11 vdd vddl vss vssl domain_inv_low
xd11_1 n11 dummy11_1 vdd vddl vss vssl domain_inv_high
xd11_2 n11 dummy11_2 vdd vddl vss vssl domain_inv_high
xd11_3 n11 dummy11_3 vdd vddl vss vssl domain_inv_high
xd11_4 n11 dummy11_4 vdd vddl vss vssl domain_inv_high
xs12 n11 n12 vdd vddl vss vssl domain_inv_high
xd12_1 n12 dummy12_1 vdd vddl vss vssl domain_inv_low
xd12_2 n12 dummy12_2 vdd vddl vss vssl domain_inv_low
xd12_3 n12 dummy12_3 vdd vddl vss vssl domain_inv_low
xd12_4 n12 dummy12_4 vdd vddl vss vssl domain_inv_low
xs13 n12 n13 vdd vddl vss vssl domain_inv_low
xd13_1 n13 dummy13_1 vdd vddl vss vssl domain_inv_high
xd13_2 n13 dummy13_2 vdd vddl vss vssl domain_inv_high
xd13_3 n13 dummy13_3 vdd vddl vss vssl domain_inv_high
xd13_4 n13 dummy13_4 vdd vddl vss vssl domain_inv_high
xs14 n13 n14 vdd vddl vss vssl domain_inv_high
xd14_1 n14 dummy14_1 vdd vddl vss vssl domain_inv_low
xd14_2 n14 dummy14_2 vdd vddl vss vssl domain_inv_low
xd14_3 n14 dummy14_3 vdd vddl vss vssl domain_inv_low
xd14_4 n14 dummy14_4 vdd vddl vss vssl domain_inv_low
xs15 n14 n15 vdd vddl vss vssl domain_inv_low
xd15_1 n15 dummy15_1 vdd vddl vss vssl domain_inv_high
xd15_2 n15 dummy15_2 vdd vddl vss vssl domain_inv_high
xd15_3 n15 dummy15_3 vdd vddl vss vssl domain_inv_high
xd15_4 n15 dummy15_4 vdd vddl vss vssl domain_inv_high
xs16 n15 n16 vdd vddl vss vssl domain_inv_high
xd16_1 n16 dummy16_1 vdd vddl vss vssl domain_inv_low
xd16_2 n16 dummy16_2 vdd vddl vss vssl domain_inv_low
xd16_3 n16 dummy16_3 vdd vddl vss vssl domain_inv_low
xd16_4 n16 dummy16_4 vdd vddl vss vssl domain_inv_low
xs17 n16 n17 vdd vddl vss vssl domain_inv_low
xd17_1 n17 dummy17_1 vdd vddl vss vssl domain_inv_high
xd17_2 n17 dummy17_2 vdd vddl vss vssl domain_inv_high
xd17_3 n17 dummy17_3 vdd vddl vss vssl domain_inv_high
xd17_4 n17 dummy17_4 vdd vddl vss vssl domain_inv_high
xs18 n17 n18 vdd vddl vss vssl domain_inv_high
xd18_1 n18 dummy18_1 vdd vddl vss vssl domain_inv_low
xd18_2 n18 dummy18_2 vdd vddl vss vssl domain_inv_low
xd18_3 n18 dummy18_3 vdd vddl vss vssl domain_inv_low
xd18_4 n18 dummy18_4 vdd vddl vss vssl domain_inv_low
xs19 n18 n19 vdd vddl vss vssl domain_inv_low
xd19_1 n19 dummy19_1 vdd vddl vss vssl domain_inv_high
xd19_2 n19 dummy19_2 vdd vddl vss vssl domain_inv_high
xd19_3 n19 dummy19_3 vdd vddl vss vssl domain_inv_high
xd19_4 n19 dummy19_4 vdd vddl vss vssl domain_inv_high
xs20 n19 n20 vdd vddl vss vssl domain_inv_high
xd20_1 n20 dummy20_1 vdd vddl vss vssl domain_inv_low
xd20_2 n20 dummy20_2 vdd vddl vss vssl domain_inv_low
xd20_3 n20 dummy20_3 vdd vddl vss vssl domain_inv_low
xd20_4 n20 dummy20_4 vdd vddl vss vssl domain_inv_low
xs21 n20 n21 vdd vddl vss vssl domain_inv_low
xd21_1 n21 dummy21_1 vdd vddl vss vssl domain_inv_high
xd21_2 n21 dummy21_2 vdd vddl vss vssl domain_inv_high
xd21_3 n21 dummy21_3 vdd vddl vss vssl domain_inv_high
xd21_4 n21 dummy21_4 vdd vddl vss vssl domain_inv_high
xs22 n21 n22 vdd vddl vss vssl domain_inv_high
xd22_1 n22 dummy22_1 vdd vddl vss vssl domain_inv_low
xd22_2 n22 dummy22_2 vdd vddl vss vssl domain_inv_low
xd22_3 n22 dummy22_3 vdd vddl vss vssl domain_inv_low
xd22_4 n22 dummy22_4 vdd vddl vss vssl domain_inv_low
xs23 n22 n23 vdd vddl vss vssl domain_inv_low
xd23_1 n23 dummy23_1 vdd vddl vss vssl domain_inv_high
xd23_2 n23 dummy23_2 vdd vddl vss vssl domain_inv_high
xd23_3 n23 dummy23_3 vdd vddl vss vssl domain_inv_high
xd23_4 n23 dummy23_4 vdd vddl vss vssl domain_inv_high
xs24 n23 n24 vdd vddl vss vssl domain_inv_high
xd24_1 n24 dummy24_1 vdd vddl vss vssl domain_inv_low
xd24_2 n24 dummy24_2 vdd vddl vss vssl domain_inv_low
xd24_3 n24 dummy24_3 vdd vddl vss vssl domain_inv_low
xd24_4 n24 dummy24_4 vdd vddl vss vssl domain_inv_low
xs25 n24 n25 vdd vddl vss vssl domain_inv_low
xd25_1 n25 dummy25_1 vdd vddl vss vssl domain_inv_high
xd25_2 n25 dummy25_2 vdd vddl vss vssl domain_inv_high
xd25_3 n25 dummy25_3 vdd vddl vss vssl domain_inv_high
xd25_4 n25 dummy25_4 vdd vddl vss vssl domain_inv_high
xs26 n25 n26 vdd vddl vss vssl domain_inv_high
xd26_1 n26 dummy26_1 vdd vddl vss vssl domain_inv_low
xd26_2 n26 dummy26_2 vdd vddl vss vssl domain_inv_low
xd26_3 n26 dummy26_3 vdd vddl vss vssl domain_inv_low
xd26_4 n26 dummy26_4 vdd vddl vss vssl domain_inv_low
xs27 n26 n27 vdd vddl vss vssl domain_inv_low
xd27_1 n27 dummy27_1 vdd vddl vss vssl domain_inv_high
xd27_2 n27 dummy27_2 vdd vddl vss vssl domain_inv_high
xd27_3 n27 dummy27_3 vdd vddl vss vssl domain_inv_high
xd27_4 n27 dummy27_4 vdd vddl vss vssl domain_inv_high
xs28 n27 n28 vdd vddl vss vssl domain_inv_high
xd28_1 n28 dummy28_1 vdd vddl vss vssl domain_inv_low
xd28_2 n28 dummy28_2 vdd vddl vss vssl domain_inv_low
xd28_3 n28 dummy28_3 vdd vddl vss vssl domain_inv_low
xd28_4 n28 dummy28_4 vdd vddl vss vssl domain_inv_low
xs29 n28 n29 vdd vddl vss vssl domain_inv_low
xd29_1 n29 dummy29_1 vdd vddl vss vssl domain_inv_high
xd29_2 n29 dummy29_2 vdd vddl vss vssl domain_inv_high
xd29_3 n29 dummy29_3 vdd vddl vss vssl domain_inv_high
xd29_4 n29 dummy29_4 vdd vddl vss vssl domain_inv_high
xs30 n29 n30 vdd vddl vss vssl domain_inv_high
xd30_1 n30 dummy30_1 vdd vddl vss vssl domain_inv_low
xd30_2 n30 dummy30_2 vdd vddl vss vssl domain_inv_low
xd30_3 n30 dummy30_3 vdd vddl vss vssl domain_inv_low
xd30_4 n30 dummy30_4 vdd vddl vss vssl domain_inv_low
xd30_5 n30 dummy30_5 vdd vddl vss vssl domain_inv_low
cvddl vddl vss {line_cap}
cvssl vssl vss {line_cap}
.ends domain
