PYTHON ?= python3
CONFIG := signoff/harvester.toml

.PHONY: all setup build tables rtl cells layout test logic pytest signoff cycle topup flow crossings records lock clean

all: build

build: rtl cells layout

setup:
	if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends make rsync; fi
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

rtl: build/rtl/controller_cosim.vvp build/rtl/controller_tb.vvp

build/rtl/controller_cosim.vvp: rtl/controller.sv benches/controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/controller_tb.vvp: rtl/controller.sv tests/controller_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

cells: build/spice/sc_hd_cells.spice

build/spice/sc_hd_cells.spice: tools/sc_hd_cells.py
	$(PYTHON) tools/sc_hd_cells.py $@

layout: build/gds/energize_comparator.gds build/gds/zero_current_comparator.gds

build/gds/energize_comparator.gds: layout/energize_comparator.py spice/energize_comparator.spice
	$(PYTHON) layout/energize_comparator.py

build/gds/zero_current_comparator.gds: layout/zero_current_comparator.py spice/zero_current_comparator.spice
	$(PYTHON) layout/zero_current_comparator.py

tables:
	$(PYTHON) tools/tables.py --out build/tables

logic: build/rtl/controller_tb.vvp
	vvp -n $< | tee build/rtl/controller_tb.log
	grep -q '^[0-9]* passed, 0 failed' build/rtl/controller_tb.log
	mkdir -p build/logic
	$(PYTHON) benches/logic.py > build/logic/figures.txt
	cat build/logic/figures.txt
	grep -qx 'failures = 0' build/logic/figures.txt
	grep -qx 'reset_unknowns = 0' build/logic/figures.txt

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest logic signoff

# The drawn blocks' configurations take a few minutes each and run beside the
# whole macro's, whose log is printed as it runs; theirs follow it.
BLOCK_CONFIGS = $(filter-out $(CONFIG),$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: build
	@cat signoff/pending
	@for config in $(BLOCK_CONFIGS); do \
	  HARVESTER_SIMCACHE=$(CURDIR)/build/simcache signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	status=0; \
	HARVESTER_SIMCACHE=$(CURDIR)/build/simcache signoff run $(CONFIG) | tee build/$$(basename $(CONFIG) .toml).signoff.log || status=1; \
	wait; \
	for config in $(CONFIG) $(BLOCK_CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  [ $$config = $(CONFIG) ] || cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "verdicts, with each check that failed:"; \
	for config in $(CONFIG) $(BLOCK_CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  awk '/^(FAIL|ERROR) / {show = 1; print; next} /^[^ ]/ {show = 0} show' $$log; \
	  tail -n 1 $$log; \
	done; exit $$status

cycle: build
	signoff sim $(CONFIG) cycle --corner tt

topup: build
	signoff sim $(CONFIG) topup --corner tt --samples 0

flow:
	$(PYTHON) flow/run.py

# Outside CI: the model's long records, from model bench runs at each corner
# and at four supplies, with their plots for the datasheet
RECORDS := build/model/records
records: build
	rm -rf $(RECORDS)
	signoff sim $(CONFIG) model --corner tt,ss,ff --out $(RECORDS)/corners
	signoff sim $(CONFIG) model --corner tt --at vdd=3.2,3.5,3.8,4.1 --out $(RECORDS)/supply
	$(PYTHON) -m model.records $(RECORDS) --out $(RECORDS)
	cp $(RECORDS)/model_settling.png $(RECORDS)/model_tracking.png $(RECORDS)/model_net_gain.png doc/

# Outside CI: each block's shortest bench at the crossings of supply, temperature and passives
crossings: build
	$(PYTHON) tools/crossings.py --out build/crossings

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
