* mim_cell, extracted by Magic
.subckt mim_cell TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
Cw0 BOT TOP 8.49238e-14
Cw1 TOP BOT 1.5f
Cw2 BOT TOP 0.002p
Cw3 BOT untied_substrate 1.7989e-14
Cw4 TOP untied_substrate 4.33584f
Cw5 TOP TOP 3f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_cell
