# stoic-bias build and test targets

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := function ratio sink_swing source_swing supply startup sequencing recovery crosstalk output_capacitance supply_rejection sink_loop source_loop quiescent enable core_absent model prog_ratio prog_loop prog_step register register_step register_flow register_gate

.PHONY: setup typical test pytest layout signoff signoff-configs pending tables sizes isub crossings sweeps datasheet plots register-layout clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole macro at the typical corner, every bench once
# signoff sim exits 1 for a missed row as for a failed run, so every bench runs and the ones that
# did not pass are named at the end; crosstalk and register_gate miss their rows, which are on the
# pending list.
typical: setup layout
	@failed=""; \
	for bench in $(BENCHES); do \
		echo "== $$bench"; \
		signoff sim signoff/stoic_bias.toml $$bench --corner tt || failed="$$failed $$bench"; \
	done; \
	echo "== diagnostics"; \
	signoff sim signoff/diagnostics.toml diagnostics --corner tt || failed="$$failed diagnostics"; \
	echo "== prog_diagnostics"; \
	signoff sim signoff/diagnostics.toml prog_diagnostics --corner tt || failed="$$failed prog_diagnostics"; \
	echo "== absent_supply"; \
	signoff sim benches/datasheet.toml absent_supply --corner tt || failed="$$failed absent_supply"; \
	if [ -n "$$failed" ]; then echo "== missed a row or failed:$$failed"; exit 1; fi

# pytest and every configuration side by side: signoff shares its runs over the cores, and the
# small configurations would otherwise leave cores idle while each waits for its slowest run
test: setup layout
	@$(MAKE) --no-print-directory -j pytest signoff-configs
	@$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

# drawn core, GDS under build/layout
layout: setup
	$(PYTHON) layout/core.py

# Every configuration runs at once, each into its own log under build/ci, which is printed in
# turn once all have ended; the target fails if any run did not exit 0.
signoff: layout
	@$(MAKE) --no-print-directory signoff-configs

signoff-configs:
	@rm -rf build/ci && mkdir -p build/ci
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.rc ) & \
	done; \
	wait; \
	failed=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/ci/$$name.log; \
		rc=$$(cat build/ci/$$name.rc 2>/dev/null || echo missing); \
		[ "$$rc" = 0 ] || failed="$$failed $$name($$rc)"; \
	done; \
	if [ -n "$$failed" ]; then echo "== signoff run failed:$$failed"; exit 1; fi

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# gm/ID tables and device sizes, not part of CI
tables: setup
	$(PYTHON) sizing/gmid.py tables

sizes: setup
	$(PYTHON) sizing/gmid.py sizes --corner tt --save sizing/tables/sizes_tt.txt

isub: setup
	$(PYTHON) sizing/gmid.py isub --corner tt ff --save sizing/tables/isub.txt

# each block's shortest bench at the crossings of the supply, temperature and passive ranges,
# not part of CI; writes doc/crossings.rst
crossings: setup layout
	$(PYTHON) benches/crossings.py

# long sweeps on the model at each corner's fitted parameters, not part of CI; writes doc/model_sweeps.rst
sweeps: setup layout
	signoff sim signoff/stoic_bias.toml model
	$(PYTHON) model/sweeps.py

# datasheet benches at the five corners, the mismatch samples, and the plain design's compliance,
# supply rejection, crosstalk and output capacitance, not part of CI; figures and curves under
# build/datasheet
datasheet: setup layout
	$(PYTHON) benches/datasheet.py

# datasheet plots and tables in doc/ from the last CI run, make datasheet and make sweeps
plots: setup
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/characteristics.py

# the register through OpenROAD under build/flow, and its picture in doc/, not part of CI
register-layout:
	bash rtl/flow.sh
	$${PYTHON_EXE:-python3} doc/register_layout.py

clean:
	rm -rf build spec
