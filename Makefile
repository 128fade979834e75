VENV = .venv
PYTHON = $(VENV)/bin/python
CORNER ?= tt
NETLIST ?=
BENCHES = gain s11 nf idd lowgain stability kick tone ratings
CROSSINGS = ff_hot ss_cold_low
export PDK_ROOT ?= /opt/pdk

.PHONY: setup sim test gmid layout views gates extracted coil coil-range ratings-codes model model-sweeps signoff crossings series-coil mixer-ground damper model-params code-tables review plots clean

# project environment, made with the first python3 on PATH
$(PYTHON):
	@python3 -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "python3 on PATH is $$(python3 --version 2>&1), 3.11 or newer is needed" >&2; exit 1; }
	python3 -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

# one stamp for each set of extras, so pip runs again only when pyproject.toml changes
$(VENV)/installed-%: pyproject.toml | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[$*]"
	@touch $@

setup: $(VENV)/installed-test

sim: setup
	$(PYTHON) -m lna.bench summary --corner $(CORNER) $(if $(NETLIST),--netlist $(NETLIST))

test: setup
	$(PYTHON) -m pytest -q

gmid: setup
	$(PYTHON) -m lna.gmid

layout: setup
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds
	$(PYTHON) layout/lna_coil.py build/gds

# the core's abstract and blackbox, from its drawing and the ports of its subcircuit
views: layout
	$(PYTHON) layout/lef.py build/gds/lna_core.gds spice/lna_core.spice build/lef/lna_core.lef
	$(PYTHON) layout/verilog_stub.py spice/lna_core.spice build/views/lna_core.v

# gate network of each RF device from the drawing, and Magic's resistance extraction beside it
gates: setup
	$(PYTHON) layout/lna_core.py --gates
	$(PYTHON) layout/gate_crosscheck.py

# the drawn coil's model at every corner, from its drawing and the extraction of its cut copy, and with
# half and one and a half times its own capacitance
coil: layout
	signoff extract signoff/lna_coil.toml lna_coil_cut
	$(PYTHON) -m lna.coil
	$(PYTHON) -m lna.coil --cap-scale 0.5
	$(PYTHON) -m lna.coil --cap-scale 1.5

# the bank's range for the drawn coil's capacitance: the trim at each corner with 0.5 and 1.5 of it
COIL_RANGE_RUNS = $(foreach corner,tt ss_hot ss_cold ff_cold,$(foreach scale,c50 c150,$(corner).$(scale)))
COIL_RANGE_RECORDS = $(COIL_RANGE_RUNS:%=build/coil/range/%.txt)

coil-range: $(EXTRACTED)
	rm -f $(COIL_RANGE_RECORDS) build/coil/range/summary.txt
	$(MAKE) --no-print-directory -j2 $(COIL_RANGE_RECORDS)
	cat $(COIL_RANGE_RECORDS) > build/coil/range/summary.txt

build/coil/range/%.txt:
	@mkdir -p build/coil/range
	set -- $(subst ., ,$*); \
	echo "== gain $$1 drawn coil, $$2 of its own capacitance" > $@.part; \
	$(PYTHON) -m lna.bench gain --corner $$1 --coil drawn_$$2 --netlist $(EXTRACTED) --dir build/coil/range/$* >> $@.part
	mv $@.part $@

# the ratings at every B of the trimmed F and at B 0 and 7 of F - 1 and F + 1, in both modes, at every
# corner; the sign-off rates the worst of these (RATINGS_CASES in lna/bench.py)
RATINGS_CODE_RECORDS = $(TABLE_CORNERS:%=build/ratings/codes.%.txt)

ratings-codes: $(EXTRACTED)
	rm -f $(RATINGS_CODE_RECORDS) build/ratings/summary.txt
	$(MAKE) --no-print-directory -j4 $(RATINGS_CODE_RECORDS)
	cat $(RATINGS_CODE_RECORDS) > build/ratings/summary.txt

build/ratings/codes.%.txt:
	@mkdir -p build/ratings
	echo "== ratings $* every host code" > $@.part
	$(PYTHON) -m lna.bench ratings --all-codes --corner $* --netlist $(EXTRACTED) --dir build/ratings/$* >> $@.part
	mv $@.part $@

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf model/lna.va -o $@

# the testbench commands call python3, so signoff runs with the environment first on PATH
signoff: layout model
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/lna_core.toml
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/lna.toml

EXTRACTED = build/extracted/lna_core.spice

extracted: $(EXTRACTED)

$(EXTRACTED): layout
	signoff extract signoff/lna_core.toml lna_core

