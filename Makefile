# sram32x8 build and checks

CONFIG    := signoff/sram32x8.toml
BENCHES   := func access diff offset trim energy testmode model march logic reset flow
CORNERS   := tt ss ff sf fs
PYTHON    ?= python3
BENCH     ?= func
CORNER    ?= tt
CONFIGS   := $(wildcard signoff/*.toml)
LIMITS    := $(wildcard signoff/*.limits.toml)
RUNS      := $(filter-out $(LIMITS),$(CONFIGS))

# Parallel runs: a macro run holds about 2.2 GB, so at most 8 on 23 GB
JOBS      ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

.PHONY: all tools gds stim cosim sim sim-args test unit signoff pending crossings mismatch weak-read band datasheet-runs plots results hold step-reference clean

# Write and read the macro at tt, print errors and access time
all: tools gds cosim
	@echo "== func at tt"
	signoff sim $(CONFIG) func --corner tt | tee build/func.tt.log
	@echo "== access at tt"
	signoff sim $(CONFIG) access --corner tt | tee build/access.tt.log
	@grep -h -E 'errors|t_access' build/func.tt.log build/access.tt.log

tools:
	@mkdir -p build
	@for tool in ngspice signoff verilator iverilog vvp yosys openroad $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || \
	  { echo "missing OpenROAD-flow-scripts: set FLOW_HOME" >&2; exit 1; }
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
	  { echo "missing Python packages: pip install -r requirements.txt" >&2; exit 1; }

# Draw the slice from its script
gds: build/gds/slice.gds

build/gds/slice.gds: layout/slice.py
	$(PYTHON) layout/slice.py $@

stim:
	$(PYTHON) benches/stimulus.py

cosim: tools
	sh scripts/build_cosim.sh

# One bench at one corner while designing
sim: sim-args tools gds cosim
	signoff sim $(if $(filter offset,$(BENCH)),signoff/slice.toml,$(CONFIG)) $(BENCH) --corner $(CORNER)

sim-args:
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || \
	  { echo "unknown bench '$(BENCH)'; choose from: $(BENCHES)" >&2; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || \
	  { echo "unknown corner '$(CORNER)'; choose from: $(CORNERS)" >&2; exit 2; }

unit: tools
	$(PYTHON) -m pytest -v tests

# Every configuration whole, then the open items
signoff: tools gds cosim
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# Crossings of the ranges and a mismatch run of diff, outside CI
crossings: tools gds
	signoff sim -j $(JOBS) benches/crossings.toml access diff --corner ff_lowvdd,ff_rc_high,ss_rc_low --out build/crossings
	signoff sim -j $(JOBS) benches/crossings_slice.toml margin cap --corner ff_lowvdd,ff_rc_high,ss_rc_low,ss --out build/crossings_slice

mismatch: tools gds
	signoff sim -j $(JOBS) benches/mismatch.toml diff --corner sf --out build/mismatch

# Rerun the worst sample of build/mismatch and name its weak device, outside CI
weak-read: tools
	$(PYTHON) scripts/weak_read.py build/mismatch

# Stripe differential of every code against the test mode's thresholds, outside CI
BAND_JOBS := $(shell n=$(JOBS); [ $$n -gt 5 ] && n=5; echo $$n)
band: tools gds
	@# A missed row of the model bench must not stop the table, which fails on its own if a run broke off
	-signoff sim -j $(BAND_JOBS) benches/band.toml band model --corner tt,ss,ff,sf,fs --out build/band
	$(PYTHON) scripts/band_table.py build/band

# func with every input launched 0.5 ns after the rising edge, outside CI
hold: tools gds
	signoff sim -j $(JOBS) benches/hold.toml func_hold --corner ss,ff,fs --out build/hold

# Access at every corner and both temperatures, outside CI, for the datasheet
datasheet-runs: tools gds
	signoff sim -j $(JOBS) $(CONFIG) access --corner tt,ff,sf,fs --at temp=-40,85 --out build/datasheet/access

# Timing benches at a 10 ps maximum step against their own step control, outside CI
STEP_BENCHES ?= trim diff access
step-reference: tools gds
	$(PYTHON) benches/step_variant.py --step 10 --trtol 1 --minutes 300 --bench $(STEP_BENCHES) --out build/step/reference
	@# A missed row must not stop the comparison, which fails on its own if a run broke off
	-signoff sim -j 2 build/step/reference/sram32x8.toml $(STEP_BENCHES) --corner $(CORNER) --out build/step/reference/run
	-signoff sim -j 2 $(CONFIG) $(STEP_BENCHES) --corner $(CORNER) --out build/step/chosen
	$(PYTHON) benches/convergence.py build/step/reference/run build/step/chosen $(STEP_BENCHES) --corner $(CORNER)

# Datasheet plots from a finished signoff run and the runs above
SOURCE ?= the signoff runs in build/signoff and build/datasheet
plots:
	$(PYTHON) scripts/datasheet_plots.py --macro build/signoff/sram32x8 --access build/datasheet/access \
	  --slice build/signoff/slice --source "$(SOURCE)" --out doc

# Results table of the datasheet from a finished signoff run
results:
	$(PYTHON) scripts/datasheet_table.py --limits signoff/sram32x8.limits.toml signoff/slice.limits.toml \
	  --values build/signoff/sram32x8/spec/values.csv build/signoff/slice/spec/values.csv \
	  --source "$(SOURCE)" --out doc/datasheet_results.md

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: gds unit signoff pending

clean:
	rm -rf build
