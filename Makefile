CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := enable sense gain
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all typical test unit layout layout-plot signoff headroom mismatch-spread clean

all: typical

typical:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/tsense.toml $$bench --corner typical || exit 1; \
	done

test: unit layout signoff

unit:
	python3 -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/tsense_core.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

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

clean:
	rm -rf build
