# nisense: Liberty from transistor netlists, every number from our own ngspice runs.

WORKERS ?= 2
CORNER ?= tt
NISENSE = bin/nisense

.PHONY: all ci committed rebuild check test check-committed check-z check-steps check-unseen check-unseen-full refine signoff signoff-ci sample arcs fits ranking bench fault-shift clean

all:
	$(NISENSE) characterise --scope full --corner $(CORNER) --workers $(WORKERS)
	$(NISENSE) liberty --scope full --corner $(CORNER)

# the CI sample characterised, and the other cells from their committed
# files, which make check holds against the decks and code that wrote them
ci:
	$(NISENSE) characterise --scope ci --corner $(CORNER) --workers $(WORKERS)
	$(NISENSE) committed --install --corner $(CORNER)
	$(NISENSE) liberty --scope ci --corner $(CORNER)

# the cells outside the CI sample, copied from the full library with the
# deck keys and digests that CI checks them against
committed: all
	$(NISENSE) committed --write --corner $(CORNER)

# every library already built, built again (the planted faults use this);
# with none built there is nothing to rebuild, which is an error
rebuild:
	if [ ! -d build/ci/lib ] && [ ! -d build/full/lib ]; then \
	  echo "make rebuild: no library under build/ci/lib or build/full/lib to rebuild" >&2; exit 1; fi
	if [ -d build/ci/lib ]; then $(MAKE) ci; fi
	if [ -d build/full/lib ]; then $(MAKE) all; fi

check test:
	tclsh tests/all.tcl
	$(MAKE) check-committed
	$(MAKE) check-steps
	$(MAKE) check-unseen
	$(MAKE) check-z

# the committed cell files against the decks, grids and code of this tree
check-committed:
	$(NISENSE) committed --check --corner $(CORNER)

# the tables of each three-state output in OpenSTA against ngspice, at the
# load outside the pin, which STA adds the pin's own capacitance to
check-z: ci
	$(NISENSE) zgate --scope ci --corner $(CORNER) --workers $(WORKERS)

# our step control against a fine-step reference at chosen grid points
check-steps:
	$(NISENSE) steps --corner $(CORNER) --workers $(WORKERS)

# the tables of the CI library against ngspice at the centres of the CI set
# of grid cells, and of the full library at every centre; each builds its
# library first, from the cache where the decks have run
check-unseen: ci
	$(NISENSE) unseen --scope ci --corner $(CORNER) --workers $(WORKERS)

check-unseen-full: all
	$(NISENSE) unseen --scope full --corner $(CORNER) --workers $(WORKERS)

# a design step, never run by make or CI: refine every cell's grid where the
# unseen points miss and write config/grids.tcl, which make and CI read
refine:
	$(NISENSE) refine --corner $(CORNER) --workers $(WORKERS)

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

# the length fault planted in one archive copy of HEAD and not in another,
# both characterised alike and set against each other. The clean copy's decks
# are the main tree's, so it shares build/cache through a relative link,
# which still points at the right cache when the tree is copied.
FAULT_COPY = build/fault-length
FAULT_CLEAN = build/fault-clean
fault-shift:
	rm -rf $(FAULT_COPY) $(FAULT_CLEAN)
	mkdir -p build/cache $(FAULT_COPY) $(FAULT_CLEAN)/build
	git archive HEAD | tar -xf - -C $(FAULT_COPY)
	git archive HEAD | tar -xf - -C $(FAULT_CLEAN)
	ln -s $$(realpath --relative-to=$(FAULT_CLEAN)/build build/cache) $(FAULT_CLEAN)/build/cache
	cd $(FAULT_COPY) && patch -p1 < tests/faults/length_doubled.patch
	for copy in $(FAULT_CLEAN) $(FAULT_COPY); do \
	  (cd $$copy && bin/nisense characterise --scope fault --workers $(WORKERS) sky130_fd_sc_hd__a2111oi_1 \
	    && bin/nisense liberty --scope fault) || exit 1; done
	$(NISENSE) faultshift --clean $(FAULT_CLEAN)/build/fault/lib/tt/nisense__tt_025C_1v80.lib \
	  --faulty $(FAULT_COPY)/build/fault/lib/tt/nisense__tt_025C_1v80.lib \
	  --cell sky130_fd_sc_hd__a2111oi_1 --edge rise --output reports/faults_tt.md \
	  --command "make fault-shift" --title "Planted fault: doubled length in the PMOS stack of a2111oi_1" \
	  --clean-report build/signoff/nisense-ci/report.json \
	  --fault-report build/signoff/nisense-ci/faults/length_doubled/run/report.json

# not a test: timings of one deck, run three ways
bench:
	$(NISENSE) bench

clean:
	rm -rf build
