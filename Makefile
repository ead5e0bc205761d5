# ----------------------------------------------------------------------------
# Makefile : aged ASAP7 sequential libraries
# ----------------------------------------------------------------------------

SHELL    := /bin/bash
CORNER   ?= tt
PROFILE  ?= eol_bti
PROFILES ?= $(PROFILE)
# CI carries one profile beyond eol_bti, and `make all` every committed one
CI_PROFILES   := eol_bti static_nbti
FULL_PROFILES := eol_bti static_nbti duty_nbti
CELLS    ?= DFFHQNx1_ASAP7_75t_R DHLx2_ASAP7_75t_R ICGx1_ASAP7_75t_R
WIRE     ?= asap7_signal
JOBS     ?= $(shell nproc)
BUILD    ?= build
SETRC    := $(FLOW_HOME)/platforms/asap7/setRC.tcl

CRAVEL   := target/release/cravel
WIRES    := wires/$(WIRE).toml
# Named unseen points, added to the verification set of their cell and arc
POINTS   := tests/cases/verification/draw_393f779.toml tests/cases/verification/predicted_eol_bti.toml \
            tests/cases/verification/predicted_static_nbti.toml tests/cases/verification/predicted_duty_nbti.toml \
            tests/cases/verification/probe_both_50mv.toml
