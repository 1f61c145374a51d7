# Suivo LDO: build and check.
#
#   make                 the main job: the whole regulator at typical (main bench)
#   make check           the tests: pytest, the layout from source, then signoff run of
#                        the drawn core (signoff/ldo_core.toml) and of the whole regulator
#   make test            pytest alone
#   make sim BENCH=loop CORNER=ss_cold   one bench at one corner while designing
#   make crossings       shortest benches at the crossings of the ranges (outside CI),
#                        recorded in sweeps/crossings.txt, failures too
#   make crossings-step  step and step0 alone there, recorded in sweeps/crossings_step.txt
#   make plots           the datasheet's plots (doc/img/*.png) from runs at tt
#   make layout          the drawn core (build/gds/ldo_core.gds, doc/img/ldo_core.png)
#   make model           the Verilog-A model, compiled by OpenVAF (build/model/ldo.osdi)
#   make model-map       the model's load steps between every pair of loads from 0 to 20 mA
#   make model-burst     the model under a long burst of load steps
#                        (both outside CI, recorded in sweeps/, after the model bench at every corner)
#
# signoff (on PATH) is the project's sign-off; only its last line SIGNOFF PASS
# is signed off. Python packages: numpy, scipy, pytest (installed by `make deps`),
# matplotlib for `make plots`. OpenVAF (openvaf on PATH) compiles the model.

PYTHON ?= python3
CONFIG := signoff/ldo.toml
BENCH ?= main
CORNER ?= tt

.PHONY: all main deps test check sim plots crossings crossings-step layout model model-cards model-map model-burst clean

all: main

deps: build/.deps

build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

main: deps layout model
	signoff sim $(CONFIG) main --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

check: test layout model
	signoff run signoff/ldo_core.toml
	signoff run $(CONFIG)

sim: deps layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

LOADS := 0,1e-5,1e-4,3e-4,1e-3,2e-3,5e-3,1e-2,2e-2

crossings: deps layout model
	{ echo "# make crossings: signoff sim sweeps/crossings.toml BENCH, extracted core, every crossing corner"; \
	  for b in bias_start main startup step step0 brownout dip; do signoff sim sweeps/crossings.toml $$b; echo "exit $$?"; done; \
	  signoff sim sweeps/crossings.toml loop --at iload=$(LOADS); echo "exit $$?"; } 2>&1 | tee sweeps/crossings.txt

# the light-load recovery's benches alone at the crossings (outside CI)
crossings-step: deps layout model
	{ echo "# make crossings-step: signoff sim sweeps/crossings.toml BENCH for step and step0, extracted core, every crossing corner"; \
	  for b in step step0; do signoff sim sweeps/crossings.toml $$b; echo "exit $$?"; done; } 2>&1 | tee sweeps/crossings_step.txt

plots: deps layout model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	for b in psrr startup; do signoff sim $(CONFIG) $$b --corner tt || exit 1; done
	signoff sim $(CONFIG) loop --corner tt --at iload=0,1e-3,2e-2
# step and step0 miss their G1-return rows at tt, iq its 60 uA above 27 C,
# where the row does not apply, and the model its listed rows, so each exits
# 1. plots.py stops if a run printed no figure.
	-signoff sim $(CONFIG) step --corner tt
	-signoff sim $(CONFIG) step0 --corner tt
	-signoff sim $(CONFIG) iq --corner tt --at temp=-40,0,27,70,105
	-signoff sim $(CONFIG) model --corner tt
	$(PYTHON) doc/plots.py

# KLayout keeps its settings under HOME; give it its own under build so that
# it runs with an empty HOME as well. The kit's PCell library writes and
# deletes fixed files (NAME_code_pre.py) in the temporary folder as it loads,
# so two builds at once would collide there (review P5): TMPDIR gives each
# tree a temporary folder of its own under build.
layout:
	mkdir -p build/gds build/klayout build/tmp
	HOME=$(CURDIR)/build/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout \
	TMPDIR=$(CURDIR)/build/tmp \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	klayout -zz -r layout/ldo_core.py

model: build/model/ldo.osdi

build/model/ldo.osdi: model/ldo.va
	mkdir -p build/model
	openvaf model/ldo.va -o $@

# The model bench at every corner writes the cards; `make model-map
# model-burst` runs it once for both records.
model-cards: deps layout model
	-signoff sim $(CONFIG) model

model-map: model-cards
	$(PYTHON) -m suivo.modelsweep map | tee sweeps/model_map.txt

model-burst: model-cards
	$(PYTHON) -m suivo.modelsweep burst | tee sweeps/model_burst.txt

clean:
	rm -rf build
