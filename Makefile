# Build every layout and netlist from source, then test and sign off.
PYTHON_EXE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/vref.toml
# One pytest worker a core that this process may use
JOBS ?= $(shell nproc)
BENCHES := $(patsubst xschem/benches/%.sch,build/benches/%.spice,$(wildcard xschem/benches/*.sch))
# The reference's blocks, each netlisted on its own for sign-off; the ladder's schematic is typed
# from the sizes file, and every other reads its sizes from the parameter include.
BLOCKS := vref vref_bias vref_buffer_p vref_buffer_n vref_ladder vref_decoder vref_mux8 vref_inv vref_nor4
SCHEMATICS := $(patsubst %,build/xschem/%.spice,$(BLOCKS))
INCLUDE := build/xschem/vref_sizes.spice

.PHONY: all install build benches schematics symbols sizes test pytest check-rings check-devices check-implants check-centroids signoff pending print-configs clean

all: build

install: $(VENV)/installed

# klayout.db comes from $(PYTHON_EXE), so the venv sees its site packages.
$(VENV)/installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module; set PYTHON_EXE"; exit 1; }
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

build: install schematics benches
	$(PYTHON) -m moonlit.build --out build

# The reference's schematics and testbenches, all that a change of the sizes file moves.
schematics: $(SCHEMATICS) $(INCLUDE) benches

$(INCLUDE): sizes/vref.toml moonlit/vref/xschem_sizes.py moonlit/vref/sizes.py $(wildcard moonlit/primitives/*.py) \
		| $(VENV)/installed
	$(PYTHON) -m moonlit.vref.xschem_sizes --sizes sizes/vref.toml --out $@

# The ladder's schematic is committed beside its script; a patched sizes file types it again.
xschem/vref_ladder.sch: sizes/vref.toml xschem/ladder.py moonlit/vref/sizes.py moonlit/vref/flatsim.py \
		| $(VENV)/installed
	$(PYTHON) xschem/ladder.py --sizes sizes/vref.toml --out $@

build/xschem/%.spice: xschem/%.sch xschem/vref_ladder.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym) \
		xschemrc xschem/netlist.sh moonlit/checks/benchnets.py $(INCLUDE) | $(VENV)/installed
	xschem/netlist.sh $< $@

# Every testbench schematic netlisted by xschem in batch mode, the deck that signoff runs.
benches: $(BENCHES)

# netlist.sh checks every deck's nets with the venv's python, so the venv comes first.
build/benches/%.spice: xschem/benches/%.sch xschem/vref_ladder.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym) \
		xschemrc xschem/netlist.sh moonlit/checks/benchnets.py $(INCLUDE) | $(VENV)/installed
	xschem/netlist.sh $< $@

# The primitive symbols written afresh from their cells' declared pins. The build never
# runs it, because the symbols are committed and the tests hold them to a fresh run.
symbols: install
	$(PYTHON) xschem/symbols.py

# The design code's sizes, written into build/ beside the committed sizes/vref.toml,
# which the schematics and layouts read. The build never runs it, so a planted patch
# of the committed file stays in force.
sizes: install
	$(PYTHON) -m moonlit.vref.sizing --out build/sizes/vref.toml

# pytest's exit 5 means that no test ran, which is a failure here. Tests run in one
# worker a core, each in folders of its own; tests that read one costly simulation
# share an xdist group, so the simulation runs once.
pytest: build
	@$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; exit $$status

# Every device of every built layout in a closed ring of its own.
check-rings: build
	$(PYTHON) -m moonlit.checks.ringcheck build/gds/*.gds

# Every kind of device drawn as often as the netlist lists it, dummies included.
check-devices: build
	$(PYTHON) -m moonlit.checks.devicecount build/gds/*.gds

# Every diff and tap of every built layout enclosed by its nsdm or psdm, by the PDK's rule.
check-implants: build
	$(PYTHON) -m moonlit.checks.implantcheck build/gds/*.gds

# Every device of every pair, mirror and MIM array in a built layout, placed or on its own,
# with its centroid on the reference's. The check finds them by their labels and fingers,
# not by file name, and fails when the build holds none.
check-centroids: build
	$(PYTHON) -m moonlit.checks.centroid build/gds/*.gds

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: build
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	$(MAKE) --no-print-directory check-devices || status=1; \
	$(MAKE) --no-print-directory check-implants || status=1; \
	$(MAKE) --no-print-directory check-centroids || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

print-configs:
	@for config in $(CONFIGS); do echo $$config; done
