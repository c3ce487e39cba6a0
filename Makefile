KIT ?= sky130
PYTHON ?= python3
PHERAIL ?= $(PYTHON) -m pherail.cli
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup prims rail model-doc test prims-sky130 prims-sg13g2 rail-sky130

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"

prims: prims-$(KIT)

# SKY130 CELLS SIGNED OFF IN signoff/prims_sky130.toml
# The fifth array was as wide as the latch-up reach of its tap row allowed
# while buses were an eighth of the row (README, Buses). The client's pair and
# mirror come with a pair of the other style and a mirror of the other device
# type and ratio, as on SG13G2. Then the client's ladder, MIM and decap, and
# the rail pair's own ladder, reference resistor and Miller capacitors at the
# sizes of its hand model, with its amplifiers and bias laid out in their own
# rings. Last, a ptap ring around the client's pair and ladder and an ntap ring
# around the client's mirror, and a ptap ring around the decap, whose joined
# port S carries its sources and drains. The continuity check judges each and
# fails the build on an open ring.
prims-sky130:
	$(PHERAIL) prim array --kit sky130 --dev pfet_01v8_hvt --fingers 40 --w 5 --l 0.15
	$(PHERAIL) prim array --kit sky130 --dev nfet_01v8 --fingers 8 --w 2 --l 0.15
	$(PHERAIL) prim array --kit sky130 --dev nfet_01v8_lvt --fingers 2 --w 1 --l 0.35
	$(PHERAIL) prim array --kit sky130 --dev pfet_01v8_lvt --fingers 2 --w 2 --l 0.35
	$(PHERAIL) prim array --kit sky130 --dev pfet_01v8 --fingers 4 --w 13.48 --l 0.15
	$(PHERAIL) prim pair --kit sky130 --dev nfet_01v8 --w 4 --l 0.5 --style centroid --dummies 2
	$(PHERAIL) prim pair --kit sky130 --dev pfet_01v8 --w 4 --l 0.5 --style interdigitated --dummies 2
	$(PHERAIL) prim mirror --kit sky130 --dev pfet_01v8 --ratio 1:8 --l 1
	$(PHERAIL) prim mirror --kit sky130 --dev nfet_01v8 --ratio 2:4 --l 1
	$(PHERAIL) prim ladder --kit sky130 --dev res_xhigh_po_1p41 --segments 8 --l 20
	$(PHERAIL) prim mim --kit sky130 --w 31.5 --l 31.5
	$(PHERAIL) prim decap --kit sky130 --dev nfet_01v8 --fingers 8 --w 5 --l 5
	$(PHERAIL) rail --kit sky130 --vdd 1.8 --offset 0.150 --trim 3 --parts
	$(PHERAIL) prim ring --kit sky130 --around build/sky130/pair_nfet_01v8_f2_w4_l0p5_centroid_d2.gds --tie ptap
	$(PHERAIL) prim ring --kit sky130 --around build/sky130/ladder_res_xhigh_po_1p41_s8_l20.gds --tie ptap
	$(PHERAIL) prim ring --kit sky130 --around build/sky130/mirror_pfet_01v8_r1to8_w2_l1.gds --tie ntap
	$(PHERAIL) prim ring --kit sky130 --around build/sky130/decap_nfet_01v8_f8_w5_l5.gds --tie ptap
	$(PHERAIL) check ring build/sky130/ring_pair_nfet_01v8_f2_w4_l0p5_centroid_d2_ptap.gds
	$(PHERAIL) check ring build/sky130/ring_ladder_res_xhigh_po_1p41_s8_l20_ptap.gds
	$(PHERAIL) check ring build/sky130/ring_mirror_pfet_01v8_r1to8_w2_l1_ntap.gds
	$(PHERAIL) check ring build/sky130/ring_decap_nfet_01v8_f8_w5_l5_ptap.gds
	$(PHERAIL) check ring build/sky130/rail_header_ota.gds
	$(PHERAIL) check ring build/sky130/rail_footer_ota.gds
	$(PHERAIL) check ring build/sky130/rail_bias.gds

