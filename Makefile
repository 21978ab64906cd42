# chalk-table: build, characterise, check
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

BUILD ?= build
JOBS ?= 2
KITS := hd hdll
CORNER := tt
LIBNAME := tt_025C_1v80
CHALK := $(BUILD)/chalk-table
CONFIGS := hd-sample hdll-sample hd hdll

.PHONY: all packages tool unit extract sample libs own-checks path path-report signoff check bench fuzz
.PHONY: $(addprefix sample-,$(KITS)) $(addprefix full-,$(KITS))

all: tool

# Install the Debian packages that the build uses
packages:
	scripts/install-packages

# Build the tool and the tests, keeping compiled objects in the build's own ccache
tool: packages
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -DCHALK_CCACHE_DIR=$(BUILD)/ccache
	cmake --build $(BUILD) -j $(JOBS)

unit: tool
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# Time parsing and writing the hd tt library against OpenSTA's read_liberty
bench: tool
	scripts/bench-parse $(BUILD)

# Extract every cell of the study with sign-off's own extraction
extract:
	signoff extract signoff/hd.toml
	signoff extract signoff/hdll.toml

# Characterise the CI sample afresh, one kit a worker
$(addprefix sample-,$(KITS)): sample-%: tool extract
	$(CHALK) char --kit kits/$* --corner $(CORNER) --cells cells/ci-sample.txt \
	    --out $(BUILD)/char/$*/sample/$(CORNER) --lib $(BUILD)/lib/$*/sample/$(LIBNAME).lib

sample:
	$(MAKE) -j $(JOBS) $(addprefix sample-,$(KITS))

# Characterise the full libraries and commit them with the sample
$(addprefix full-,$(KITS)): full-%: tool extract
	$(CHALK) char --kit kits/$* --corner $(CORNER) --cells cells/study.txt --jobs $(JOBS) \
	    --out $(BUILD)/char/$*/$(CORNER) --lib $(BUILD)/lib/$*/$(LIBNAME).lib
	mkdir -p lib/$*/sample
	cp $(BUILD)/lib/$*/$(LIBNAME).lib lib/$*/$(LIBNAME).lib
	mkdir -p lib/$*/timing
	$(CHALK) timing-view lib/$*/$(LIBNAME).lib -o lib/$*/timing/$(LIBNAME).lib

libs:
	$(MAKE) $(addprefix full-,$(KITS))
	CHALK_EVIDENCE_BUILD=$(abspath $(BUILD)) CHALK_EVIDENCE_RUN=full $(BUILD)/chalk_evidence --gtest_filter='*OffTheGrid*'
	$(MAKE) sample
	for kit in $(KITS); do \
	    cp $(BUILD)/lib/$$kit/sample/$(LIBNAME).lib lib/$$kit/sample/$(LIBNAME).lib; \
	    cp $(BUILD)/char/$$kit/sample/$(CORNER)/measurements.csv tests/cases/annotate/sample_$${kit}_measurements.csv; \
	done
	$(CHALK) twins --cells cells/twins.txt $(foreach kit,$(KITS),--kit kits/$(kit)) --corner $(CORNER) -o reports/twins.md
	$(MAKE) path-report

# Run the project's own checks on everything written
own-checks: tool
	scripts/check-liberty $(foreach kit,$(KITS),$(BUILD)/lib/$(kit)/sample/$(LIBNAME).lib lib/$(kit)/sample/$(LIBNAME).lib lib/$(kit)/$(LIBNAME).lib lib/$(kit)/timing/$(LIBNAME).lib)
	scripts/check-yosys-map $(foreach kit,$(KITS),$(BUILD)/lib/$(kit)/sample/$(LIBNAME).lib lib/$(kit)/sample/$(LIBNAME).lib lib/$(kit)/$(LIBNAME).lib lib/$(kit)/timing/$(LIBNAME).lib)
	scripts/check-kit-sta $(CHALK)
	scripts/check-annotate $(BUILD)
	scripts/check-merge-timing $(CHALK)
	$(BUILD)/chalk_evidence --gtest_filter='-*AfterSignoff*'
	scripts/check-pending > /dev/null

# Time the path of the study cells on the committed libraries of both kits, against ngspice
path: tool extract
	scripts/check-path $(CHALK) $(BUILD)/path

# Write reports/path.md from a run of the path
path-report: tool extract
	scripts/check-path $(CHALK) $(BUILD)/path --report reports/path.md

# Run sign-off whole on every configuration; only PASS or OPEN goes on
signoff: tool
	@for config in $(CONFIGS); do \
	    echo "make: signoff run signoff/$$config.toml"; \
	    signoff run signoff/$$config.toml 2>&1 | tee $(BUILD)/signoff-$$config.log; \
	    verdict=$$(tail -n 1 $(BUILD)/signoff-$$config.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "make: signoff/$$config.toml ended in: $$verdict"; exit 1 ;; \
	    esac; \
	done
	$(BUILD)/chalk_evidence --gtest_filter='*AfterSignoff*'

# Run every stage of CI in turn and print the time of each
check:
	@times=""; \
	for stage in tool unit extract sample own-checks path signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) $$stage; \
	    seconds=$$(( $$(date +%s) - start )); \
	    echo "make: stage $$stage took $$seconds s"; \
	    times="$$times  $$stage $$seconds s\n"; \
	done; \
	printf "make: stage times\n$$times"
	scripts/check-pending

# Fuzz the Liberty reader with libFuzzer, a fixed count of runs from seed 1
fuzz:
	fuzz/run
