# Suivo LDO: build and check.
#
#   make                 the main job: the whole regulator at typical (main bench)
#   make check           the tests: pytest, the layout from source, then signoff run of
#                        the drawn core (signoff/ldo_core.toml) and of the whole regulator
#   make test            pytest alone
#   make sim BENCH=loop CORNER=ss_cold   one bench at one corner while designing
#   make crossings       shortest benches at the crossings of the ranges (outside CI),
#                        recorded in sweeps/crossings.txt, failures too
#   make plots           the datasheet's plots (doc/img/*.png) from runs at tt
#   make layout          the drawn core (build/gds/ldo_core.gds, doc/img/ldo_core.png)
#
# signoff (on PATH) is the project's sign-off; only its last line SIGNOFF PASS
# is signed off. Python packages: numpy, scipy, pytest (installed by `make deps`),
# matplotlib for `make plots`.

PYTHON ?= python3
CONFIG := signoff/ldo.toml
BENCH ?= main
CORNER ?= tt

.PHONY: all main deps test check sim plots crossings layout clean

all: main

deps: build/.deps

build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

main: deps layout
	signoff sim $(CONFIG) main --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

check: test layout
	signoff run signoff/ldo_core.toml
	signoff run $(CONFIG)

sim: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

LOADS := 0,1e-5,1e-4,3e-4,1e-3,2e-3,5e-3,1e-2,2e-2

crossings: deps layout
	{ echo "# make crossings: signoff sim sweeps/crossings.toml BENCH, extracted core, every crossing corner"; \
	  for b in bias_start main startup step step0 brownout dip; do signoff sim sweeps/crossings.toml $$b; echo "exit $$?"; done; \
	  signoff sim sweeps/crossings.toml loop --at iload=$(LOADS); echo "exit $$?"; } 2>&1 | tee sweeps/crossings.txt

plots: deps layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	for b in step loop psrr startup; do signoff sim $(CONFIG) $$b --corner tt || exit 1; done
	$(PYTHON) doc/plots.py

# KLayout keeps its settings under HOME; give it its own under build so that
# it runs with an empty HOME as well.
layout:
	mkdir -p build/gds build/klayout
	HOME=$(CURDIR)/build/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	klayout -zz -r layout/ldo_core.py

clean:
	rm -rf build
