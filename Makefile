CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := enable sense gain

.PHONY: all typical test unit signoff headroom mismatch-spread crossings clean

all: typical

typical:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/tsense.toml $$bench --corner typical || exit 1; \
	done

test: unit signoff

unit:
	python3 -m pytest -q tests

# print the pending list whatever the verdict, then fail on FAIL or ERROR
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# 100 samples estimate the true sigma that the row's 30 fixed seeds sample
mismatch-spread:
	signoff sim signoff/tsense.toml mismatch --corner typical --samples 100 --out build/signoff/mismatch100

# The rows hold at trim 1000 only, so runs at 0000 and 1111 report the gain row as missed.
# Exit status 1 is that verdict and is accepted; 2 and above is an error.
headroom:
	@signoff sim signoff/tsense.toml gain --corner slow_cold,fast_hot --at trim=0,8,15 --at temp=0,70; \
	[ $$? -le 1 ]

# Each crossing runs once at its own temperature, outside CI, on the scratch corners of
# benches/crossings.toml. A missed row is a result and exits 1, so the recipe keeps the
# printout and fails only on a worse exit. The table fails on any run without figures.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml)
CROSSING_BENCHES := gain sense supply limiter enable
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner).log))
CROSSING_SOURCES := benches/crossings.toml signoff/tsense.toml signoff/tsense.limits.toml $(wildcard spice/*.spice) \
	benches/figures.py benches/constants.inc benches/nodeset.inc

crossings: $(CROSSING_RUNS)
	@python3 benches/crossings.py signoff/tsense.limits.toml $^

.SECONDEXPANSION:
$(CROSSING_RUNS): build/crossings/%.log: $(CROSSING_SOURCES) benches/$$(*D).sp
	@mkdir -p $(@D)
	@temp=$$(echo $(*F) | sed 's/.*_\([0-9]*\)c_.*/\1/'); \
	signoff sim -j 1 benches/crossings.toml $(*D) --corner $(*F) --at temp=$$temp --out build/crossings/$* > $@.part 2>&1; \
	status=$$?; \
	if [ $$status -gt 1 ]; then cat $@.part; exit 1; fi; \
	mv $@.part $@

clean:
	rm -rf build
