SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/haakclk.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYPKGS := numpy matplotlib gdstk

.PHONY: all deps check-env lock-typ pull-in reset-start test tables plots logic clean layout layout-plot dcc-plot

all: test

# python packages that the project imports, by name from the package registry
deps:
	@$(PYTHON) -c "import numpy, matplotlib, gdstk" 2>/dev/null || \
	 $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYPKGS)

check-env: deps
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit lives under it)"; exit 1; }
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH"; exit 1; }
	@command -v verilator >/dev/null || { echo "error: verilator is not on PATH (hk_ctrl in the model and loop decks)"; exit 1; }
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH (the model bench compiles its oscillator)"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH (the project's sign-off tool)"; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib, gdstk" 2>/dev/null || { echo "error: $(PYTHON) lacks numpy, matplotlib or gdstk (pip install numpy matplotlib gdstk)"; exit 1; }

lock-typ: check-env layout
	@out=$$(signoff sim $(CONFIG) loop --corner tt 2>&1); rc=$$?; echo "$$out"; \
	 [ $$rc -eq 0 ] || { echo "error: the loop bench failed (exit $$rc)"; exit 1; }; \
	 echo "$$out" | grep -q "locked=1" || { echo "error: the loop did not lock at tt"; exit 1; }

# the loop's pull-in from half an LSB above the lock code at every corner (R21), outside CI (no row
# uses the bench); about an hour a corner alone, the three side by side
pull-in: check-env layout
	signoff sim $(CONFIG) pullin --corner tt,ss,ff --at ndiv=16 -j 3 --out build/pullin

# the start from reset on transistors at tt, N = 16: the datasheet's lock transient, outside CI (no
# row uses the bench); one run of 2 to 3 hours alone (doc/notes/reset-start.md)
reset-start: RUN_COMMIT := $(shell git rev-parse --short HEAD)
reset-start: check-env layout
	signoff sim $(CONFIG) reset --corner tt --at ndiv=16 --out build/reset
	$(PYTHON) tools/plot_reset.py $$(dirname $$(ls build/reset/spec/reset/*/reset_trace.npz | head -n 1)) \
	  doc/plots/lock_transient.png \
	  "signoff sim $(CONFIG) reset --corner tt --at ndiv=16, commit $(RUN_COMMIT), $$(date -u +%F)"

# the drawn VCO core's GDS (signoff/hk_vco_core.toml judges it)
layout: build/gds/hk_vco_core.gds

build/gds/hk_vco_core.gds: layout/hk_vco_core.py
	$(PYTHON) layout/hk_vco_core.py $@

# the layout's picture, by KLayout's Python module ($PYTHON_EXE has it)
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/hk_vco_core.gds doc/plots/layout.png

# every configuration in signoff/ side by side (the drawn core's run is short beside haakclk's), each
# log printed whole when all have ended, then the pending list; the test command of CI
test: check-env layout
	@rm -rf build/test-logs; mkdir -p build/test-logs; \
	 for cfg in $(CONFIGS); do name=$$(basename $$cfg .toml); \
	   { signoff run $$cfg > build/test-logs/$$name.log 2>&1; echo $$? > build/test-logs/$$name.rc; } & \
	 done; wait; \
	 rc=0; for cfg in $(CONFIGS); do \
	   name=$$(basename $$cfg .toml); log=build/test-logs/$$name.log; \
	   echo "== signoff run $$cfg"; cat $$log; \
	   [ "$$(cat build/test-logs/$$name.rc)" = 0 ] || rc=1; \
	   last=$$(tail -n 1 $$log); \
	   case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "error: $$cfg: $$last"; rc=1;; esac; \
	   echo; echo "== bench times of $$name (report.json)"; \
	   $(PYTHON) tools/bench_times.py build/signoff/$$name/report.json || rc=1; \
	 done; \
	 echo; echo "== signoff/pending: open items"; cat signoff/pending; exit $$rc

tables: check-env
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

logic:
	$(PYTHON) rtl/tests/run.py

# the tuning curves from a vco bench run at tt, 27 C; the lock transient from `make lock-typ`'s run
plots: check-env
	signoff sim $(CONFIG) vco --corner tt --at temp=27
	$(PYTHON) tools/plot_tuning.py build/signoff/haakclk.sim.vco/spec/vco/tt_temp_27/vco_tuning.csv \
	  doc/plots/tuning_tt.png "vco bench, tt 27 C, commit $$(git rev-parse --short HEAD), $$(date -u +%F)"
	$(PYTHON) tools/plot_lock.py

# the duty corrector's figures: the row duty at every corner, then tt's mismatch samples (58 dcc runs,
# two at a time; outside CI)
dcc-plot: check-env
	signoff sim $(CONFIG) dcc --corner tt,ss,ff --samples 0 -j 2 --out build/dcc_rows
	signoff sim $(CONFIG) dcc --corner tt --samples 20 --at duty_in=40,60 --at fclk_mhz=800 -j 2 --out build/dcc_mm
	$(PYTHON) tools/plot_duty.py doc/plots/duty.png "dcc bench, every corner and tt mismatch, commit $$(git rev-parse --short HEAD), $$(date -u +%F)" \
	  build/dcc_rows/spec/dcc build/dcc_mm/spec/dcc --table

clean:
	rm -rf build

# the blocks' benches at the crossings of benches/crossings.toml, one signoff sim per bench and
# crossing, two at a time; CI does not run it (doc/notes/crossings.md holds the results)
XBENCHES := pfd dac ref bbpd divider dca dcd bias
XCORNERS := ss_cold ff_hot_lv ss_rclow ff_rchigh
XJOBS ?= 2
XRUNS := $(foreach b,$(XBENCHES),$(foreach c,$(XCORNERS),build/crossings/$(b).$(c).log))

.PHONY: crossings
crossings: check-env
	@rm -rf build/crossings; mkdir -p build/crossings
	@$(MAKE) --no-print-directory -k -j$(XJOBS) $(XRUNS); rc=$$?; \
	 grep -h "^row \|^error\|SIGNOFF" build/crossings/*.log; exit $$rc

build/crossings/%.log:
	@b=$$(echo $* | cut -d. -f1); c=$$(echo $* | cut -d. -f2); \
	 signoff sim benches/crossings.toml $$b --corner $$c --out build/crossings/$$b.$$c > $@ 2>&1 \
	 || { echo "error: $$b at $$c failed (exit $$?)" >> $@; exit 1; }
