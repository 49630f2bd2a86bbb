# sled-taps: build, sign off and test a delay line.
#   make signoff        the main job: build the N-stage line (default N = 8) and sign off the
#                       GDS it delivers (DRC, LVS, parasitic extraction, guard rings, joins by
#                       conductors, post-layout bench at every point of the specification and
#                       the Monte Carlo, the independent deck at every point of the bench,
#                       specification check, datasheet and Verilog from the measured figures,
#                       the unmet list)
#   make test           the main job in its short form (FORM=short: the short points and the
#                       short Monte Carlo of spec/spec.tcl), then every test (tests/*.test),
#                       then the unmet list; exits non-zero if any gate or test failed
#   make unmet          print the unmet list for the figures in build/lineN
#   make publish        the main job, then copy datasheet, Verilog, LEF, the checker's
#                       verdict, the Monte Carlo samples (each sample's lock point, high
#                       fractions and untrimmed phase steps), the informative figures
#                       (extra.txt: the bench's start hints for later runs) and the
#                       independent check's table (independent.md) into views/lineN
#                       (committed)
# Variables: N (4, 8 or 16), JOBS (parallel ngspice runs, one thread each; default 2),
# FORM (full or short; default full: the bench, the checker and the unmet list judge the
# specification's points of that form).

N ?= 8
JOBS ?= 2
FORM ?= full
ifeq ($(FORM),short)
SHORT_FLAG := -short
else ifeq ($(FORM),full)
SHORT_FLAG :=
else
$(error FORM must be full or short, not '$(FORM)')
endif
D := build/line$(N)
TOP := sledtaps_line$(N)
SOURCES := $(wildcard cells/*) $(wildcard compiler/*.tcl) spec/spec.tcl
GDS := $(D)/$(TOP).gds
FIGS = $(foreach s,drc klayout lvs pex guard joined,$(D)/signoff/$(s).fig) $(D)/bench/figures.txt \
       $(D)/independent/independent.txt

.NOTPARALLEL:
.PHONY: signoff compile drc klayout lvs pex guard joined bench independent check views publish unmet test clean

signoff: check views unmet

compile: $(D)/magic_build.done
$(D)/magic_build.done: $(SOURCES)
	tclsh compiler/compile.tcl -size $(N) -out $(D)

drc: compile
	tclsh signoff/signoff.tcl -design $(D) -size $(N) -step drc
klayout: compile
	tclsh signoff/signoff.tcl -design $(D) -size $(N) -step klayout
lvs: compile
	tclsh signoff/signoff.tcl -design $(D) -size $(N) -step lvs
guard: compile
	tclsh signoff/signoff.tcl -design $(D) -size $(N) -step guard
pex: compile
	tclsh signoff/signoff.tcl -design $(D) -size $(N) -step pex
joined: compile
	tclsh signoff/signoff.tcl -design $(D) -size $(N) -step joined

# start hints: the last full run's informative figures, published with the views (lock points
# and settled states: where the runs start, never what counts as settled or locked)
HINTS := $(or $(wildcard views/line$(N)/$(TOP)_extra.txt),none)

bench: pex
	tclsh benches/run.tcl -netlist $(D)/signoff/$(TOP)_pex.spice -cell $(TOP) -size $(N) -out $(D)/bench -jobs $(JOBS) $(SHORT_FLAG) -hints $(HINTS)

# the bench's figures against the independent deck (written for this project apart from the
# runner's deck generator) at every point the bench ran
# (benches/independent/check.tcl); its count of disagreements is row SO.independent
independent: bench
	tclsh benches/independent/check.tcl -bench $(D)/bench -netlist $(D)/signoff/$(TOP)_pex.spice -out $(D)/independent -jobs $(JOBS)

check: drc klayout lvs pex guard joined bench independent
	tclsh spec/check.tcl -size $(N) -form $(FORM) -gds $(GDS) $(FIGS)

views: check
	tclsh compiler/write_views.tcl -size $(N) -design $(D) -figs "$(FIGS)"

# copy the small views of a signed-off build into the committed folder views/lineN
publish: views
	mkdir -p views/line$(N)
	cp $(D)/$(TOP)_datasheet.md $(D)/$(TOP).v $(D)/$(TOP).lef $(D)/check.txt views/line$(N)/
	cp $(D)/bench/mc_samples.txt views/line$(N)/$(TOP)_mc_samples.txt
	cp $(D)/bench/extra.txt views/line$(N)/$(TOP)_extra.txt
	cp $(D)/independent/comparison.md views/line$(N)/$(TOP)_independent.md

unmet:
	tclsh spec/unmet.tcl -size $(N) -form $(FORM) -gds $(GDS) $(FIGS)

test:
	@status=0; t0=$$(date +%s); \
	$(MAKE) --no-print-directory signoff N=$(N) JOBS=$(JOBS) FORM=short || status=1; \
	t1=$$(date +%s); echo "== time: main job (short form) $$((t1 - t0)) s"; \
	tclsh tests/all.tcl || status=1; \
	t2=$$(date +%s); echo "== time: tests $$((t2 - t1)) s"; \
	echo; echo "==== unmet list ===="; \
	$(MAKE) --no-print-directory unmet N=$(N) FORM=short || status=1; \
	exit $$status

clean:
	rm -rf build
