# Hasvel: make run (transistor loop at a corner), make check (tests and sign-off)

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := bias trim filter ring kick sspd div pfd cp cmp window slip refbuf outbuf

.PHONY: run check requirements test firmware rtl cosim benches signoff plots clean

run: requirements
	$(PYTHON) benches/loop.py --corner $(CORNER)

check: requirements firmware rtl test signoff

# PYTHON PACKAGES
requirements:
	$(PYTHON) -m pip install -q -r requirements.txt

# FIRMWARE
firmware: build/firmware/libhasvel.so

build/firmware/libhasvel.so: firmware/hasvel.c firmware/hasvel.h
	mkdir -p build/firmware
	g++ -O2 -Wall -Wextra -Werror -shared -fPIC -o $@ firmware/hasvel.c

# LOGIC
rtl: build
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module hasvel_ctrl
	yosys -q -p "read_slang rtl/*.sv; synth -top hasvel_ctrl; stat" > build/rtl_synth.log 2>&1 || \
	  (cat build/rtl_synth.log; exit 1)

cosim:
	bash benches/cosim/build.sh

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BLOCK BENCHES AT ONE CORNER
benches:
	@for bench in $(BENCHES); do echo "== $$bench"; \
	  $(PYTHON) -m hasvel.bench benches/$$bench.sp --corner $(CORNER) || exit 1; done

# SIGN-OFF
# Sign-off counts one core for each bench run. Every bench runs one ngspice at a time, except that the loop
# bench fits its model beside its settling run, so the three loop corners add three threads for some 10 minutes.
# Every configuration runs, and any failure fails the target.
signoff:
	@test -n "$(CONFIGS)" || (echo "no configuration in signoff/"; exit 1)
	@echo "== pending"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run -j 8 $$config || status=1; done; exit $$status

clean:
	rm -rf build

build:
	mkdir -p build