RUN      := $(CRAVEL) --build $(BUILD) -j $(JOBS) --wire $(WIRES) $(POINTS:%=--cases %)
SOURCES  := Cargo.toml $(wildcard src/*.rs) $(wildcard decks/*.cir)
HEADER   := cells/$(firstword $(CELLS)).toml

FRESH    := cravel_$(CORNER)
AGED     := cravel_$(CORNER)_$(PROFILE)
FRESH_CELLS := $(CELLS:%=$(BUILD)/lib/$(FRESH)/%.lib)
AGED_CELLS  := $(CELLS:%=$(BUILD)/lib/$(AGED)/%.lib)
REFERENCES  := $(CELLS:%=$(BUILD)/reference/$(CORNER)_$(PROFILE)/%.sp)
AGED_MISSES := $(CELLS:%=$(BUILD)/misses/$(AGED)/%.txt)
CHECKS      := check-control check-gate-offset check-zero-shift check-capacitance check-settle check-invariant \
               check-unseen check-alpha check-wire-model check-wire-path check-rebuild \
               check-profile-cases check-path check-mapping check-profiles check-concurrent
CASES       := tests/cases/profiles/both_50mv.toml

# Timed path: DFFHQNx1 CLK->QN over 100 um into DHLx2 D->Q, then 50 um
PATH_CASE   := tests/cases/path/path.toml
PATH_BUILD  := $(BUILD)/path
STA         := sta -no_init -exit
SDC         := $(BUILD)/sdc/$(AGED).sdc

# Kit libraries given to abc at the corner of the written libraries. ABC drops
# a first library of fewer than three cell classes when it merges them, so the
# inverter library comes last.
NLDM        := $(FLOW_HOME)/platforms/asap7/lib/NLDM
KIT_CORNER  := $(shell echo $(CORNER) | tr a-z A-Z)
KIT_LIBS    := asap7sc7p5t_AO_RVT_$(KIT_CORNER)_nldm_211120 asap7sc7p5t_OA_RVT_$(KIT_CORNER)_nldm_211120 \
               asap7sc7p5t_SIMPLE_RVT_$(KIT_CORNER)_nldm_211120 asap7sc7p5t_INVBUF_RVT_$(KIT_CORNER)_nldm_220122
KIT         := $(KIT_LIBS:%=$(BUILD)/mapping/kit/%.lib)

# The full library, built by `make all` before a release
FULL_CELLS  := DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_L SDFHx2_ASAP7_75t_R DHLx2_ASAP7_75t_R \
               DLLx1_ASAP7_75t_SL ICGx1_ASAP7_75t_R
FULL        := build/full

.PHONY: all libs aged test unit checks $(CHECKS) misses signoff signoff-full passes pending bench samples clean
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

# The full library has a build folder of its own, so the CI sample is never
# overwritten, and shares the pass cache through a link.
all:
	mkdir -p $(FULL) build/cache
	ln -sfn ../cache $(FULL)/cache
	$(MAKE) --no-print-directory libs BUILD=$(FULL) CELLS="$(FULL_CELLS)" PROFILES="$(FULL_PROFILES)"
	$(CRAVEL) check misses --pending signoff/pending --corner $(CORNER) $(FULL_PROFILES:%=$(FULL)/misses/cravel_$(CORNER)_%.txt)
	$(MAKE) --no-print-directory check-control check-capacitance check-gate-offset check-settle BUILD=$(FULL) CELLS="$(FULL_CELLS)"
	$(MAKE) --no-print-directory check-profile-cases BUILD=$(FULL) CELLS="$(FULL_CELLS)"
	$(MAKE) --no-print-directory signoff-full

# One aged library per profile, each with its own outputs, after the fresh
# library, so that the profiles find every fresh pass in the cache.
libs: $(PROFILES:%=aged-%)

aged-%: $(BUILD)/lib/$(FRESH).lib
	$(MAKE) --no-print-directory aged PROFILE=$*

aged: $(BUILD)/lib/$(AGED).lib $(REFERENCES) $(BUILD)/derate/$(AGED).csv $(BUILD)/misses/$(AGED).txt $(SDC)

$(CRAVEL): $(SOURCES)
	cargo build --release --quiet
	@touch $@

$(BUILD)/lib/$(FRESH)/%.lib: cells/%.toml $(WIRES) $(CRAVEL)
	$(RUN) cell --cell $< --corner $(CORNER)

$(BUILD)/lib/$(AGED)/%.lib $(BUILD)/derate/$(AGED)/%.csv $(BUILD)/misses/$(AGED)/%.txt: cells/%.toml profiles/$(PROFILE).toml $(WIRES) $(POINTS) $(CRAVEL)
	$(RUN) cell --cell $< --corner $(CORNER) --profile profiles/$(PROFILE).toml

$(BUILD)/derate/$(AGED).csv: $(CELLS:%=$(BUILD)/derate/$(AGED)/%.csv)
	$(RUN) merge-derate --output $@ $^

$(BUILD)/misses/$(AGED).txt: $(AGED_MISSES)
	cat $^ > $@

# Cells left out of the aged library get a comment and no line
$(SDC): $(BUILD)/derate/$(AGED).csv $(AGED_MISSES)
	$(RUN) sdc --library $(AGED) --derate $< $(AGED_MISSES:%=--misses %) --output $@ $(CELLS)

$(BUILD)/lib/$(FRESH).lib: $(FRESH_CELLS)
	$(RUN) merge --library $(FRESH) --header-cell $(HEADER) --corner $(CORNER) --output $@ $^

$(BUILD)/lib/$(AGED).lib: $(AGED_CELLS)
	$(RUN) merge --library $(AGED) --header-cell $(HEADER) --corner $(CORNER) --output $@ $^

$(BUILD)/reference/$(CORNER)_$(PROFILE)/%.sp: cells/%.toml profiles/$(PROFILE).toml $(CRAVEL)
	$(RUN) reference --cell $< --profile profiles/$(PROFILE).toml --output $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

STAGES   := unit libs checks misses signoff passes pending

# Every simulated pass adds a line to the ledger. The path is absolute so
# that the fault copies of signoff, built under /var/tmp, reach it too.
LEDGER   := $(abspath $(BUILD)/ledger)
PASSES   := tests/cases/ci/passes.tsv

test:
	@rm -rf $(LEDGER) && mkdir -p $(LEDGER)
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  echo "==== make $$stage"; \
	  CRAVEL_LEDGER=$(LEDGER) CRAVEL_STAGE=$$stage \
	    $(MAKE) --no-print-directory $$stage PROFILES="$(CI_PROFILES)" || { echo "test: $$stage failed"; exit 1; }; \
	  echo "==== make $$stage took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; \
	echo "test: $(words $(STAGES)) passed, 0 failed"

unit:
	cargo test --release

checks: $(CHECKS)

# Fresh tables against the fixed-step reference at the half-step points,
# and on the CI cells the fresh wired and simulated aged figures of eol_bti
CONTROL_AGED := DFFHQNx1_ASAP7_75t_R DHLx2_ASAP7_75t_R ICGx1_ASAP7_75t_R
check-control: $(FRESH_CELLS) $(CONTROL_AGED:%=$(BUILD)/derate/cravel_$(CORNER)_eol_bti/%.csv)
	for cell in $(CELLS); do \
	  $(CRAVEL) check control --reference tests/cases/control/$$cell.tsv --built $(BUILD)/tables/$(FRESH)/$$cell.tsv || exit 1; \
	done
	for cell in $(CONTROL_AGED); do \
	  $(CRAVEL) check control --derate --reference tests/cases/control/$${cell}_eol_bti.tsv \
	    --misses tests/cases/control/misses_eol_bti.tsv --built $(BUILD)/derate/cravel_$(CORNER)_eol_bti/$$cell.csv || exit 1; \
	done

# Each check runs its own passes through the cache, so none rebuilds a library.
check-gate-offset: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check gate-offset --cell cells/$$cell.toml --corner $(CORNER) --profile profiles/$(PROFILE).toml || exit 1; \
	done

check-zero-shift: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check zero-shift --cell cells/$$cell.toml --corner $(CORNER) --profile profiles/zero.toml || exit 1; \
	done

check-capacitance: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check capacitance --cell cells/$$cell.toml --corner $(CORNER) || exit 1; \
	done

# The fresh corners and middle of every table, at twice the settle time
check-settle: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check settle --cell cells/$$cell.toml --corner $(CORNER) || exit 1; \
	done

check-invariant: $(CELLS:%=$(BUILD)/lib/$(AGED)/%.lib)
	$(RUN) check invariant --profile profiles/$(PROFILE).toml --pending signoff/pending $(CELLS:%=$(BUILD)/tables/$(AGED)/%.csv)

check-unseen: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check unseen --cell cells/$$cell.toml --corner $(CORNER) --profile profiles/$(PROFILE).toml --pending signoff/pending || exit 1; \
	done

check-alpha: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check alpha --cell cells/$$cell.toml --corner $(CORNER) --profile profiles/$(PROFILE).toml || exit 1; \
	done

check-wire-model: $(CRAVEL)
	$(RUN) check wire-model --setrc $(SETRC) --corner $(CORNER) --cell cells/$(firstword $(CELLS)).toml

check-wire-path: $(CRAVEL)
	for cell in $(CELLS); do \
	  $(RUN) check wire-path --cell cells/$$cell.toml --corner $(CORNER) --setrc $(SETRC) || exit 1; \
	done

# Profiles written as test cases: each cell is built with each, and a miss
# must stand on the pending list.
check-profile-cases: $(CRAVEL)
	for profile in $(CASES); do \
	  library=cravel_$(CORNER)_$$(basename $$profile .toml); \
	  for cell in $(CELLS); do \
	    $(RUN) cell --cell cells/$$cell.toml --corner $(CORNER) --profile $$profile > /dev/null || exit 1; \
	    $(RUN) check unseen --cell cells/$$cell.toml --corner $(CORNER) --profile $$profile --pending signoff/pending || exit 1; \
	    $(RUN) check invariant --profile $$profile --pending signoff/pending $(BUILD)/tables/$$library/$$cell.csv || exit 1; \
	  done; \
	  cat $(CELLS:%=$(BUILD)/misses/$$library/%.txt) > $(BUILD)/misses/$$library.txt || exit 1; \
	  $(CRAVEL) check misses --pending signoff/pending --corner $(CORNER) $(BUILD)/misses/$$library.txt || exit 1; \
	done

# The SDC is written again from the built derate table, so a change to its
# writer is timed here without building any library again.
check-path: $(CRAVEL)
	mkdir -p $(PATH_BUILD)/$(FRESH) $(PATH_BUILD)/$(AGED) $(BUILD)/misses/$(FRESH) $(BUILD)/misses/$(AGED)
	$(RUN) sdc --library $(AGED) --derate $(BUILD)/derate/$(AGED).csv $(AGED_MISSES:%=--misses %) \
	  --output $(SDC) $(CELLS)
	$(RUN) path write --path $(PATH_CASE) --output-dir $(PATH_BUILD)
	$(RUN) path simulate --path $(PATH_CASE) --corner $(CORNER) --output $(PATH_BUILD)/$(FRESH)/ngspice.txt
	$(RUN) path simulate --path $(PATH_CASE) --corner $(CORNER) --profile profiles/$(PROFILE).toml \
	  --reference-dir $(BUILD)/reference/$(CORNER)_$(PROFILE) --output $(PATH_BUILD)/$(AGED)/ngspice.txt
	export CRAVEL_VERILOG=tests/cases/path/path.v CRAVEL_DESIGN=path \
	  CRAVEL_SPEF=$(PATH_BUILD)/path.spef CRAVEL_CONSTRAINTS=$(PATH_BUILD)/path.sdc; \
	CRAVEL_LIBERTY=$(BUILD)/lib/$(FRESH).lib $(STA) sta/path.tcl > $(PATH_BUILD)/$(FRESH)/sta.txt 2>&1; \
	CRAVEL_LIBERTY=$(BUILD)/lib/$(AGED).lib $(STA) sta/path.tcl > $(PATH_BUILD)/$(AGED)/sta.txt 2>&1; \
	CRAVEL_LIBERTY=$(BUILD)/lib/$(FRESH).lib CRAVEL_DERATES=$(SDC) $(STA) sta/path.tcl > $(PATH_BUILD)/$(AGED)/sta_derated.txt 2>&1
	$(RUN) check path --fresh-library $(FRESH) --aged-library $(AGED) --derate $(BUILD)/derate/$(AGED).csv \
	  --fresh-sta $(PATH_BUILD)/$(FRESH)/sta.txt --aged-sta $(PATH_BUILD)/$(AGED)/sta.txt \
	  --derated-sta $(PATH_BUILD)/$(AGED)/sta_derated.txt \
	  --fresh-ngspice $(PATH_BUILD)/$(FRESH)/ngspice.txt --aged-ngspice $(PATH_BUILD)/$(AGED)/ngspice.txt \
	  --output $(BUILD)/checks/path_$(AGED).txt \
	  --fresh-misses $(BUILD)/misses/$(FRESH)/path.txt --aged-misses $(BUILD)/misses/$(AGED)/path.txt

# The list of each library holds its cells' misses and its path misses.
# The path is timed on the first profile alone.
misses: $(CRAVEL)
	cat $(CELLS:%=$(BUILD)/misses/$(FRESH)/%.txt) $(BUILD)/misses/$(FRESH)/path.txt > $(BUILD)/misses/$(FRESH).txt
	cat $(AGED_MISSES) $(BUILD)/misses/$(AGED)/path.txt > $(BUILD)/misses/$(AGED).txt
	$(RUN) check misses --pending signoff/pending --corner $(CORNER) $(BUILD)/misses/$(FRESH).txt \
	  $(PROFILES:%=$(BUILD)/misses/cravel_$(CORNER)_%.txt)

# The counter is mapped to each written library, and OpenSTA links the netlist
# with the same libraries and reads the SDC of each aged one. A tool that
# fails still leaves its log to the check.
check-mapping: $(CRAVEL)
	mkdir -p $(BUILD)/mapping/kit
	for name in $(KIT_LIBS); do \
	  gzip -dc $(NLDM)/$$name.lib.gz > $(BUILD)/mapping/kit/$$name.lib || exit 1; \
	done
	for library in $(FRESH) $(PROFILES:%=cravel_$(CORNER)_%); do \
	  folder=$(BUILD)/mapping/$$library; \
	  rm -rf $$folder && mkdir -p $$folder || exit 1; \
	  derates=$(BUILD)/sdc/$$library.sdc; [ $$library = $(FRESH) ] && derates=; \
	  export DESIGN=tests/cases/counter/counter.v WRITTEN=$(BUILD)/lib/$$library.lib KIT="$(KIT)" NETLIST=$$folder/counter.v DERATES=$$derates; \
	  yosys -c synth/map.tcl > $$folder/yosys.log 2>&1; yosys_status=$$?; \
	  sta -no_init -exit sta/mapped.tcl > $$folder/sta.log 2>&1; sta_status=$$?; \
	  $(CRAVEL) check mapping --liberty $$WRITTEN $(KIT:%=--kit %) --yosys-log $$folder/yosys.log \
	    --netlist $$NETLIST --sta-log $$folder/sta.log || exit 1; \
	  if [ $$yosys_status -ne 0 ] || [ $$sta_status -ne 0 ]; then \
	    echo "mapping check failed: $$library: yosys exit $$yosys_status, sta exit $$sta_status"; exit 1; \
	  fi; \
	done

# The outputs of the first profile must not change when the second is built
# again, because each profile has folders and names of its own.
check-profiles: libs
	@[ -n "$(word 2,$(PROFILES))" ] || { echo "profile check failed: PROFILES names one profile"; exit 1; }
	mkdir -p $(BUILD)/checks
	first=cravel_$(CORNER)_$(firstword $(PROFILES)); \
	find $(BUILD)/lib/$$first.lib $(BUILD)/lib/$$first $(BUILD)/derate/$$first.csv $(BUILD)/derate/$$first \
	  $(BUILD)/sdc/$$first.sdc $(BUILD)/misses/$$first $(BUILD)/tables/$$first $(BUILD)/report/$$first \
	  $(BUILD)/reference/$(CORNER)_$(firstword $(PROFILES)) -type f | sort | xargs sha256sum > $(BUILD)/checks/first_profile.sha256
	$(MAKE) --no-print-directory -B aged PROFILE=$(word 2,$(PROFILES))
	sha256sum --check --quiet $(BUILD)/checks/first_profile.sha256 || { echo "profile check failed: building $(word 2,$(PROFILES)) changed outputs of $(firstword $(PROFILES))"; exit 1; }
	@echo "profile check passed: $$(wc -l < $(BUILD)/checks/first_profile.sha256) outputs of $(firstword $(PROFILES)) unchanged by $(word 2,$(PROFILES))"

# Two cell processes of one cell at once, sharing a copy of the cache and the
# run folder, simulate the same aged passes and must write equal outputs.
CONCURRENT := $(BUILD)/concurrent
check-concurrent: $(CRAVEL)
	rm -rf $(CONCURRENT) && mkdir -p $(CONCURRENT)/run $(CONCURRENT)/one $(CONCURRENT)/two
	cp -r $(BUILD)/cache $(CONCURRENT)/cache
	for side in one two; do ln -s ../cache $(CONCURRENT)/$$side/cache && ln -s ../run $(CONCURRENT)/$$side/run || exit 1; done
	for side in one two; do \
	  $(CRAVEL) --build $(CONCURRENT)/$$side -j 1 --wire $(WIRES) $(POINTS:%=--cases %) cell \
	    --cell cells/$(firstword $(CELLS)).toml --corner $(CORNER) --profile tests/cases/profiles/concurrent.toml \
	    > $(CONCURRENT)/$$side.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	[ $$status -eq 0 ] || { tail -5 $(CONCURRENT)/one.log $(CONCURRENT)/two.log; echo "concurrent check failed: a process failed"; exit 1; }
	for output in lib/cravel_$(CORNER)_concurrent tables/cravel_$(CORNER)_concurrent derate/cravel_$(CORNER)_concurrent; do \
	  diff -r $(CONCURRENT)/one/$$output $(CONCURRENT)/two/$$output > /dev/null || { echo "concurrent check failed: $$output differs"; exit 1; }; \
	done
	@one=$$(awk '$$1 == "simulated" {print $$2}' $(CONCURRENT)/one/report/cravel_$(CORNER)_concurrent/$(firstword $(CELLS)).txt); \
	two=$$(awk '$$1 == "simulated" {print $$2}' $(CONCURRENT)/two/report/cravel_$(CORNER)_concurrent/$(firstword $(CELLS)).txt); \
	[ "$$one" -gt 0 ] && [ "$$two" -gt 0 ] || { echo "concurrent check failed: a process simulated nothing ($$one, $$two)"; exit 1; }; \
	echo "concurrent check passed: both processes simulated ($$one and $$two passes) and wrote equal outputs"
	rm -rf $(CONCURRENT)

# A second build of the same tree must find every pass in the cache.
check-rebuild: libs
	$(MAKE) --no-print-directory -B libs
	for report in $(foreach library,$(FRESH) $(PROFILES:%=cravel_$(CORNER)_%),$(CELLS:%=$(BUILD)/report/$(library)/%.txt)); do \
	  grep -q '^simulated  *0$$' $$report || { echo "rebuild check failed: $$report simulated passes again"; exit 1; }; \
	done
	@echo "rebuild check passed: the second build simulated no pass"

signoff: libs
	signoff run signoff/cravel.toml
	$(RUN) check histogram --csv $(BUILD)/signoff/cravel/models/reference.$(CORNER).csv --output $(BUILD)/report/histogram_$(CORNER).txt
	signoff run signoff/cravel-aged.toml

signoff-full:
	signoff run signoff/cravel-full.toml
	$(CRAVEL) check histogram --csv build/signoff/cravel-full/models/reference.$(CORNER).csv \
	  --output $(FULL)/report/histogram_$(CORNER).txt
	signoff run signoff/cravel-aged-full.toml

passes: $(CRAVEL)
	$(CRAVEL) check passes --ledger $(LEDGER) --list $(PASSES)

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
	cp $(BUILD)/lib/$(FRESH).lib $(PROFILES:%=$(BUILD)/lib/cravel_$(CORNER)_%.lib) lib/

clean:
	rm -rf $(BUILD)
