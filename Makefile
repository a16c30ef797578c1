CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := enable sense gain

.PHONY: all typical test unit signoff clean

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

clean:
	rm -rf build
