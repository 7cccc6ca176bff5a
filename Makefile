# nisense: Liberty from transistor netlists, every number from our own ngspice runs.

WORKERS ?= 2
CORNER ?= tt
NISENSE = bin/nisense

.PHONY: all ci rebuild check test signoff signoff-ci sample arcs fits ranking bench fault-shift clean

all:
	$(NISENSE) characterise --scope full --corner $(CORNER) --workers $(WORKERS)
	$(NISENSE) liberty --scope full --corner $(CORNER)

ci:
	$(NISENSE) characterise --scope ci --corner $(CORNER) --workers $(WORKERS)
	$(NISENSE) liberty --scope ci --corner $(CORNER)

# every library already built, built again (the planted faults use this)
rebuild:
	if [ -d build/ci/lib ]; then $(MAKE) ci; fi
	if [ -d build/full/lib ]; then $(MAKE) all; fi

check test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/nisense.toml

signoff-ci:
	signoff run signoff/nisense.toml -D scope=ci

# the committed sample is the CI library as make ci last wrote it
sample:
	{ echo "/* liberty/sample_tt.lib: written by make ci, then copied by make sample, at commit $$(git rev-parse --short HEAD) */"; \
	  cat build/ci/lib/tt/nisense__tt_025C_1v80.lib; } > liberty/sample_tt.lib

arcs:
	$(NISENSE) arcs
	$(NISENSE) findings --corner $(CORNER)
	NISENSE_MODELS=build/arcs yosys -q -c synth/prove_functions.tcl

# device fits and the side-state ranking, confirmed in ngspice
fits:
	echo 'lappend auto_path src; package require nisense; nisense::devicefit::report $(CORNER)' | tclsh

ranking:
	echo 'lappend auto_path src; package require nisense; nisense::rank::write_report [nisense::config::cells library] $(CORNER) reports/ranking_$(CORNER).md' | tclsh

# the length fault planted in a copy of the tree, characterised, and set
# against the clean full library
FAULT_COPY = build/fault-length
fault-shift:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git archive HEAD | tar -xf - -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/length_doubled.patch
	cd $(FAULT_COPY) && bin/nisense characterise --scope fault --workers $(WORKERS) sky130_fd_sc_hd__a2111oi_1
	cd $(FAULT_COPY) && bin/nisense liberty --scope fault
	$(NISENSE) faultshift --clean build/full/lib/tt/nisense__tt_025C_1v80.lib \
	  --faulty $(FAULT_COPY)/build/fault/lib/tt/nisense__tt_025C_1v80.lib \
	  --cell sky130_fd_sc_hd__a2111oi_1 --edge rise --output reports/faults_tt.md \
	  --command "make fault-shift" --title "Planted fault: doubled length in the PMOS stack of a2111oi_1" \
	  --signoff build/signoff/nisense-ci/faults/length_doubled/run.log

# not a test: timings of one deck, run three ways
bench:
	$(NISENSE) bench

clean:
	rm -rf build
