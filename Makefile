CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := enable sense gain
PYTHON_EXE ?= /opt/eda/bin/python3
# the commit that a record ran on, marked when the tree differs from it outside doc/records
RECORD_COMMIT = $(shell commit=$$(git rev-parse --short HEAD) && \
	{ git diff --quiet HEAD -- . ':!doc/records' || commit="$$commit with uncommitted changes"; } && echo "$$commit")

.PHONY: all typical test unit model-test model-verilator layout layout-plot plots signoff headroom mismatch-spread mismatch-budget crossings noise-spectrum model-parameters linearity trimmed trim-search trim-record clean

all: typical

# the benches simulate the extracted blocks, so a fresh clone builds the layouts first
typical: layout
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/tsense.toml $$bench --corner typical || exit 1; \
	done

test: unit model-test model-verilator layout signoff

unit:
	python3 -m pytest -q tests

# the self-checking bench of the model, on the parameters committed in model/typical
model-test:
	@mkdir -p build/model
	iverilog -g2012 -I model/typical -o build/model/tsense_tb.vvp model/tsense.sv model/tsense_tb.sv
	vvp -n build/model/tsense_tb.vvp

# the same bench built by Verilator, whose binary exits non-zero on the bench's $fatal
model-verilator:
	@mkdir -p build/model/verilator
	verilator --binary --timing -j 0 -Imodel/typical --Mdir build/model/verilator --top-module tsense_tb -o tsense_tb \
		model/tsense.sv model/tsense_tb.sv
	build/model/verilator/tsense_tb

layout:
	$(PYTHON_EXE) layout/tsense_core.py
	$(PYTHON_EXE) layout/tsense_bias.py
	$(PYTHON_EXE) layout/tsense.py
	@rm -f build/lef/tsense.lef && mkdir -p build/lef
	@magic -dnull -noconsole -T $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech layout/lef.tcl \
		> build/lef/magic.log 2>&1 </dev/null; \
	test -s build/lef/tsense.lef || { tail -20 build/lef/magic.log; echo "no LEF written"; exit 1; }
	@echo "build/lef/tsense.lef"

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py tsense_core tsense_bias tsense

# RUN is the spec folder of one signoff run, or those of the sense, enable and mismatch
# runs of signoff sim. The plots need matplotlib, which PYTHON_EXE may lack.
RUN ?= build/signoff/tsense/spec
PLOT_PYTHON ?= python3

plots:
	$(PLOT_PYTHON) doc/plots.py $(RUN)

# The macro's rows keep all cores busy at first and only a few in their last limiter runs,
# so the other configurations run beside them on two cores, one after another. Each
# configuration's printout is shown whole when it ends. The pending list is printed
# whatever the verdict, and FAIL or ERROR in any configuration fails the target.
LONG_CONFIG := signoff/tsense.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG),$(CONFIGS))
SIGNOFF_LOGS := build/logs

