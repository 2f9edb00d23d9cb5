# mantx: make targets. The sign-off command `signoff` must be on PATH (it is the project's sign-off tool).
CONFIG := signoff/mantx.toml
PYTHON ?= python3

.PHONY: tt test pytest signoff pending crossings figures noise-probes layout layout-picture

# The main job: the whole driver on transistors at the typical corner, printing its figures.
tt:
	for b in function pulse pulse5 static noise flip powerup outdev sizing; do \
	  signoff sim $(CONFIG) $$b --corner tt || exit 1; done

# The test command (what CI runs): unit tests of the measurements, then the whole sign-off run.
# The last line of `signoff run` is the verdict; only SIGNOFF PASS is signed off. SIGNOFF FAIL exits 1.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# Printed, not locked: the sizing bench and the output devices' Idsat and Ron at the four corners.
figures:
	for c in tt ss ss_cold ff; do for b in sizing outdev; do \
	  signoff sim $(CONFIG) $$b --corner $$c || exit 1; done; done

# benches/noise_probes.inc is generated from cells/*.spice: make it again after any cell changes.
noise-probes:
	$(PYTHON) -m mantx.noiseprobes

# The specification's crossings (design review R4), outside CI: not built yet (see signoff/pending).
crossings:
	@echo "crossing runs are not built yet: see signoff/pending (key crossings)"; exit 1

# The drawn high-side core: Magic in batch runs layout/mantx_hs_core.tcl and writes build/layout/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mantx_hs_core.tcl < /dev/null
	test -s build/layout/mantx_hs_core.gds

# A picture of the drawn core for the docs, from the built layout.
layout-picture: layout
	klayout -zz -rd gds=build/layout/mantx_hs_core.gds -rd png=doc/img/mantx_hs_core.png -r layout/picture.py
