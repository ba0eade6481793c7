# wellbiasram sign-off flow for one block.
#
#   make -C flow signoff                          # the array at its defaults (2x2): all steps
#   make -C flow signoff BLOCK=array ROWS=16 COLS=16
#   make -C flow drc lvs BLOCK=bitcell            # any step, any block
#
# One run folder per job under $(RUN); steps write measure.tsv files that `wbr check` reads.
# The default run folder names every input of the views (block, size, a kit other than
# sky130A, a planted fault), and $(RUN)/params holds them too: the views are made again
# whenever it changes, so a RUN given by hand never serves views of other inputs. Every
# step deletes its old result before it runs: a failed step leaves no old PASS behind.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK   ?= array
KIT     ?= sky130A
FAULT   ?=
JOBS    ?= $(shell nproc)
# CORNERS: the process corners of the benches; empty = the block's own (`wbr blocks`)
CORNERS ?=
TEMPS   ?= -30,27,100
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# The block's parameters: every NAME=value on the command line that is not one of the flow's
# own variables nor a word of BENCHOPTS (ROWS=16 sets the block's parameter rows; `wbr blocks`
# lists them), and SET.
FLOWVARS  := BLOCK RUN KIT FAULT JOBS CORNERS TEMPS PDK_ROOT SET BENCHOPTS
BLOCKSETS := $(sort $(shell echo '$(filter-out $(addsuffix =%,$(FLOWVARS)) $(BENCHOPTS),$(MAKEOVERRIDES)) $(SET)' | tr A-Z a-z))
SETFLAGS  := $(foreach s,$(BLOCKSETS),--set $(s))
empty   :=
space   := $(empty) $(empty)
RUN     ?= $(ROOT)/build/$(BLOCK)$(if $(BLOCKSETS),_$(subst =,-,$(subst $(space),_,$(BLOCKSETS))))$(if $(filter-out sky130A,$(KIT)),_$(KIT))$(if $(FAULT),_fault-$(FAULT))

WBR     := $(ROOT)/target/release/wbr
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
NETGEN_SETUP := $(PDK_ROOT)/$(KIT)/libs.tech/netgen/$(KIT)_setup.tcl
KLAYOUT_DRC  := $(PDK_ROOT)/$(KIT)/libs.tech/klayout/drc/$(KIT)_mr.drc
VIEWS   := $(RUN)/views
GDS     := $(VIEWS)/$(BLOCK).gds
SCHEM   := $(VIEWS)/$(BLOCK).spice
FLOW    := $(ROOT)/flow
STAMP   := $(RUN)/params
PARAMS  := block=$(BLOCK) kit=$(KIT) fault=$(FAULT) $(BLOCKSETS)
# BENCHOPTS: the block's bench options, key=value separated by spaces (`--opt`)
BENCHOPTS ?=
BENCHFLAGS := $(SETFLAGS) --kit $(KIT) $(if $(CORNERS),--corners $(CORNERS)) --temps=$(TEMPS) --jobs $(JOBS) $(foreach o,$(BENCHOPTS),--opt $(o))

.PHONY: test analyse publish_analysis publish all signoff views drc drc_magic drc_klayout lvs pex bench bench_pre bench_post xcheck xcheck_pre xcheck_post report guard osc_shield clean FORCE
.DELETE_ON_ERROR:

# the checks that apply to the block (`wbr info BLOCK checks`: guard, osc_shield) and its
# benches, if it has any, are asked of the generator when the recipe runs
signoff: views
	@$(MAKE) --no-print-directory -j$(JOBS) drc_magic drc_klayout lvs pex $$($(WBR) info $(BLOCK) checks)
	@if [ -n "$$($(WBR) info $(BLOCK) benches)" ]; then \
	  $(MAKE) --no-print-directory bench && $(MAKE) --no-print-directory xcheck; \
	else echo "(block $(BLOCK) has no benches)"; fi
	@$(MAKE) --no-print-directory report

# the binary's sources (the tests' files are not among them), and the spec files it compiles in
$(WBR): $(shell find $(ROOT)/crates -name tests -prune -o \( -name '*.rs' -o -name Cargo.toml \) -print) $(ROOT)/Cargo.lock $(ROOT)/spec/table.tsv $(ROOT)/spec/corners.tsv
	cd $(ROOT) && cargo build --release --quiet

# the views' inputs besides the binary, one a line, rewritten only when they differ
$(STAMP): FORCE
	@mkdir -p $(@D)
	@printf '%s\n' $(PARAMS) > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv -f $@.new $@; fi

