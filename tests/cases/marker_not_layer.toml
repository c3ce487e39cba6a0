kit = "sky130"
grid = 0.005

[layers]
diff = [65, 20]
poly = [66, 20]
tap = [65, 44]
nwell = [64, 20]
nsdm = [93, 44]
psdm = [94, 20]
licon = [66, 44]
met1 = [68, 20]
met1_label = [68, 5]
met1_pin = [68, 16]

[roles]
poly = "poly"
contact = "licon"
interconnect = ""
interconnect_via = ""
metal1 = "met1"
metal1_label = "met1_label"
metal1_pin = "met1_pin"
poly_contact_implant = ""
via1 = ""
metal2 = ""

[devices.pfet_01v8_hvt]
model = "sky130_fd_pr__pfet_01v8_hvt"
type = "p"
diffusion = "diff"
implant = "psdm"
well = "nwell"
tap = "tap"
tap_implant = "nsdm"
markers = ["hvtp"]
w = [0.42, 100.0]
l = [0.15, 20.0]

[rules]
poly_width = { value = 0.15, rule = "poly.1a" }
