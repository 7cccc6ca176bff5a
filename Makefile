# nisense: Liberty from transistor netlists, every number from our own ngspice runs.

WORKERS ?= 2
CORNER ?= tt
NISENSE = bin/nisense

.PHONY: all ci committed rebuild check test check-committed check-z check-steps check-unseen check-unseen-full check-ecsm check-ecsm-full check-paths paths-report check-map histograms refine signoff signoff-ci sample arcs fits ranking bench fault-shift clean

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
	$(MAKE) check-ecsm
	$(MAKE) check-paths
	$(MAKE) check-map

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

# the tables of the CI library against ngspice at 29 points of each grid
# cell of the CI set, and of the full library in every cell; each builds its
# library first, from the cache where the decks have run
check-unseen: ci
	$(NISENSE) unseen --scope ci --corner $(CORNER) --workers $(WORKERS)

check-unseen-full: all
	$(NISENSE) unseen --scope full --corner $(CORNER) --workers $(WORKERS)

# every ECSM waveform of the CI sample, and of the full library, played into
# inv_1 against the full-resolution waveform and the transistor chain
check-ecsm: ci
	$(NISENSE) playback --scope ci --corner $(CORNER) --workers $(WORKERS)

check-ecsm-full: all
	$(NISENSE) playback --scope full --corner $(CORNER) --workers $(WORKERS)

# whole timed paths of the CI library in OpenSTA, with a SPEF we write,
# against ngspice on the deck of OpenSTA's write_path_spice, and the SDF of
# each chain read back; make paths-report writes the committed report
check-paths: ci
	$(NISENSE) paths --scope ci --corner $(CORNER) --workers $(WORKERS)

paths-report: ci
	$(NISENSE) paths --scope ci --corner $(CORNER) --workers $(WORKERS) --output reports/paths_$(CORNER).md

# every cell of the CI library placed by Yosys in a small design, and the
# netlist proved equal to the design with the library's functions
check-map: ci
	$(NISENSE) map --scope ci --corner $(CORNER)

# error histograms of a library that signoff and make check have judged
# (SCOPE ci or full), drawn into build/reports, with their summary
SCOPE ?= full
PYTHON = build/python/bin/python

build/python/installed: scripts/requirements.txt
	python3 -m venv build/python
	build/python/bin/pip install -r scripts/requirements.txt
	touch $@

histograms: build/python/installed
	MPLCONFIGDIR=build/matplotlib $(PYTHON) scripts/histograms.py \
	  --reference build/signoff/nisense-$(SCOPE)/models/reference.$(CORNER).csv \
	  --signoff-report build/signoff/nisense-$(SCOPE)/report.json \
	  --liberty build/$(SCOPE)/lib/$(CORNER)/nisense__tt_025C_1v80.lib \
	  --unseen build/reports/unseen_$(SCOPE)_$(CORNER).md \
	  --playback build/reports/playback_$(SCOPE)_$(CORNER).tsv \
	  --out build/reports/histograms_$(SCOPE)_$(CORNER) \
	  --summary build/reports/errors_$(SCOPE)_$(CORNER).md \
	  --run "signoff/nisense.toml with scope $(SCOPE) in build/signoff/nisense-$(SCOPE), make check's unseen and playback reports, at commit $$(git rev-parse --short HEAD)" \
	  --corner $(CORNER)

# a design step, never run by make or CI: refine every cell's grid where the
# unseen points miss and write config/grids.tcl, which make and CI read
refine:
	$(NISENSE) refine --corner $(CORNER) --workers $(WORKERS)

signoff:
	signoff run signoff/nisense.toml

signoff-ci:
	signoff run signoff/nisense.toml -D scope=ci

# the committed sample: three cells of the CI library as make ci last wrote
# them, under its header (the whole library with its waveforms runs to
# megabytes)
SAMPLE_CELLS = sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__ebufn_8
sample:
	$(NISENSE) liberty --scope ci --corner $(CORNER) --output liberty/sample_tt.lib \
	  --generator "liberty/sample_tt.lib: inv_1, nand2_1 and ebufn_8 as make ci wrote them, joined by make sample at commit $$(git rev-parse --short HEAD)" \
	  $(SAMPLE_CELLS)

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