# SG13G2 CELLS SIGNED OFF IN signoff/prims_sg13g2.toml
# The header array, the narrowest and widest finger that the table allows for
# each thin-oxide device, one array of each thick-oxide device, and one with as
# many of the widest fingers as the latch-up reach of its tap row allows. Then
# the client's pair and mirror, an interdigitated PMOS pair and a 2:4 NMOS mirror,
# a mirror and an interdigitated pair at the narrowest finger, whose source
# stripes are the cells' smallest metal 1 islands, a thick-oxide NMOS decap at
# the narrowest finger, whose tap keeps pSD.j1 from the gates, and the client's
# ladder, MIM and decap. Last, the rings as on SKY130.
prims-sg13g2:
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_lv_pmos --fingers 40 --w 5 --l 0.13
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_lv_nmos --fingers 2 --w 0.3 --l 0.13
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_lv_nmos --fingers 4 --w 10 --l 0.13
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_lv_pmos --fingers 2 --w 0.3 --l 0.13
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_lv_pmos --fingers 4 --w 10 --l 0.13
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_hv_nmos --fingers 4 --w 2 --l 0.45
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_hv_pmos --fingers 4 --w 2 --l 0.4
	$(PHERAIL) prim array --kit sg13g2 --dev sg13_lv_pmos --fingers 142 --w 10 --l 0.13
	$(PHERAIL) prim pair --kit sg13g2 --dev sg13_lv_nmos --w 4 --l 0.5 --style centroid --dummies 2
	$(PHERAIL) prim pair --kit sg13g2 --dev sg13_lv_pmos --w 4 --l 0.5 --style interdigitated --dummies 2
	$(PHERAIL) prim mirror --kit sg13g2 --dev sg13_lv_pmos --ratio 1:8 --l 1
	$(PHERAIL) prim mirror --kit sg13g2 --dev sg13_lv_nmos --ratio 2:4 --l 1
	$(PHERAIL) prim mirror --kit sg13g2 --dev sg13_lv_nmos --ratio 1:8 --l 1 --w 0.3
	$(PHERAIL) prim pair --kit sg13g2 --dev sg13_lv_pmos --w 0.3 --l 0.5 --style interdigitated --dummies 1
	$(PHERAIL) prim decap --kit sg13g2 --dev sg13_hv_nmos --fingers 4 --w 0.3 --l 0.45
	$(PHERAIL) prim ladder --kit sg13g2 --dev rhigh --segments 8 --w 0.5 --l 10
	$(PHERAIL) prim mim --kit sg13g2 --w 36.5 --l 36.5
	$(PHERAIL) prim decap --kit sg13g2 --dev sg13_lv_nmos --fingers 8 --w 5 --l 5
	$(PHERAIL) prim ring --kit sg13g2 --around build/sg13g2/pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2.gds --tie ptap
	$(PHERAIL) prim ring --kit sg13g2 --around build/sg13g2/ladder_rhigh_s8_w0p5_l10.gds --tie ptap
	$(PHERAIL) prim ring --kit sg13g2 --around build/sg13g2/mirror_sg13_lv_pmos_r1to8_w2_l1.gds --tie ntap
	$(PHERAIL) prim ring --kit sg13g2 --around build/sg13g2/decap_sg13_lv_nmos_f8_w5_l5.gds --tie ptap
	$(PHERAIL) check ring build/sg13g2/ring_pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2_ptap.gds
	$(PHERAIL) check ring build/sg13g2/ring_ladder_rhigh_s8_w0p5_l10_ptap.gds
	$(PHERAIL) check ring build/sg13g2/ring_mirror_sg13_lv_pmos_r1to8_w2_l1_ntap.gds
	$(PHERAIL) check ring build/sg13g2/ring_decap_sg13_lv_nmos_f8_w5_l5_ptap.gds

prims-%:
	@echo "make prims: no primitives are drawn for kit $* yet"; exit 2

# RAIL PAIR
# The core at schematic level, sized by the hand model in pherail/rail/model.py.
rail: rail-$(KIT)

rail-sky130:
	$(PHERAIL) rail --kit sky130 --vdd 1.8 --offset 0.150 --trim 3

rail-%:
	@echo "make rail: the rail pair is not designed for kit $* yet"; exit 2

# The hand model's tables, committed beside the rail study
model-doc:
	$(PYTHON) -m pherail.rail.model --kit sky130 > doc/rail_model_sky130.md

# Every step runs even after a failure, and the exit status is kept for the end.
test: setup
	$(MAKE) prims KIT=sky130
	$(MAKE) prims KIT=sg13g2
	$(MAKE) rail KIT=sky130
	@status=0; \
	$(PYTHON) -m pytest -q -p no:cacheprovider || status=1; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== array_ron at ff on libs.tech/ngspice, standing in for the tool row"; \
	signoff extract signoff/prims_sky130.toml > /dev/null && \
		$(PYTHON) -m pherail.checks.array_ron --corners ff || status=1; \
	echo "== mim_capacitance on the extracted plates, standing in for the tool row"; \
	$(PYTHON) -m pherail.checks.mim_plates || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status
