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

.PHONY: all help ci-start prereq hand sim sim-short post post-short budget budget-post trigbuy trigbuy-post probe plots xcheck report record readme unmet layout drc lvs pex signoff substrate test clean

all: prereq hand sim signoff substrate post budget budget-post trigbuy trigbuy-post probe plots xcheck report record readme unmet ## the main job: hand analysis, all benches at 9 points, sign-off, the substrate networks, post-layout benches, the power-up budget by device, what the trigger buys in the zap before and after layout, plots, report, the 9-point record, README tables, the unmet list

help: ## list every target
	@grep -E '^[a-z-]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | awk -F'\t' '{printf "  make %-10s %s\n", $$1, $$2}'

prereq: ## set-up: install the Debian packages the flow needs; one clear line and stop if a tool or PDK_ROOT is missing
	@$(TCLSH) harness/prereq.tcl

hand: prereq $(BUILD)/params.tcl $(BUILD)/substrate_hand.tsv $(BUILD)/handover_hand.tsv ## hand analysis: k, R, C, inverter, leakage per pad, area, the substrate under each SCR, the PS zap's hand-over with 100 pF on VDD (prints each with its reason)

$(BUILD)/params.tcl: analysis/hand.tcl analysis/design.tcl analysis/char_scr.sp analysis/char_dev.sp analysis/char_leak.sp spec/spec.tcl harness/lib.tcl harness/kstring.tcl $(wildcard cells/*/*.spice)
	@mkdir -p $(BUILD)
	$(TCLSH) analysis/hand.tcl | tee $(BUILD)/hand.txt

$(BUILD)/handover_hand.tsv: analysis/handover.tcl harness/lib.tcl benches/pulse.sp harness/bench.tcl $(BUILD)/params.tcl
	@mkdir -p $(BUILD)
	$(TCLSH) analysis/handover.tcl | tee $(BUILD)/handover_hand.txt

$(BUILD)/substrate_hand.tsv: analysis/substrate.tcl spec/substrate.tcl harness/lib.tcl $(BUILD)/params.tcl
	@mkdir -p $(BUILD)
	$(TCLSH) analysis/substrate.tcl | tee $(BUILD)/substrate_hand.txt

sim: hand ## every bench at tt/ss/ff x -40/27/125 C x the substrate corners, plus MC and TLP -> build/results.tsv
	-$(TCLSH) harness/bench.tcl -set full

sim-short: hand ## the CI set: tt 27, ss -40, ss 125, ff -40, ff 27, ff 125, and the MC
	-$(TCLSH) harness/bench.tcl -set short

post: substrate ## the five benches on the R+C extraction of the clamps with the substrate network, 9 points x the substrate corners -> build/results_post.tsv
	-$(TCLSH) harness/bench.tcl -view post -set full

post-short: ## the five benches on the R+C extraction at the CI set (needs make substrate)
	-$(TCLSH) harness/bench.tcl -view post -set short

budget: hand ## the power-up current by device: clamp_pad, clamp_pwr at tt/ss/ff 125 C x the substrate corners, each device's current from the supply and to VSS at the peak and at 1.19 ms -> build/pwrup_budget.md, .tsv
	-$(TCLSH) harness/budget.tcl

budget-post: ## the same on the R+C extraction with the substrate network (needs make substrate) -> build/pwrup_budget_post.md, .tsv
	-$(TCLSH) harness/budget.tcl -view post

plots: ## PNG plots (gnuplot) of the holding traces, 20 mA transients and TLP curves into build/
	-$(TCLSH) harness/plots.tcl
	-$(TCLSH) harness/plots.tcl -view post

trigbuy: hand ## what the trigger device buys in the 20 mA zap: each path's pulse rows with its trigger device at 0, 1/8, 1/4, 1/2 and all of its width, ss -40, ff -40, ss 125 C, substrate min, before layout -> build/trigbuy.md, .tsv
	-$(TCLSH) harness/trigbuy.tcl

trigbuy-post: ## the same after layout, on the R+C extraction with the substrate network (needs make signoff substrate) -> build/trigbuy_post.md, .tsv
	-$(TCLSH) harness/trigbuy.tcl -view post

probe: ## where the post-layout 20 mA voltage goes: per-net IR drops of the R+C extraction -> build/probe.md
	-$(TCLSH) harness/probe.tcl

xcheck: ## the hand analysis beside the benches -> build/xcheck.md
	-$(TCLSH) harness/xcheck.tcl

report: ## build/report.md from build/results.tsv, results_post.tsv, signoff.tsv and spec/
	-$(TCLSH) harness/report.tcl

record: ## commit-sized 9-point record of make sim / make post (reports/results*_full.tsv, with the sources' fingerprint)
	-$(TCLSH) harness/record.tcl

readme: ## README.md's tables from spec/spec.tcl and the record in reports/
	$(TCLSH) harness/readme.tcl

unmet: ## the unmet list: every item of the brief not built and every figure not met (build/unmet.md)
	@$(TCLSH) harness/unmet.tcl

layout: hand ## GDS of every cell into build/layout
	$(TCLSH) harness/signoff.tcl layout

drc: layout ## Magic drc(full) and the KLayout kit deck on every cell
	$(TCLSH) harness/signoff.tcl drc

lvs: layout ## netgen LVS of the GDS read-back against the cell netlists
	$(TCLSH) harness/signoff.tcl lvs

pex: layout ## RC extraction and post-layout re-simulation
	$(TCLSH) harness/signoff.tcl pex

signoff: hand ## all of layout, drc, lvs, guard-ring check, pex; then which deck or own check codes each periphery rule (build/rule_coverage.md)
	-$(TCLSH) harness/signoff.tcl all
	-$(TCLSH) harness/rule_coverage.tcl

substrate: signoff hand ## each SCR's substrate network (trigger tap, PNP collector region, VSS taps) from its read-back at the corners of spec/substrate.tcl -> build/substrate.tsv, build/substrate.md, and into the clamps' R+C netlists -> build/pex_sub/
	-$(TCLSH) harness/substrate.tcl

test: ci-start prereq hand ## CI: hand analysis, short benches, sign-off, planted faults, the unmet list, where the time went; ends 'N passed, N failed'
	$(TCLSH) harness/runtests.tcl

# make test's clock and ngspice ledger start before the hand analysis (the
# CI time report of harness/runtests.tcl)
test: export ETRIX_LEDGER = $(abspath $(BUILD))/ci_ledger.tsv
ci-start:
	@mkdir -p $(BUILD) && rm -f $(BUILD)/ci_ledger.tsv && date +%s > $(BUILD)/ci_start

clean: ## remove every generated view
	rm -rf $(BUILD)
