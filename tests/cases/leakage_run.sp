* run at tt, 1.8 V, 85 C
.param MC_MM_SWITCH=0
.param corner_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1
.temp 85.0
.param vdd=1.8
.include cells.spice
vdd vdd 0 {vdd}
xdut vdd 0 vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair
.control
op
.endc
.param vdd=1.8
.end
