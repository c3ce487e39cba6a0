kit = "sky130"
corners = ["tt", "ff"]
temps = [27, 85]

[ron_w]
vds = [0.05, 0.15]
w = [1, 2, 4]

[ron_w.pfet_01v8_hvt.tt.27]
ohm_um = [[4000.0, 3900.0, 3800.0], [4300.0, 4200.0, 4100.0]]

[pass.pfet_01v8_hvt]
w = [7.5, 3]

[pass.pfet_01v8_hvt.w7p5.tt.27]
current_per_um = [1e-8, 1e-6]
vgs = [0.7, 0.9]
gm_over_id = [20.0, 12.0]
gds_over_id = [1.6, 0.8]
cgg_per_um = [0.6, 1.0]

[weak.nfet_01v8.l4]
vsb = [0.0, 0.5, 1.0]

[weak.nfet_01v8.l4.tt.27]
current_per_square = [1e-9, 1e-8]
vgs = [0.35, 0.41]
gm_over_id = [26.0, 25.0]
gds_over_id = [0.14, 0.13]
cgg_per_um2 = [3.2, 3.6]

[weak.nfet_01v8.l4.vsb0p5.tt.27]
current_per_square = [1e-9, 1e-8]
vgs = [0.45, 0.51]
gm_over_id = [24.0, 23.0]
gds_over_id = [0.12, 0.11]
cgg_per_um2 = [3.0, 3.4]

[weak.nfet_01v8.l4.vsb1.tt.27]
current_per_square = [1e-9, 1e-8]
vgs = [0.53, 0.59]
gm_over_id = [23.0, 22.0]
gds_over_id = [0.11, 0.10]
cgg_per_um2 = [2.9, 3.3]

[weak.nfet_01v8.l8.tt.27]
current_per_square = [1e-9, 1e-8]
vgs = [0.36, 0.42]
gm_over_id = [26.0, 25.0]
gds_over_id = [0.08, 0.07]
cgg_per_um2 = [3.3, 3.7]

[weak.pfet_01v8_hvt.l4.tt.27]
current_per_square = [1e-9, 1e-8]
vgs = [0.62, 0.69]
gm_over_id = [24.0, 23.0]
gds_over_id = [0.12, 0.11]
cgg_per_um2 = [3.1, 3.5]

[off]
vds = [0.15, 1.65, 1.8]
w = [1, 4]

[off.nfet_01v8.l1.ff.85]
w1 = [1e-12, 4e-12, 5e-12]
w4 = [1e-12, 3e-12, 4e-12]

[mismatch]
current = [3e-9, 3e-8]
sizes = [[4, 4], [8, 8]]

[mismatch.nfet_01v8]
avt = 5.2

[mismatch.nfet_01v8.tt.27]
sigma_mv = [[1.2, 1.2], [0.68, 0.67]]

[resistor.tt.27]
r_sq = 2580.0
r_end = -210.0

[ladder_resistor]
device = "res_xhigh_po_1p41"
w = 1.41

[ladder_resistor.tt.27]
r_sq = 2070.0
r_end = -60.0

[mim.tt]
c_area = 2.0
c_perimeter = 0.15

[standby]
drop = [0.0, 0.1, 0.2]

[standby.pfet_01v8_lvt]
w = 2
l = [0.35]

[standby.pfet_01v8_lvt.l0p35.tt.27]
current_per_um = [1e-8, 1e-9, 1e-10]
gm_over_id = [14.0, 18.0, 20.0]
gmbs_over_id = [3.0, 4.0, 4.5]
gds_over_id = [0.5, 0.6, 0.7]

[standby.nfet_01v8_lvt]
w = 1
l = [0.35]

[standby.nfet_01v8_lvt.l0p35.tt.27]
current_per_um = [4e-12, -1e-13, -3e-13]
gm_over_id = [24.0, -90.0, -10.0]
gmbs_over_id = [5.0, -20.0, -2.0]
gds_over_id = [0.2, -3.0, -0.4]