signoff:
	@mkdir -p $(SIGNOFF_LOGS); status=0; \
	signoff run $(LONG_CONFIG) > $(SIGNOFF_LOGS)/tsense.log 2>&1 & long=$$!; \
	for config in $(SHORT_CONFIGS); do \
		log=$(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
		signoff run -j 2 $$config > $$log 2>&1 || status=1; \
		cat $$log; \
	done; \
	wait $$long || status=1; \
	cat $(SIGNOFF_LOGS)/tsense.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# 400 samples at two seeds other than the row's estimate the sigma that its 30 fixed seeds sample
SPREAD_SEEDS := 1001 2002
JOBS ?= 8
BUDGET_SEED := 3003
BUDGET_GROUPS := \
	'all=.' \
	'npn=^xq[0-9]' \
	'reference=^x(reference|itail)' \
	'multiplier=^x(multiplier|ibe)' \
	'core_mos=^x(pair|load|trim|pull|replica|mirror|tail|lift)' \
	'limiter=^xlimit'

mismatch-spread:
	@for seed in $(SPREAD_SEEDS); do \
		signoff sim signoff/tsense.toml mismatch --corner typical --samples 200 --seed $$seed \
			-j $(JOBS) --out build/mismatch/spread$$seed | grep '^row mismatch' || exit 1; \
	done

# Each group keeps its mismatch in a copy under build/, with every other device at mm_ok=0.
# The record gives the sigma of each group, which make trimmed reads.
BUDGET_RECORD := doc/records/mismatch_budget.txt

mismatch-budget:
	@mkdir -p doc/records
	@printf '%s\n' "Mismatch sigma of the output at 37 C with one group's mismatch on, 200 samples on the schematic" \
		"Written by make mismatch-budget at seed $(BUDGET_SEED)" "on commit $(RECORD_COMMIT)." "" "Group Sigma (C)" \
		> $(BUDGET_RECORD).part
	@for entry in $(BUDGET_GROUPS); do \
		group=$${entry%%=*}; keep=$${entry#*=}; copy=build/mismatch/budget/$$group; \
		rm -rf $$copy; mkdir -p $$copy/spice; cp -r benches signoff $$copy; \
		for file in spice/*.spice; do \
			awk -v keep="$$keep" -f benches/mismatch_off.awk $$file > $$copy/$$file || exit 1; \
		done; \
		echo "$$group:"; \
		(cd $$copy && signoff sim signoff/tsense.toml mismatch --schematic --corner typical --samples 200 \
			--seed $(BUDGET_SEED) -j $(JOBS) --out run | grep '^row mismatch'); \
		sigma=$$(python3 -c 'import csv, sys; print(*[r["value"] for r in csv.DictReader(open(sys.argv[1])) if r["row"] == "mismatch"])' \
			$$copy/run/spec/values.csv 2>/dev/null); \
		if [ -z "$$sigma" ]; then \
			echo "FAILED: group $$group gave no sigma" >> $(BUDGET_RECORD).part; \
			mv $(BUDGET_RECORD).part $(BUDGET_RECORD); exit 1; \
		fi; \
		echo "$$group $$sigma" >> $(BUDGET_RECORD).part; \
	done; \
	mv $(BUDGET_RECORD).part $(BUDGET_RECORD)

# The margins read core devices by name, which the extracted netlist renumbers.
headroom:
	signoff sim signoff/tsense.toml headroom --schematic --corner slow_cold,fast_hot --at trim=0,8,15 --at temp=0,70

# Each crossing runs once at its own temperature, outside CI, on the scratch corners of
# benches/crossings.toml. A missed row is a result and exits 1, so the recipe keeps the
# printout and fails only on a worse exit. The table fails on any run without figures.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml)
CROSSING_BENCHES := gain headroom sense supply limiter enable
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner).log))
CROSSING_SOURCES := benches/crossings.toml signoff/tsense.toml signoff/tsense.limits.toml $(wildcard spice/*.spice) \
	benches/figures.py benches/constants.inc $(wildcard benches/nodeset*.inc) $(wildcard layout/*.py)

crossings: $(CROSSING_RUNS)
	@python3 benches/crossings.py signoff/tsense.limits.toml $^

.SECONDEXPANSION:
$(CROSSING_RUNS): build/crossings/%.log: $(CROSSING_SOURCES) benches/$$(*D).sp | layout
	@mkdir -p $(@D)
	@temp=$$(echo $(*F) | sed 's/.*_\([0-9]*\)c_.*/\1/'); \
	view=$$([ $(*D) = headroom ] && echo --schematic); \
	signoff sim -j 1 benches/crossings.toml $(*D) $$view --corner $(*F) --at temp=$$temp --out build/crossings/$* > $@.part 2>&1; \
	status=$$?; \
	if [ $$status -gt 1 ]; then cat $@.part; exit 1; fi; \
	mv $@.part $@

# the model's parameters at each corner, from the model bench's own block runs
MODEL_CORNERS := typical slow_cold fast_hot
MODEL_PARAMETERS := $(foreach corner,$(MODEL_CORNERS),build/model/parameters/$(corner)/tsense_parameters.svh)
MODEL_SOURCES := $(wildcard model/*.sp model/*.inc model/*.py) $(wildcard spice/*.spice) $(wildcard benches/nodeset*.inc)

model-parameters: $(MODEL_PARAMETERS)
	cp build/model/parameters/typical/tsense_parameters.svh model/typical/

build/model/parameters/%/tsense_parameters.svh: $(MODEL_SOURCES) | layout
	@mkdir -p build/model/run $(@D)
	@signoff sim -j 1 signoff/tsense.toml model --corner $* --out build/model/run/$* > build/model/run/$*.log 2>&1; \
	grep '^model\|^row' build/model/run/$*.log
	cp build/model/run/$*/spec/model/$*/tsense_parameters.svh $@

linearity: $(MODEL_PARAMETERS)
	@mkdir -p doc/records
	python3 model/records.py linearity --command "make linearity" --commit "$(RECORD_COMMIT)" \
		--out build/model/linearity doc/records/linearity.txt $^

# the offsets are sized at the first parameter file's corner, typical
trimmed: $(MODEL_PARAMETERS) $(BUDGET_RECORD)
	@mkdir -p doc/records
	python3 model/records.py trimmed --command "make trimmed" --commit "$(RECORD_COMMIT)" --jobs $(JOBS) \
		--budget $(BUDGET_RECORD) --out build/model/trimmed doc/records/trimmed.txt $(MODEL_PARAMETERS)

# One mismatch sample a run of bench trim, at one seed, with the processes of three corners.
# Each run's wall time and exit go in build/trim/runs.txt, and the record is written from the
# run folders even where samples failed, which then fails the recipe.
TRIM_SEED := 4004
TRIM_RUNS := typical:100 slow_cold:30 fast_hot:30
TRIM_RECORD := doc/records/trim_search.txt

trim-search: | layout
	@rm -rf build/trim && mkdir -p build/trim doc/records
	@echo "$(RECORD_COMMIT)" > build/trim/commit.txt
	@for run in $(TRIM_RUNS); do \
		corner=$${run%%:*}; samples=$${run#*:}; start=$$(date +%s); \
		signoff sim signoff/tsense.toml trim --corner $$corner --samples $$samples --seed $(TRIM_SEED) \
			-j $(JOBS) --out build/trim/$$corner > build/trim/$$corner.log 2>&1; \
		status=$$?; \
		echo "$$corner $$samples $(TRIM_SEED) $(JOBS) $$(( $$(date +%s) - start )) $$status" >> build/trim/runs.txt; \
		tail -3 build/trim/$$corner.log; \
	done
	@$(MAKE) --no-print-directory trim-record

trim-record:
	python3 benches/trim.py record "$$(cat build/trim/commit.txt)" $(TRIM_RECORD) build/trim

# The record names the commit that the run started from, and a failed run writes its
# failure into the record before the recipe fails.
NOISE_SPECTRUM_RUN := build/noise_spectrum
NOISE_SPECTRUM_COMMAND := signoff sim -j 1 signoff/tsense.toml noise_spectrum --corner typical --out $(NOISE_SPECTRUM_RUN)

noise-spectrum: | layout
	@mkdir -p build doc/records
	@commit="$(RECORD_COMMIT)"; [ -n "$$commit" ] || exit 1; \
	$(NOISE_SPECTRUM_COMMAND) > $(NOISE_SPECTRUM_RUN).log 2>&1; \
	status=$$?; \
	python3 benches/noise_spectrum.py --command "$(NOISE_SPECTRUM_COMMAND)" --commit "$$commit" --status $$status \
		--log $(NOISE_SPECTRUM_RUN).log $(NOISE_SPECTRUM_RUN)/spec/noise_spectrum/typical/noise_spectrum.dat \
		doc/records/noise_spectrum.txt

clean:
	rm -rf build
