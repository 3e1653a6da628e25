# LNA macro

PYTHON := .venv/bin/python
CONFIG := signoff/lna.toml
# A Python with the klayout module, for the finger merge
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
MAIN_BENCHES := ac noise stability startup function twotone

.PHONY: tt check test signoff venv dac out-stage logic flow trim-spread crossings layout latchup extracted layout-png clean \
	datasheet datasheet-rows datasheet-sweeps datasheet-iip3 datasheet-held datasheet-model datasheet-compression \
	datasheet-write model-check

# Run the main benches at the typical corner and print their table, with signoff's lines for
# the missed rows beneath it. signoff sim exits 1 for a missed row and for a bench that gave
# no value alike, so its log tells them apart, and the missed rows are left to make check.
TT_LOG := build/tt/signoff.log
TT_STATUS := build/tt/signoff.status
MISSED := '^row [^ ]*, missed'
UNMEASURED := '^row [^ ]*, not measured'

tt: venv extracted
	@rm -rf build/tt build/tt.log build/tt.status && mkdir -p build
	@{ signoff sim $(CONFIG) $(MAIN_BENCHES) --corner tt --out build/tt; echo $$? > build/tt.status; } 2>&1 | tee build/tt.log
	@mkdir -p build/tt && mv build/tt.log $(TT_LOG) && mv build/tt.status $(TT_STATUS)
	@if [ -f build/tt/spec/table.md ]; then echo; cat build/tt/spec/table.md; fi
	@if grep -q $(MISSED) $(TT_LOG); then echo; echo "Missed rows, as signoff sim printed them:"; grep $(MISSED) $(TT_LOG); fi
	@if grep -q $(UNMEASURED) $(TT_LOG); then echo; echo "Rows without a value:"; grep $(UNMEASURED) $(TT_LOG); exit 1; fi
	@[ -f build/tt/spec/table.md ] || { echo "signoff sim wrote no table; see $(TT_LOG)"; exit 1; }
	@status=$$(cat $(TT_STATUS)); \
	case "$$status" in \
	  0) ;; \
	  1) grep -q $(MISSED) $(TT_LOG) || { echo "signoff sim exited with 1 and missed no row; see $(TT_LOG)"; exit 1; } ;; \
	  *) echo "signoff sim exited with $${status:-no status}; see $(TT_LOG)"; exit 1 ;; \
	esac

# Run the tests, then every sign-off configuration
check: test signoff

test: venv
	PYTHONPATH=. $(PYTHON) -m pytest -v tests

signoff: venv extracted
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Create the Python environment for the benches and tests
venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Block benches kept outside the sign-off rows
dac: venv extracted
	signoff sim $(CONFIG) dac_dc --corner tt,ss_hot,ff_cold --out build/dac

out-stage: venv
	signoff sim $(CONFIG) out_stage --corner tt,ss_hot,ff_cold --out build/out_stage

# Control logic in Icarus, and through the stock flow with its own corners
logic:
	signoff sim $(CONFIG) logic --out build/logic

flow:
	signoff sim $(CONFIG) flow --out build/flow

# Trim code over mismatch samples at each process, recorded in doc/trim_spread.md
SAMPLES := 20
PROCESSES := tt ss ff
JOBS := 8

trim-spread: venv extracted
	PYTHONPATH=. $(PYTHON) -m benches.trim_spread --samples $(SAMPLES) --processes '$(PROCESSES)' --jobs $(JOBS)

# Shortest benches of each block at the crossings, recorded in doc/crossings.md
crossings: venv extracted
	PYTHONPATH=. $(PYTHON) -m benches.crossings --jobs $(JOBS)

# Datasheet runs, plots and tables, recorded in doc/datasheet.md and doc/datasheet/
DATASHEET := PYTHONPATH=. MPLCONFIGDIR=build/mpl $(PYTHON) -m benches.datasheet
DATASHEET_OPTIONS :=

datasheet: venv extracted
	$(DATASHEET) run rows sweeps iip3 held model compression
	$(DATASHEET) write

# One part, shortened with DATASHEET_OPTIONS='--corner tt --at pin=-30,-10' while working
datasheet-rows datasheet-sweeps datasheet-iip3 datasheet-held datasheet-model datasheet-compression: datasheet-%: venv extracted
	$(DATASHEET) run $* $(DATASHEET_OPTIONS)

datasheet-write: venv
	$(DATASHEET) write

# Model against transistors at the trimmed code on two draws of mismatch and at held
# temperatures, recorded in doc/model.md (not part of check)
MODEL_CHECK_SEED := 7

model-check: venv extracted
	PYTHONPATH=. $(PYTHON) -m benches.model_check all --seed $(MODEL_CHECK_SEED)

# Draw the core with the kit's PCells, and its picture for the documents
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/lna_core.py

# Extract the drawn core and merge each PCell's fingers into one instance, the netlist
# that signoff/lna.toml simulates
extracted: layout
	signoff extract signoff/lna_core.toml lna_core
	$(KLAYOUT_PYTHON) layout/merge_fingers.py

# Check that every part of N+Activ in the substrate lies within 20 um of a substrate tie
latchup: layout
	$(KLAYOUT_PYTHON) layout/latchup.py build/layout/lna_core.gds

layout-png: layout
	$(KLAYOUT) -r layout/lna_core_png.py

clean:
	rm -rf build
