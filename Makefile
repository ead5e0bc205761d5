# ----------------------------------------------------------------------------
# Makefile : aged ASAP7 sequential libraries
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
CORNER   ?= tt
PROFILE  ?= eol_bti
CELLS    ?= DFFHQNx1_ASAP7_75t_R
JOBS     ?= $(shell nproc)
BUILD    := build

CRAVEL   := target/release/cravel
RUN      := $(CRAVEL) --build $(BUILD) -j $(JOBS)
SOURCES  := Cargo.toml $(wildcard src/*.rs) $(wildcard decks/*.cir)
HEADER   := cells/$(firstword $(CELLS)).toml

FRESH    := cravel_$(CORNER)
AGED     := cravel_$(CORNER)_$(PROFILE)
FRESH_CELLS := $(CELLS:%=$(BUILD)/lib/$(FRESH)/%.lib)
AGED_CELLS  := $(CELLS:%=$(BUILD)/lib/$(AGED)/%.lib)
REFERENCES  := $(CELLS:%=$(BUILD)/reference/$(CORNER)_$(PROFILE)/%.sp)

.PHONY: all libs test unit checks check-gate-offset check-zero-shift check-capacitance check-invariant signoff pending bench samples clean
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

all: libs

libs: $(BUILD)/lib/$(FRESH).lib $(BUILD)/lib/$(AGED).lib $(REFERENCES)

$(CRAVEL): $(SOURCES)
	cargo build --release --quiet
	@touch $@

$(BUILD)/lib/$(FRESH)/%.lib: cells/%.toml $(CRAVEL)
	$(RUN) cell --cell $< --corner $(CORNER)

$(BUILD)/lib/$(AGED)/%.lib: cells/%.toml profiles/$(PROFILE).toml $(CRAVEL)
	$(RUN) cell --cell $< --corner $(CORNER) --profile profiles/$(PROFILE).toml

$(BUILD)/lib/$(FRESH).lib: $(FRESH_CELLS)
	$(RUN) merge --library $(FRESH) --header-cell $(HEADER) --corner $(CORNER) --output $@ $^

$(BUILD)/lib/$(AGED).lib: $(AGED_CELLS)
	$(RUN) merge --library $(AGED) --header-cell $(HEADER) --corner $(CORNER) --output $@ $^

$(BUILD)/reference/$(CORNER)_$(PROFILE)/%.sp: cells/%.toml profiles/$(PROFILE).toml $(CRAVEL)
	$(RUN) reference --cell $< --profile profiles/$(PROFILE).toml --output $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

STAGES   := unit libs checks signoff pending

test:
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  echo "==== make $$stage"; \
	  $(MAKE) --no-print-directory $$stage || { echo "test: $$stage failed"; exit 1; }; \
	  echo "==== make $$stage took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; \
	echo "test: $(words $(STAGES)) passed, 0 failed"

unit:
	cargo test --release --lib

checks: check-gate-offset check-zero-shift check-capacitance check-invariant

check-gate-offset: libs
	for cell in $(CELLS); do \
	  $(RUN) check gate-offset --cell cells/$$cell.toml --corner $(CORNER) --profile profiles/$(PROFILE).toml || exit 1; \
	done

check-zero-shift: libs
	for cell in $(CELLS); do \
	  $(RUN) check zero-shift --cell cells/$$cell.toml --corner $(CORNER) --profile profiles/zero.toml || exit 1; \
	done

check-capacitance: libs
	for cell in $(CELLS); do \
	  $(RUN) check capacitance --cell cells/$$cell.toml --corner $(CORNER) || exit 1; \
	done

check-invariant: libs
	$(RUN) check invariant --profile profiles/$(PROFILE).toml --pending signoff/pending $(CELLS:%=$(BUILD)/tables/$(AGED)/%.tsv)

signoff: libs
	signoff run signoff/cravel.toml
	$(RUN) check histogram --csv $(BUILD)/signoff/cravel/models/reference.$(CORNER).csv --output $(BUILD)/report/histogram_$(CORNER).txt
	signoff run signoff/cravel-aged.toml

pending: $(CRAVEL)
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(CRAVEL) check pending --pending signoff/pending

# ----------------------------------------------------------------------------
# Benchmark and samples
# ----------------------------------------------------------------------------

bench: $(CRAVEL)
	$(CRAVEL) --build $(BUILD) -j 1 bench --cell cells/$(firstword $(CELLS)).toml --corner $(CORNER)

samples: libs
	mkdir -p lib
	cp $(BUILD)/lib/$(FRESH).lib $(BUILD)/lib/$(AGED).lib lib/

clean:
	rm -rf $(BUILD)
