# ---------------------------------------------------------------------------
# Makefile : builds, tests and benches of wakerx
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
RTL      := rtl/trim_search.sv rtl/trim_search_cosim.sv
COSIM    := build/cosim/trim_search
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps cosim wake crossings longrun pytest signoff test clean

all: cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# logic image that d_cosim loads through ivlng
cosim: $(COSIM)

build/cosim/trim_search: $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s trim_search_cosim -o $@ $(RTL)

# whole receiver at the typical corner
wake: deps cosim
	signoff sim signoff/wakerx.toml wake --corner tt

# Each block's shortest bench at the crossings of verify/wakerx-verify.toml,
# kept out of CI. Logs go to build/crossings/CORNER.BENCH.log.
CROSSINGS        := ss_hv_cold ss_hv_hot ff_lv_cold ff_lv_hot ss_rc_bcs ff_rc_wcs
CROSSING_BENCHES := sign stab1 stab2 bbhp kick trim mds rise

crossings: deps cosim
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim verify/wakerx-verify.toml $$bench --corner $$corner \
	            > build/crossings/$$corner.$$bench.log 2>&1 || status=1; \
	        grep '^row ' build/crossings/$$corner.$$bench.log; \
	    done; \
	done; exit $$status

# Three-mark run at each corner in turn, each corner's output in
# build/longrun/CORNER.log. It takes hours of CPU, so CI leaves it out.
LONGRUN_CORNERS := tt ss_cold ff_hot

longrun: deps cosim
	@mkdir -p build/longrun
	@status=0; for corner in $(LONGRUN_CORNERS); do \
	    signoff sim verify/wakerx-verify.toml longrun --corner $$corner \
	        > build/longrun/$$corner.log 2>&1 || status=1; \
	    cat build/longrun/$$corner.log; \
	done; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: deps cosim pytest signoff

clean:
	rm -rf build