views: $(GDS) $(SCHEM)
$(GDS) $(SCHEM) &: $(WBR) $(STAMP)
	rm -rf $(VIEWS)
	$(WBR) gen $(BLOCK) $(SETFLAGS) --kit $(KIT) --out $(VIEWS) $(if $(FAULT),--fault $(FAULT))

drc: drc_magic drc_klayout

drc_magic: $(GDS)
	@rm -rf $(RUN)/drc_magic && mkdir -p $(RUN)/drc_magic
	cd $(RUN)/drc_magic && GDS=$(GDS) TOP=$(BLOCK) $(MAGIC) $(FLOW)/magic_drc.tcl > magic.log 2>&1
	@$(FLOW)/result.sh drc_magic $(RUN) $(BLOCK)

drc_klayout: $(GDS)
	@rm -rf $(RUN)/drc_klayout && mkdir -p $(RUN)/drc_klayout
	cd $(RUN)/drc_klayout && klayout -b -r $(KLAYOUT_DRC) -rd input=$(GDS) -rd topcell=$(BLOCK) \
	  -rd report=$(RUN)/drc_klayout/drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 > klayout.log 2>&1
	@$(FLOW)/result.sh drc_klayout $(RUN) $(BLOCK)

lvs: $(GDS) $(SCHEM)
	@rm -rf $(RUN)/lvs && mkdir -p $(RUN)/lvs
	cd $(RUN)/lvs && GDS=$(GDS) TOP=$(BLOCK) $(MAGIC) $(FLOW)/magic_ext.tcl > magic.log 2>&1
	cd $(RUN)/lvs && LAYOUT=$(BLOCK).ext.spice SCHEM=$(SCHEM) TOP=$(BLOCK) SETUP=$(NETGEN_SETUP) OUT=lvs.rpt \
	  netgen -batch source $(FLOW)/netgen_lvs.tcl > netgen.log 2>&1
	@$(WBR) lvs-result $(BLOCK) --dir $(RUN)/lvs

# one RC extraction a style that spec/corners.tsv pairs with a corner (`wbr corners --styles`:
# folder and Magic style a line), each its own Magic call in pex/<folder>/, all at once
pex: $(GDS)
	@rm -rf $(RUN)/pex && mkdir -p $(RUN)/pex
	@$(WBR) corners --styles > $(RUN)/pex/styles.tsv
	@while read dir style; do \
	  mkdir -p $(RUN)/pex/$$dir; \
	  ( cd $(RUN)/pex/$$dir && GDS=$(GDS) TOP=$(BLOCK) STYLE="$$style" $(MAGIC) $(FLOW)/magic_pex.tcl > magic.log 2>&1 \
	    && sed -i 's/\b$(BLOCK)_flat\b/$(BLOCK)/g' $(BLOCK).pex.spice ) & \
	done < $(RUN)/pex/styles.tsv; wait
	@$(FLOW)/result.sh pex $(RUN) $(BLOCK)

guard: $(GDS)
	@rm -rf $(RUN)/guard
	$(WBR) guard $(BLOCK) --gds $(GDS) --out $(RUN)/guard

# OSC_ON routed between grounded shields (wbr osc_shield: read from the GDS, exact geometry)
osc_shield: $(GDS)
	@rm -rf $(RUN)/osc_shield
	$(WBR) osc_shield $(BLOCK) --gds $(GDS) --out $(RUN)/osc_shield

bench: $(SCHEM)
	@rm -rf $(RUN)/bench
	@$(MAKE) --no-print-directory bench_pre
	@$(MAKE) --no-print-directory bench_post

# one view's benches (bench runs both, one after the other; `make -j2 bench_pre bench_post`
# runs them side by side where a block's views do not depend on each other, as vbbgen's)
bench_pre: $(SCHEM)
	@rm -rf $(RUN)/bench/pre
	$(WBR) bench $(BLOCK) $(BENCHFLAGS) --netlist $(SCHEM) --view pre --out $(RUN)/bench
bench_post: $(SCHEM)
	@rm -rf $(RUN)/bench/post
	$(WBR) bench $(BLOCK) $(BENCHFLAGS) --pex $(RUN)/pex --view post --out $(RUN)/bench

# every bench figure against second decks written another way (wbr xcheck), both views. Each
# view's comparison goes first; its decks' folders stay: every block's xcheck clears them
# itself, but vbbgen's, which keeps the second decks its bench ran beside its own
# (BENCHOPTS=xcheck=run) and the bench of the view deleted when it began
xcheck: $(SCHEM)
	@$(MAKE) --no-print-directory xcheck_pre
	@$(MAKE) --no-print-directory xcheck_post