# every testbench once at the crossings that the corners leave out, on the extracted core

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
		$(PYTHON) -m lna.bench $$bench --corner $$corner --coil series --netlist $(EXTRACTED) --dir build/crossings/$$bench.$$corner.series || echo "FAILED $$bench $$corner"; \
	done; done 2>&1 | tee build/crossings/series_coil.txt

# the mixer pair on a ground pin of its own, ports 3 and 4 against that pin; two corners at a time
MIXER_GROUND_CORNERS = tt ss_hot ss_cold ff_cold
MIXER_GROUND_RECORDS = $(MIXER_GROUND_CORNERS:%=build/crossings/mixer_ground.%.txt)

mixer-ground: $(EXTRACTED)
	@mkdir -p build/crossings
	rm -f $(MIXER_GROUND_RECORDS) build/crossings/mixer_ground.txt
	$(MAKE) --no-print-directory -j2 $(MIXER_GROUND_RECORDS)
	cat $(MIXER_GROUND_RECORDS) > build/crossings/mixer_ground.txt

build/crossings/mixer_ground.%.txt:
	echo "== stability $* mixer on its own ground pin" > $@.part
	$(PYTHON) -m lna.bench stability --corner $* --mixer-ground own --netlist $(EXTRACTED) \
		--dir build/crossings/stability.$*.mixer_ground >> $@.part
	mv $@.part $@

# what-if: a common-mode damper beside the core (lna/damper.py), the rows it could cost at their
# worst corners and the own-ground crossing; a run is named bench.corner[.mixer ground]
DAMPER_C ?= 25f
DAMPER_R ?= 150
DAMPED = build/damper/lna_core.spice
DAMPER_RUNS ?= gain.ss_hot nf.ss_hot s11.ff_cold kick.ff_cold stability.ff_cold stability.ss_cold \
	stability.ff_cold.own stability.tt.own
DAMPER_RECORDS = $(DAMPER_RUNS:%=build/damper/%.txt)

damper: $(EXTRACTED)
	$(PYTHON) -m lna.damper $(EXTRACTED) $(DAMPED) --capacitance $(DAMPER_C) --resistance $(DAMPER_R)
	rm -f $(DAMPER_RECORDS) build/damper/summary.txt
	$(MAKE) --no-print-directory -j2 $(DAMPER_RECORDS)
	cat $(DAMPER_RECORDS) > build/damper/summary.txt

build/damper/%.txt:
	set -- $(subst ., ,$*); \
	echo "== $$1 $$2 mixer ground $${3:-core}, damper $(DAMPER_C) a side, $(DAMPER_R) ohm" > $@.part; \
	$(PYTHON) -m lna.bench $$1 --corner $$2 --mixer-ground $${3:-core} --netlist $(DAMPED) \
		--dir build/damper/$* >> $@.part
	mv $@.part $@

# datasheet tables from the extracted core, two corners at a time; a failed run fails the target
TABLE_CORNERS = tt ss_hot ss_cold ff_cold
MODEL_RECORDS = $(TABLE_CORNERS:%=build/tables/model.%.json)
CODE_RECORDS = $(TABLE_CORNERS:%=build/tables/codes.%.json) build/tables/floating.tt.json

model-params: $(EXTRACTED) model
	rm -f $(MODEL_RECORDS)
	$(MAKE) --no-print-directory -j2 $(MODEL_RECORDS)
	$(PYTHON) -m lna.tables model-doc $(MODEL_RECORDS) --command "make model-params" --out doc/model_parameters.rst

build/tables/model.%.json:
	@mkdir -p build/tables
	$(PYTHON) -m lna.model --corner $* --netlist $(EXTRACTED) --dir build/tables/model.$* \
		--parameters $@.part > build/tables/model.$*.txt
	mv $@.part $@

code-tables: $(EXTRACTED)
	rm -f $(CODE_RECORDS)
	$(MAKE) --no-print-directory -j2 $(CODE_RECORDS)
	$(PYTHON) -m lna.tables codes-doc $(CODE_RECORDS) --command "make code-tables" --out doc/code_tables.rst

build/tables/codes.%.json:
	$(PYTHON) -m lna.tables codes --corner $* --netlist $(EXTRACTED) --dir build/tables/codes.$* --out $@

build/tables/floating.%.json:
	$(PYTHON) -m lna.tables floating --corner $* --netlist $(EXTRACTED) --dir build/tables/floating.$* --out $@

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

plots: $(EXTRACTED) coil build/sweeps/compression_tt.txt $(VENV)/installed-plot
	$(PYTHON) -m lna.plots
	$(PYTHON) layout/lna_coil.py --beside build/gds/lna_core.gds build/gds/lna_macro.gds
	klayout -zz -r layout/render.py -rd gds=build/gds/lna_macro.gds -rd png=doc/layout.png -rd hide=68/20

clean:
	rm -rf build
