kind = "analog"
kit = "sky130"

[[spec]]
name = "pm_header"
figure = "loop.pm_header_deg"
unit = "deg"
min = 45

[[spec]]
name = "recovery_vddl"
figure = "recovery.vddl_ns"
unit = "ns"
max = 10

[[spec]]
name = "psrr_1mhz"
figure = "psrr.vddl_1mhz_db"
unit = "dB"
min = 20
stretch = true

[[spec]]
name = "area"
figure = "rail_pair.area_um2"
unit = "um2"
max = 15000
stretch = true
