PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_BENCHES := steps chain bw hp noise p1db idd
CROSS_BENCHES := steps hp p1db cmfb_loop dcoc_loop ota_loop
CROSS_CORNERS := ff_bcs_hot_lv tt_bcs_hot tt_wcs_cold sf fs
JOBS ?= $(shell nproc)
# the run that holds the noise spectra of the datasheet's curve (make noise-corners: build/noise)
NOISE_RUN ?= build/signoff/pga
# the run that holds the response at the four corners: the sign-off run (row response_peak), or
# make response-corners alone (build/response)
RESPONSE_RUN ?= build/signoff/pga
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SRC := $(wildcard layout/*.tcl) layout/markers.py

.PHONY: deps tools layout netlist sim test pytest signoff steps-thermo crossings mismatch-check plots \
  datasheet noise-corners response-corners model-tt histograms snr clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# a missing tool stops here, never skips
tools:
	@for t in ngspice $(SIGNOFF) $(PYTHON) $(MAGIC); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -f "$(MAGICRC)" || { echo "missing the kit's magicrc: $(MAGICRC)"; exit 1; }

# The drawn blocks: every configuration beside the chip's is a drawn block's (signoff/BLOCK.toml),
# drawn by layout/BLOCK.tcl into build/layout/BLOCK.raw.gds; layout/markers.py adds the markers
# Magic leaves out (a script that stops on an error writes no GDS, and the old one is removed
# first, so a stale one never passes). Each script may source the shared drawing files, so each depends on them all.
DRAWN := $(filter-out pga,$(basename $(notdir $(CONFIGS))))
DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)
DRAWN_NET := $(DRAWN:%=build/layout/%.spice)

layout: $(DRAWN_GDS)

.PRECIOUS: build/layout/%.gds build/layout/%.spice

build/layout/%.gds: $(LAYOUT_SRC)
	@mkdir -p build/layout
	@rm -f build/layout/$*.raw.gds
	cd layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > ../build/layout/$*.magic.log 2>&1 \
	  || { tail -20 ../build/layout/$*.magic.log; exit 1; }
	@test -f build/layout/$*.raw.gds || { tail -20 build/layout/$*.magic.log; echo "magic wrote no GDS for $*"; exit 1; }
	$(PYTHON) layout/markers.py build/layout/$*.raw.gds $@

# each extracted block with its parallel fingers merged, which the chip benches simulate
netlist: $(DRAWN_NET)

build/layout/%.spice: build/layout/%.gds layout/merge.py $(wildcard cells/*.spice)
	$(SIGNOFF) extract -D extracted= signoff/$*.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

sim: deps tools layout netlist
	$(SIGNOFF) sim signoff/pga.toml $(SIM_BENCHES) --corner tt -j $(JOBS) --out build/sim
	@echo "=== gain at every code, 1 MHz, typical (steps bench)"
	@cat build/sim/spec/steps/tt/post.log
	@echo "=== key figures, typical"
	@cat build/sim/spec/table.md

# the layout rules' tests read every drawn block's GDS
pytest: deps tools layout
	$(PYTHON) -m pytest -q tests

signoff: deps tools layout netlist
	@set -e; for c in $(CONFIGS); do echo "=== signoff run $$c"; $(SIGNOFF) run $$c -j $(JOBS); done

# every configuration runs even when one fails; the pending list is printed last
test: deps tools layout netlist
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for c in $(CONFIGS); do echo "=== signoff run $$c"; $(SIGNOFF) run $$c -j $(JOBS) || status=1; done; \
	echo "=== signoff/pending (figures not met, parts not built yet)"; cat signoff/pending; \
	exit $$status

steps-thermo: deps tools layout netlist
	$(SIGNOFF) sim signoff/pga.toml steps --corner tt --at thermo=1 --out build/thermo
	@cat build/thermo/spec/steps/tt_thermo_1.0/post.log

# outside CI; results go to doc/crossings.md
crossings: deps tools layout netlist
	@set -e; for c in $(CROSS_CORNERS); do \
	  $(SIGNOFF) sim crossings/pga_crossings.toml $(CROSS_BENCHES) --corner $$c -j $(JOBS) --out build/crossings/$$c; \
	  $(SIGNOFF) sim crossings/pga_crossings.toml offset --corner $$c --samples 3 -j $(JOBS) --out build/crossings/$$c-offset; \
	done
	$(SIGNOFF) sim crossings/pga_crossings.toml headroom --corner slow,cold --schematic -j $(JOBS) --out build/crossings/headroom
	@cat build/crossings/headroom/spec/headroom/slow/post.log build/crossings/headroom/spec/headroom/cold/post.log

# outside CI: code-30 gain and output offset (loop held open, loop closed) at tt, nominal and
# over 40 mismatch samples, against the model's mismatch sigma
mismatch-check: deps tools layout netlist
	$(SIGNOFF) sim records/pga_records.toml mismatch --corner tt --out build/mismatch-nominal
	$(SIGNOFF) sim records/pga_records.toml mismatch --corner tt --samples 40 -j 3 --out build/mismatch
	@echo "=== nominal, tt"
	$(PYTHON) -m pga.spread build/mismatch-nominal --samples 0
	@echo "=== 40 mismatch samples, tt"
	$(PYTHON) -m pga.spread build/mismatch --samples 40

# records on the model (outside CI): the model bench at typical, then its mismatch draws and SNR;
# tables in build/model, curves in doc/
MODEL_RUN := build/model/sim/spec/model/tt

model-tt: deps tools layout netlist
	$(SIGNOFF) sim signoff/pga.toml model --corner tt --out build/model/sim

histograms: model-tt
	$(PYTHON) -m pga.records histograms $(MODEL_RUN) build/model doc

snr: model-tt
	$(PYTHON) -m pga.records snr $(MODEL_RUN) build/model doc

# doc/datasheet.md from doc/datasheet.in.md and the last signoff runs, with its curves
datasheet: deps
	$(PYTHON) -m pga.datasheet build/signoff/pga doc --noise $(NOISE_RUN) --response $(RESPONSE_RUN)

# the noise spectrum at the four corners (signoff run holds it at slow, the row's corner alone)
noise-corners: deps tools layout netlist
	$(SIGNOFF) sim signoff/pga.toml noise --corner tt,slow,fast,cold -j $(JOBS) --out build/noise

# the response at codes 0, 15, 30 and 45 at the four corners, with its largest peaking (peak_db)
response-corners: deps tools layout netlist
	$(SIGNOFF) sim signoff/pga.toml response --corner tt,slow,fast,cold -j $(JOBS) --out build/response

# the three main curves alone, from the same run, without the model
plots: deps
	$(PYTHON) -m pga.plots build/signoff/pga doc

clean:
	rm -rf build

# the third stage's taps solved on the chain at typical (schematic), written into
# cells/degen_string3.spice; rerun after any change to the chain's currents, loads or offset
# loop (TAPS_ARGS=--stage steps stage 3 itself by 1 dB and holds code 30 alone)
.PHONY: taps
taps: deps tools
	$(PYTHON) -m pga.taps $(TAPS_ARGS)