xcheck_pre: $(SCHEM)
	@rm -f $(RUN)/xcheck/pre/xcheck.tsv
	$(WBR) xcheck $(BLOCK) $(BENCHFLAGS) --build $(RUN) --netlist $(SCHEM) --view pre
xcheck_post: $(SCHEM)
	@rm -f $(RUN)/xcheck/post/xcheck.tsv
	$(WBR) xcheck $(BLOCK) $(BENCHFLAGS) --build $(RUN) --pex $(RUN)/pex --view post

report: $(WBR)
	@rm -rf $(RUN)/report.md $(RUN)/spec.md $(RUN)/report && mkdir -p $(RUN)/report
	$(WBR) report $(BLOCK) --build $(RUN) --out $(RUN)/report.md --table $(ROOT)/spec/table.tsv --title "$(BLOCK) ($(if $(BLOCKSETS),$(BLOCKSETS),defaults)): sign-off report"
	klayout -b -r $(FLOW)/layout_png.py -rd gds=$(GDS) -rd top=$(BLOCK) -rd out=$(RUN)/report/layout.png > $(RUN)/report/layout_png.log 2>&1
	cd $(ROOT) && $(WBR) check --build $(RUN) --report $(RUN)/spec.md

# the committed report of a sign-off run: reports/<run folder's name>.md, its plots and layout
# picture in reports/<block>/
PUBLISH ?= $(notdir $(RUN))
publish:
	test -s $(RUN)/report.md
	cp $(RUN)/report.md $(ROOT)/reports/$(PUBLISH).md
	rm -rf $(ROOT)/reports/$(BLOCK) && mkdir -p $(ROOT)/reports/$(BLOCK) && cp $(RUN)/report/*.svg $(RUN)/report/*.png $(ROOT)/reports/$(BLOCK)/ 2>/dev/null || true

# the hand analysis (wbr analyse): decks, fits, predictions and reports/hand_analysis.md's source
analyse: $(WBR)
	$(WBR) analyse --out $(ROOT)/build/analysis --jobs $(JOBS)

# the committed report of the last analysis: reports/hand_analysis.md, its plots beside it
publish_analysis:
	rm -rf $(ROOT)/reports/hand_analysis && mkdir -p $(ROOT)/reports/hand_analysis
	cd $(ROOT)/build/analysis && for f in */*.svg; do mkdir -p $(ROOT)/reports/hand_analysis/$$(dirname $$f) && cp $$f $(ROOT)/reports/hand_analysis/$$f; done
	sed 's#](\([a-z_]*\)/\([^)]*\.svg\))#](hand_analysis/\1/\2)#g' $(ROOT)/build/analysis/hand_analysis.md > $(ROOT)/reports/hand_analysis.md

clean:
	rm -rf $(RUN)

# ---------------------------------------------------------------- the tests (what .ci/run runs)
# The unit tests, then the numbered test binaries (crates/wbr/tests/tNN_*.rs) side by side,
# TESTLANES at a time, the longest first (TESTS_FIRST): the sign-offs' longest decks leave most
# cores idle, which the others fill. Each binary runs its own tests one at a time (they share
# run folders), its output to build/test/<name>.log, printed whole when it ends; every binary
# runs whatever another's outcome (-k), and the target fails if any failed.
TESTLANES   ?= 4
TESTS_FIRST := t25_pump_signoff t24_detector_signoff t21_array_2x2_signoff t33_detector_faults t34_pump_faults t32_margins t23_bitcell_signoff
TESTS       := $(TESTS_FIRST) $(filter-out $(TESTS_FIRST),$(sort $(basename $(notdir $(wildcard $(ROOT)/crates/wbr/tests/t[0-9]*.rs)))))
test:
	cd $(ROOT) && cargo test --release --no-run --quiet
	cd $(ROOT) && cargo test --release --bin wbr --quiet
	@rm -rf $(ROOT)/build/test && mkdir -p $(ROOT)/build/test
	@echo "tests: $(words $(TESTS)) binaries, $(TESTLANES) at a time, JOBS=$(JOBS) each: $(TESTS)"
	@$(MAKE) --no-print-directory -k -j$(TESTLANES) $(addprefix test-,$(TESTS))
test-%:
	@echo "test $* started $$(date +%T)"
	@cd $(ROOT) && s=$$(date +%s); env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL JOBS=$(JOBS) cargo test --release --quiet --test $* -- --nocapture --test-threads=1 > build/test/$*.log 2>&1; \
	  st=$$?; echo "==================== test $* (exit $$st, $$(( $$(date +%s) - s )) s) ===================="; \
	  cat build/test/$*.log; exit $$st
