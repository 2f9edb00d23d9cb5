# mantx make targets
CONFIG := signoff/mantx.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/mantx_*.tcl)))
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
comma := ,
space := $(subst ,, )
BENCHES := function pulse pulse5 static noise flip powerup powerdown reset_first reset_held reset_held_tx held_pulse powerup_rx outdev sizing array rxac rxhold rxburst

.PHONY: tt test pytest layout layout-picture signoff pending crossings figures probes seq flow model cosim runts datasheet array-model rxburst-64 rest-1s

# run the whole driver at the typical corner, each bench once with no mismatch samples, and print each
# figure against its limit
tt: probes cosim
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/tt
	@echo "== rows at tt (build/tt/spec/table.md) =="
	@cat build/tt/spec/table.md

# run the tests: pytest, the layout and the noise probes from source, then signoff run on the core and on the driver
test: pytest probes cosim signoff

pytest:
	$(PYTHON) -m pytest -q tests

# compile the sequencer and the array bench's four beamformer channels for ngspice's d_cosim (Icarus,
# simulation="ivlng"): one input and one output vector each
cosim:
	rm -rf build/cosim && mkdir -p build/cosim
	iverilog -g2012 -Wall -o build/cosim/mantx_seq.vvp benches/cosim/mantx_seq_cosim.sv rtl/mantx_seq.sv
	iverilog -g2012 -Wall -o build/cosim/mantx_beam_array.vvp benches/cosim/mantx_beam_array_cosim.sv rtl/mantx_beam.sv rtl/mantx_seq.sv

# run design review R9's and U4's runts once at ss_cold and ff, outside CI; each run's figures stay in
# build/runts/BENCH.CORNER/ (run.log)
runts: layout cosim
	rm -rf build/runts
	for c in ss_cold ff; do for b in runts runts_reset; do \
	  signoff sim benches/runts.toml $$b --corner $$c --out build/runts/$$b.$$c || exit 1; done; done

# the 64-pulse receive burst at the fast, cold crossing (design review Y4), outside CI
rxburst-64: probes cosim
	rm -rf build/rxburst64
	signoff sim benches/rxburst64.toml rxburst64 --corner ff --at temp=0 --at vl=3.135 --at vfloat=3.465 --out build/rxburst64

# VDDH switched off for 1 s with VL and the core up, and the core missing for 1 s with VDDH and VL up,
# each followed by the receive sequence, at ff, outside CI (both lie outside the specification's
# ranges; the datasheet's Known limits quote them)
rest-1s: probes cosim
	rm -rf build/rest
	signoff sim benches/rest.toml rest_vddh_off rest_core_off --corner ff --out build/rest

# draw every block: Magic in batch writes build/layout/BLOCK.gds from layout/BLOCK.tcl
layout:
	rm -rf build/layout && mkdir -p build/layout
	for b in $(LAYOUTS); do \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$b.tcl < /dev/null) || exit 1; \
	  test -s build/layout/$$b.gds || { echo "no layout written: $$b" >&2; exit 1; }; done

# draw the drawn blocks side by side for the docs (generated; committed as doc/img/mantx_blocks.png)
layout-picture: layout
	klayout -zz -rd gds=$(subst $(space),$(comma),$(foreach b,$(LAYOUTS),build/layout/$(b).gds)) \
	  -rd png=doc/img/mantx_blocks.png -r layout/picture.py

# run signoff on each configuration; only SIGNOFF PASS is signed off, and SIGNOFF FAIL exits 1
signoff: pending
	status=0; for c in $(BLOCK_CONFIGS) $(CONFIG); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# run each block's shortest bench at the specification's crossings, outside CI (writes doc/crossings.md)
crossings: probes cosim
	$(PYTHON) -m mantx.crossings

# print the sizing bench and the output devices' Idsat and Ron at the four corners
figures: layout
	for c in tt ss ss_cold ff; do for b in sizing outdev; do \
	  signoff sim $(CONFIG) $$b --corner $$c || exit 1; done; done

# write the benches' probes from the netlist they simulate, the cells with the drawn blocks extracted:
# the noise bench's AC probes (build/noise_probes.inc), rxac's (build/rx_probes.inc) and the nets that stress
# reads (build/driver_saves.inc)
probes: layout
	for c in $(BLOCK_CONFIGS); do signoff extract $$c || exit 1; done
	$(PYTHON) -m mantx.probes $(foreach b,$(LAYOUTS),--extracted build/extracted/$(b).spice)
	$(PYTHON) -m mantx.rx probes $(foreach b,$(LAYOUTS),--extracted build/extracted/$(b).spice)

# run the sequencer's and the beamformer's self-checking benches and reset tests in Icarus
seq:
	$(PYTHON) -m mantx.seq
	$(PYTHON) -m mantx.seq --design beam

# route the sequencer and the beamformer (N = 8) with the kit's stock OpenROAD flow, each in
# build/flow/NAME, and print their slacks and routing violations
flow:
	$(PYTHON) -m mantx.flow
	$(PYTHON) -m mantx.flow --design beam

# fit the Verilog-A model and compare it with the transistors at the four corners (the model bench)
model: layout
	for c in tt ss ss_cold ff; do signoff sim $(CONFIG) model --corner $$c || exit 1; done

# run the array bench's stimulus and a 64-pulse record on the model at tt, outside CI (build/array_model/run.log)
array-model: TRANSISTORS ?= build/signoff/mantx/spec/array/tt
array-model:
	$(PYTHON) -m mantx.array_model $(if $(wildcard $(TRANSISTORS)/post.log),--transistors $(TRANSISTORS))

# draw the datasheet's curves and write its characteristics table from the last `make signoff` run
# (generated: doc/img/pulse_tt.png, corners.png, burst.png and the table in doc/datasheet.md)
datasheet:
	$(PYTHON) -m mantx.datasheet --run build/signoff/mantx --burst build/signoff/mantx/spec/model/tt/burst.raw
