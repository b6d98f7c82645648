# Etrix SKY130 SCR pad-protection test tile.
#   make        simulate, lay out, sign off, write the reports (the main job)
#   make test   the CI check: short benches, sign-off, planted faults;
#               prints the unmet list, then 'N passed, N failed'
# PDK_ROOT is defaulted here and nowhere else; an empty PDK_ROOT counts as
# unset.
ifeq ($(strip $(PDK_ROOT)),)
override PDK_ROOT := /opt/pdk
endif
export PDK_ROOT
NJOBS ?= 2
export NJOBS
TCLSH := tclsh
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
BUILD := build
# Each step of the flow runs through harness/step.tcl: a step that ran with
# failing figures (exit 3) lets make go on, and the closing verdict (make
# unmet) judges those figures against spec/unmet_declared.tcl; a step that
# could not run (a missing file, a crash, a tool error) stops make with that
# step's name and a non-zero exit.  No recipe line is prefixed with '-'.
STEP := $(TCLSH) harness/step.tcl

.PHONY: all help steps-start verdict ci-start prereq hand sim sim-short post post-short budget budget-post trigbuy trigbuy-post probe plots xcheck report record readme unmet layout drc lvs pex signoff substrate test clean

all: steps-start prereq hand sim signoff substrate post budget budget-post trigbuy trigbuy-post probe plots xcheck report record readme verdict ## the main job: hand analysis, all benches at 9 points, sign-off, the substrate networks, post-layout benches, the power-up budget by device, what the trigger buys in the zap before and after layout, plots, report, the 9-point record, README tables; ends with the closing verdict (the unmet list in build/unmet.md)

help: ## list every target
	@grep -E '^[a-z-]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | awk -F'\t' '{printf "  make %-13s %s\n", $$1, $$2}'

prereq: ## set-up: install the Debian packages the flow needs; one clear line and stop if a tool or PDK_ROOT is missing
	@$(TCLSH) harness/prereq.tcl

hand: prereq $(BUILD)/params.tcl $(BUILD)/substrate_hand.tsv $(BUILD)/handover_hand.tsv ## hand analysis: k, R, C, inverter, leakage per pad, area, the substrate under each SCR, the PS zap's hand-over with 100 pF on VDD (prints each with its reason)

