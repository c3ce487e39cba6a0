kit = "sky130"
corners = ["tt"]
temps = [27]

[ron_w]
vds = [0.05, 0.15]
w = [4, 2, 1]

[ron_w.pfet_01v8_hvt.tt.27]
ohm_um = [[3800.0, 3900.0, 4000.0], [4100.0, 4200.0, 4300.0]]

[pass.pfet_01v8_hvt]
w = [7.5]

[pass.pfet_01v8_hvt.w7p5.tt.27]
current_per_um = [1e-6, 1e-8]
vgs = [0.9, 0.7]
gm_over_id = [12.0, 20.0]
gds_over_id = [0.8, 1.6]
cgg_per_um = [1.0, 0.6]

[weak.nfet_01v8.l4]
vsb = [1.0, 0.5, 0.0]

[weak.nfet_01v8.l4.vsb1.tt.27]
current_per_square = [1e-8, 1e-9]
vgs = [0.59, 0.53]
gm_over_id = [22.0, 23.0]
gds_over_id = [0.10, 0.11]
cgg_per_um2 = [3.3, 2.9]

[weak.nfet_01v8.l4.vsb0p5.tt.27]
current_per_square = [1e-8, 1e-9]
vgs = [0.51, 0.45]
gm_over_id = [23.0, 24.0]
gds_over_id = [0.11, 0.12]
cgg_per_um2 = [3.4, 3.0]

[weak.nfet_01v8.l4.tt.27]
current_per_square = [1e-8, 1e-9]
vgs = [0.41, 0.35]
gm_over_id = [25.0, 26.0]
gds_over_id = [0.13, 0.14]
cgg_per_um2 = [3.6, 3.2]

[off]
[mismatch]
[resistor]
[mim]

[standby]
drop = [0.2, 0.1, 0.0]

[standby.pfet_01v8_lvt]
w = 2
l = [0.35]

[standby.pfet_01v8_lvt.l0p35.tt.27]
current_per_um = [1e-10, 1e-9, 1e-8]
gm_over_id = [20.0, 18.0, 14.0]
gmbs_over_id = [4.5, 4.0, 3.0]
gds_over_id = [0.7, 0.6, 0.5]

[standby.nfet_01v8_lvt]
w = 1
l = [0.35]

[standby.nfet_01v8_lvt.l0p35.tt.27]
current_per_um = [-3e-13, -1e-13, 4e-12]
gm_over_id = [-10.0, -90.0, 24.0]
gmbs_over_id = [-2.0, -20.0, 5.0]
gds_over_id = [-0.4, -3.0, 0.2]
