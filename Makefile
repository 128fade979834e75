PYTHON ?= python3
CORNER ?= tt
BENCHES = gain s11 nf idd lowgain stability kick tone
CROSSINGS = ff_hot ss_cold_low
export PDK_ROOT ?= /opt/pdk

.PHONY: setup sim test gmid layout gates model model-sweeps signoff crossings series-coil review plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

sim: setup
	$(PYTHON) -m lna.bench summary --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q

gmid: setup
	$(PYTHON) -m lna.gmid

layout: setup
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds

# gate network of each RF device from the drawing, and Magic's resistance extraction beside it
gates: setup
	$(PYTHON) layout/lna_core.py --gates
	$(PYTHON) layout/gate_crosscheck.py

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf model/lna.va -o $@

signoff: layout model
	signoff run signoff/lna_core.toml
	signoff run signoff/lna.toml

# every testbench once at the crossings that the corners leave out, on the extracted core
EXTRACTED = build/extracted/lna_core.spice

$(EXTRACTED): layout
	signoff extract signoff/lna_core.toml lna_core

crossings: $(EXTRACTED)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(BENCHES); do \
		echo "== $$bench $$corner"; \
		$(PYTHON) -m lna.bench $$bench --corner $$corner --netlist $(EXTRACTED) --dir build/crossings/$$bench.$$corner || echo "FAILED $$bench $$corner"; \
	done; done 2>&1 | tee build/crossings/summary.txt

series-coil: $(EXTRACTED)
	@mkdir -p build/crossings
	@for corner in tt ss_hot ff_cold; do for bench in gain stability kick; do \
		echo "== $$bench $$corner coil_series"; \
		$(PYTHON) -m lna.bench $$bench --corner $$corner --coil coil_series --netlist $(EXTRACTED) --dir build/crossings/$$bench.$$corner.series || echo "FAILED $$bench $$corner"; \
	done; done 2>&1 | tee build/crossings/series_coil.txt

# model records too long for CI, beside the transistors where they are short enough
MODEL_SWEEPS = compression intercept bias codes

model-sweeps: $(EXTRACTED) model
	@mkdir -p build/sweeps
	@for sweep in $(MODEL_SWEEPS); do \
		echo "== $$sweep $(CORNER)"; \
		$(PYTHON) -m lna.sweeps $$sweep --corner $(CORNER) --netlist $(EXTRACTED) || echo "FAILED $$sweep $(CORNER)"; \
	done 2>&1 | tee build/sweeps/summary_$(CORNER).txt

review: setup
	$(PYTHON) -m lna.review input --corner tt
	$(PYTHON) -m lna.review modes --corner tt
	$(PYTHON) -m lna.review states --corner ff_cold
	$(PYTHON) -m lna.review ground --corner ff_cold
	$(PYTHON) -m lna.review gates --corner tt
	$(PYTHON) -m lna.review gates --corner ss_hot

build/sweeps/compression_tt.txt: $(EXTRACTED) model
	$(PYTHON) -m lna.sweeps compression --corner tt --netlist $(EXTRACTED)

plots: $(EXTRACTED) build/sweeps/compression_tt.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[plot]"
	$(PYTHON) -m lna.plots
	klayout -zz -r layout/render.py -rd gds=build/gds/lna_core.gds -rd png=doc/layout.png

clean:
	rm -rf build