$(BUILD)/params.tcl: analysis/hand.tcl analysis/design.tcl analysis/char_scr.sp analysis/char_dev.sp analysis/char_leak.sp spec/spec.tcl harness/lib.tcl harness/kstring.tcl $(wildcard cells/*/*.spice)
	@mkdir -p $(BUILD)
	$(STEP) hand $(TCLSH) analysis/hand.tcl | tee $(BUILD)/hand.txt

$(BUILD)/handover_hand.tsv: analysis/handover.tcl harness/lib.tcl benches/pulse.sp harness/bench.tcl $(BUILD)/params.tcl
	@mkdir -p $(BUILD)
	$(STEP) handover $(TCLSH) analysis/handover.tcl | tee $(BUILD)/handover_hand.txt

$(BUILD)/substrate_hand.tsv: analysis/substrate.tcl spec/substrate.tcl harness/lib.tcl $(BUILD)/params.tcl
	@mkdir -p $(BUILD)
	$(STEP) substrate-hand $(TCLSH) analysis/substrate.tcl | tee $(BUILD)/substrate_hand.txt

sim: hand ## every bench at tt/ss/ff x -40/27/125 C x the substrate corners, plus MC and TLP -> build/results.tsv
	$(STEP) sim $(TCLSH) harness/bench.tcl -set full

sim-short: hand ## the CI set: tt 27, ss -40, ss 125, ff -40, ff 27, ff 125, and the MC
	$(STEP) sim-short $(TCLSH) harness/bench.tcl -set short

post: substrate ## the five benches on the R+C extraction of the clamps with the substrate network, 9 points x the substrate corners, and the TLP curves at tt 27 C -> build/results_post.tsv
	$(STEP) post $(TCLSH) harness/bench.tcl -view post -set full

post-short: ## the five benches on the R+C extraction at the CI set (needs make substrate)
	$(STEP) post-short $(TCLSH) harness/bench.tcl -view post -set short

budget: hand ## the power-up current by device: clamp_pad, clamp_pwr at tt/ss/ff 125 C x the substrate corners, each device's current from the supply and to VSS at the peak and at 1.19 ms -> build/pwrup_budget.md, .tsv
	$(STEP) budget $(TCLSH) harness/budget.tcl

budget-post: ## the same on the R+C extraction with the substrate network (needs make substrate) -> build/pwrup_budget_post.md, .tsv
	$(STEP) budget-post $(TCLSH) harness/budget.tcl -view post

plots: ## PNG plots (gnuplot) per block and bench, before and after layout, into build/plots/<block>/<bench>/, with build/plots/index.md (each plot beside its row's figure, limit and verdict)
	$(STEP) plots $(TCLSH) harness/plots.tcl

trigbuy: hand ## what the trigger device buys in the 20 mA zap: each path's pulse rows with its trigger device at 0, 1/8, 1/4, 1/2 and all of its width, ss -40, ff -40, ss 125 C, substrate min, before layout -> build/trigbuy.md, .tsv
	$(STEP) trigbuy $(TCLSH) harness/trigbuy.tcl

trigbuy-post: ## the same after layout, on the R+C extraction with the substrate network (needs make signoff substrate) -> build/trigbuy_post.md, .tsv
	$(STEP) trigbuy-post $(TCLSH) harness/trigbuy.tcl -view post

probe: ## where the post-layout 20 mA voltage goes: per-net IR drops of the R+C extraction -> build/probe.md
	$(STEP) probe $(TCLSH) harness/probe.tcl

xcheck: ## the hand analysis beside the benches -> build/xcheck.md
	$(STEP) xcheck $(TCLSH) harness/xcheck.tcl

report: ## build/report.md from build/results.tsv, results_post.tsv, signoff.tsv and spec/
	$(STEP) report $(TCLSH) harness/report.tcl

record: ## commit-sized 9-point record of make sim / make post (reports/results*_full.tsv, with the sources' fingerprint)
	$(STEP) record $(TCLSH) harness/record.tcl

readme: ## README.md's tables from spec/spec.tcl and the record in reports/
	$(STEP) readme $(TCLSH) harness/readme.tcl

unmet: ## the unmet list: every item of the brief not built and every figure not met, then the closing verdict (build/unmet.md)
	@$(TCLSH) harness/unmet.tcl

verdict: ## the closing verdict of make: figures met, failing declared and not, items not built, steps failed, the client's failing rows, the list's categories with counts; exit 1 on an undeclared failing figure, a stale declaration or a failed step
	@$(TCLSH) harness/unmet.tcl -verdict

# build/steps.tsv: how each step of this make ended (harness/step.tcl), read
# by the verdict
steps-start:
	@mkdir -p $(BUILD) && rm -f $(BUILD)/steps.tsv

layout: hand ## GDS of every cell into build/layout
	$(STEP) layout $(TCLSH) harness/signoff.tcl layout

drc: layout ## Magic drc(full), the KLayout kit decks, the own rule checks, the read-back comparison (every drawn shape in Magic's read-back) and the guard-ring checks on every cell
	$(STEP) drc $(TCLSH) harness/signoff.tcl drc

lvs: layout ## netgen LVS of the GDS read-back against the cell netlists
	$(STEP) lvs $(TCLSH) harness/signoff.tcl lvs

pex: layout ## R+C extraction of every cell into build/pex/ (make post re-simulates on it)
	$(STEP) pex $(TCLSH) harness/signoff.tcl pex

signoff: hand ## all of layout, drc, lvs, guard-ring check, pex; then each deck on the rules' minimal break cases (build/rule_credit.tsv) and which deck or own check codes each periphery rule (build/rule_coverage.md)
	$(STEP) signoff $(TCLSH) harness/signoff.tcl all
	$(STEP) rule-credit $(TCLSH) harness/rule_credit.tcl
	$(STEP) rule-coverage $(TCLSH) harness/rule_coverage.tcl

substrate: signoff hand ## each SCR's substrate network (trigger tap, PNP collector region, VSS taps) from its read-back at the corners of spec/substrate.tcl -> build/substrate.tsv, build/substrate.md, and into the clamps' R+C netlists -> build/pex_sub/
	$(STEP) substrate $(TCLSH) harness/substrate.tcl

test: ci-start prereq hand ## CI: hand analysis, short benches, sign-off, planted faults, the unmet list, where the time went; ends 'N passed, N failed'
	$(TCLSH) harness/runtests.tcl

# make test's clock and ngspice ledger start before the hand analysis (the
# CI time report of harness/runtests.tcl)
test: export ETRIX_LEDGER = $(abspath $(BUILD))/ci_ledger.tsv
ci-start:
	@mkdir -p $(BUILD) && rm -f $(BUILD)/ci_ledger.tsv && date +%s > $(BUILD)/ci_start

clean: ## remove every generated view
	rm -rf $(BUILD)
