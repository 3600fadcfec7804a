# ashwire: die-to-die data slice, IHP SG13G2. `make lane` runs the main job, `make test` the tests.
# Both install what they need first (the deps step is idempotent).

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ashwire.toml
JOBS ?= $(shell nproc)

.PHONY: deps lane channel test test-own signoff sim-% pending clean offset-cal-check rtl-lint logic-bench train-harness rtl-synth

# Python packages the project imports, pinned: lane/chan3mm.sp is checked byte for byte against
# what model/channel.py writes (NumPy is on the machine; pip leaves installed ones alone).
deps:
	@$(PYTHON) -c "import numpy, skrf, matplotlib; assert skrf.__version__ == '2.3.0' and matplotlib.__version__ == '3.11.2'" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check scikit-rf==2.3.0 matplotlib==3.11.2
	@command -v ngspice >/dev/null || { echo "ngspice is needed on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is needed on PATH: the project's sign-off command"; exit 1; }

# The main job: the whole lane at the typical corner, on transistors, through signoff's bench
# runner (models, cells, corner). Prints errors, bits, eye, latency, energy; writes the eye plot.
lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner typ
	cp build/signoff/ashwire.sim.lane/spec/lane/typ/eye_typ.png doc/plots/eye_typ.png
	@echo "eye plot: doc/plots/eye_typ.png"

# The channel: regenerates lane/chan3mm.sp and doc/plots/channel_loss.png, and checks the ladder.
channel: deps
	$(PYTHON) model/channel.py

# The project's own tests, then the whole sign-off (every row at every corner). The verdict must
# be SIGNOFF PASS or SIGNOFF OPEN (everything that fails stands in signoff/pending).
test: deps test-own signoff

test-own: deps
	@set -e; for t in tests/test_*.py; do echo "== $$t"; $(PYTHON) $$t; done

signoff: deps
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# One bench at one corner while designing: make sim-rx_front_ac CORNER=slow
CORNER ?= typ
sim-%: deps
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ---- The logic (rtl/, tb/): SystemVerilog, Icarus and Verilator ----
RTL_OUT ?= build/rtl

# offset_cal alone against two behavioural slicers, in both simulators (the slicer_offset bench
# runs the module under Icarus through ngspice's d_cosim).
offset-cal-check:
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -Wall -o $(RTL_OUT)/offset_cal_tb.vvp rtl/offset_cal.sv tb/offset_cal_tb.sv
	vvp -n $(RTL_OUT)/offset_cal_tb.vvp
	verilator --binary -j 1 -Wall -Wno-DECLFILENAME --top-module offset_cal_tb -Mdir $(RTL_OUT)/offset_cal_tb \
	  rtl/offset_cal.sv tb/offset_cal_tb.sv >/dev/null
	$(RTL_OUT)/offset_cal_tb/Voffset_cal_tb

RTL_PKG := rtl/ashwire_pkg.sv
RTL_SRC := $(RTL_PKG) $(filter-out $(RTL_PKG),$(sort $(wildcard rtl/*.sv)))
VERILATOR_JOBS ?= 1

# Verilator -Wall on the TX and RX tops (the package's unused constants aside).
rtl-lint:
	verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module tx_top $(RTL_SRC)
	verilator --lint-only -Wall -Wno-UNUSEDPARAM --top-module rx_top $(RTL_SRC)

# The logic bench: lint, a fresh Verilator build of tb/link_tb.sv in $(OUT), every test.
# signoff runs it as the bench `logic`: make -s logic-bench OUT=$$SIGNOFF_DIR
OUT ?= build/logic
logic-bench:
	$(PYTHON) tb/run_logic.py $(OUT) --jobs $(VERILATOR_JOBS)

# The training harness for the model: the same bench binary, built into $(OUT); run it as
#   $(OUT)/obj/Vlink_tb +lane_dir=DIR +seed=N [+trace=FILE] [+cal_trace=FILE]
# Every model run builds it afresh and runs it once for a few seconds, so its C++ is compiled
# without optimisation and as one file (no precompiled headers): the compiler, not the
# simulation, is its cost.
train-harness:
	@mkdir -p $(OUT)
	verilator --binary --timing -j $(VERILATOR_JOBS) --unroll-count 1 -Wno-fatal -Wno-WIDTH \
	  -Wno-UNUSEDPARAM -Wno-DECLFILENAME -Wno-ZERODLY --top-module link_tb -Mdir $(OUT)/obj \
	  -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0 VM_PARALLEL_BUILDS=0" \
	  $(RTL_SRC) tb/lane_standin.sv tb/link_tb.sv > $(OUT)/build.log 2>&1 || { tail -30 $(OUT)/build.log; exit 1; }

# Synthesis check: Yosys (read_slang built in) synthesises the TX top and the RX top with their
# hierarchy kept, and prints the cells of each module and of the whole (stat).
rtl-synth:
	@mkdir -p $(OUT)
	@for top in tx_top rx_top; do \
	  yosys -q -l $(OUT)/synth_$$top.log -p "read_slang $(RTL_SRC) --top $$top --keep-hierarchy; synth -top $$top; check -assert; tee -q -o $(OUT)/stat_$$top.txt stat" || exit 1; \
	  echo "== $$top (Yosys stat, $(OUT)/stat_$$top.txt): module, instances, cells and flops of all its instances"; \
	  awk '/^=== design hierarchy/{m=""} /^=== /{if ($$2 != "design") {m=$$2; sub(/[$$].*/, "", m); n[m]++}} \
	       / cells$$/{if (m != "") c[m] += $$1} /[$$]_.*DFF/{if (m != "") f[m] += $$1} \
	       END{for (k in c) {printf "  %-16s %3d %7d %6d\n", k, n[k], c[k], f[k]; tc += c[k]; tf += f[k]} \
	           printf "  %-16s %3s %7d %6d\n", "total", "-", tc, tf}' $(OUT)/stat_$$top.txt | sort -k3 -n -r; \
	done
