PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out signoff/dev_%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: setup synth check-synth check-taps modulator test unit signoff pending clean layout robustness logic flow datasheet

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/ready
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2"; exit 1; }

synth: $(VENV)/ready
	$(PY) synth/synthesize.py

check-synth: $(VENV)/ready
	$(PY) synth/synthesize.py --check

check-taps: $(VENV)/ready
	$(PY) rtl/generate_taps.py --check

# The cancellation logic in Icarus against the measurement code, and through the stock OpenROAD flow
logic: $(VENV)/ready
	$(PY) benches/logic/run.py --model model/nominal.json --seeded --out build/logic

flow:
	FLOW_WORK=$(abspath build/flow) flow/run.sh

# The main job: the whole modulator at the typical corner
modulator: setup check-synth layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/hebquill.toml modulator --corner tt --samples 0

unit: setup
	$(PY) -m pytest -q tests

# The eleven long runs take most of CI's time. With every run started at once they share the cores
# to the end, so none of them starts late and finishes alone after the others. With 16 at a time
# the test-mode runs started 19 minutes after the modulator runs on 8 cores.
SIGNOFF_JOBS := 32
signoff: setup check-synth check-taps layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		PATH=$(abspath $(VENV))/bin:$$PATH signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# Stage one drawn, extracted by Magic through the drawn configuration, then with its fingers joined
# for the models configuration, which reads the joined netlist
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stage1.py
	signoff extract signoff/stage1.toml stage1
	python3 layout/merge_fingers.py build/extracted/stage1.spice build/extracted/stage1_merged.spice

# Crossed corners, run once and outside CI
.PHONY: crossed
crossed: setup layout
	@status=0; \
	signoff sim signoff/crossed/crossed.toml ota1_loop ota2_loop noise1 quantizer bias_startup dac_edge \
		--corner ss_fast_passives,ff_slow_passives,fast_passives_cold --out build/crossed/passives -j 2 || status=1; \
	signoff sim signoff/crossed/crossed.toml quantizer dac_edge --corner sf,fs --out build/crossed/skewed -j 2 || status=1; \
	exit $$status

# Ten more mismatch draws and the typical run with every step bound halved, outside CI
ROBUST_SEEDS := 17
ROBUST_SCALES := 0.5
robustness: setup check-synth layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/hebquill.toml modulator --corner tt \
		--samples 10 --seed $(ROBUST_SEEDS) --out build/robustness/seeds || true
	for scale in $(ROBUST_SCALES); do \
		PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/hebquill.toml modulator --corner tt \
			--samples 0 --at step_scale=$$scale --out build/robustness/step_$$scale || true; \
	done
	! grep -l -i "timestep too small" -r build/robustness --include=run.log

# The datasheet, its plots and the README's results from the last sign-off run, outside CI
datasheet: $(VENV)/ready
	$(PY) doc/make_datasheet.py build/signoff/hebquill --readme README.md \
		--model-parameters build/signoff/hebquill/spec/model/tt/block_parameters.json

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pending unit signoff

clean:
	rm -rf build
