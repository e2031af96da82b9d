CONFIG := signoff/harvester.toml
CONFIGS := harvester crossings precharge rectifier detector
BENCHES := pce pgtime trip iq switch startup harvest limit limloop testmode sens
RF_BENCHES := pgtime harvest limit
# one run a core, so that no run waits on a smaller machine and passes its minutes
JOBS ?= $(shell nproc)

BENCH ?= pce
CORNER ?= tt
TEMP ?=
PIN ?=
# mismatch samples of make sim; the configurations run their own
SAMPLES ?= 0

DRAWN := rectifier detector
FOLDED := rectifier
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RTL := build/rtl/sequencer.vvp
OSDI := build/model/harvester.osdi
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
EXTRACTED = $(DRAWN:%=build/extracted/%.spice)
MERGED = $(FOLDED:%=build/merged/%.spice)

# what every simulation of the configurations reads: both drawn cells, the rectifier's folded
# extraction, the envelope model and the sequencer
BUILT = $(LAYOUTS) $(MERGED) $(OSDI) $(RTL)

# the flat extractions stay beside their folded netlists
.SECONDARY: $(EXTRACTED)

# icarus reads TEMP as its temporary folder, so the temperature of make sim reaches no tool
# from the environment
unexport TEMP

.PHONY: sim test unit signoff pending cputime layout extract model coldstart testmode rtl

# one bench at one corner; CORNER is the process, TEMP moves the temperature
sim: $(BUILT)
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	  *) echo "make sim: no bench '$(BENCH)'; benches are: $(BENCHES)" >&2; exit 2;; esac
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "make sim: no corner '$(CORNER)'; corners are tt, ss (-40 C) and ff (85 C)" >&2; exit 2;; esac
	@corner=$$(case "$(CORNER)" in tt) echo tt;; ss) echo ss_cold;; ff) echo ff_hot;; esac); \
	at=""; \
	if [ -n "$(TEMP)" ]; then at="--at temp=$(TEMP)"; fi; \
	if [ -n "$(PIN)" ]; then \
	  case " pce $(RF_BENCHES) " in *" $(BENCH) "*) ;; \
	    *) echo "make sim: bench '$(BENCH)' has no rf input, so PIN does not apply" >&2; exit 2;; esac; \
	  if [ "$(BENCH)" = pce ]; then at="$$at --at pin_dbm=$(PIN)"; else at="$$at --at pav_dbm=$(PIN)"; fi; \
	fi; \
	echo "signoff sim $(CONFIG) $(BENCH) --corner $$corner --samples $(SAMPLES) $$at"; \
	signoff sim $(CONFIG) $(BENCH) --corner $$corner --samples $(SAMPLES) $$at

# the test command of the project: the drawn and extracted cells, then every configuration, the open
# items, the measurement tests and the simulation time of each testbench
test:
	@status=0; start=$$(date +%s); \
	$(MAKE) --no-print-directory extract || status=1; \
	$(MAKE) --no-print-directory model || status=1; \
	$(MAKE) --no-print-directory rtl || status=1; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml -j $(JOBS) || status=1; \
	done; \
	echo "signoff runs took $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	tclsh tests/run.tcl || status=1; \
	echo "simulation time per testbench (ngspice rusage, one thread a run):"; \
	tclsh benches/cputime.tcl build/signoff || status=1; \
	exit $$status

unit: $(RTL)
	tclsh tests/run.tcl

signoff: $(BUILT)
	signoff run $(CONFIG) -j $(JOBS)

cputime:
	@if [ -d build/signoff ]; then tclsh benches/cputime.tcl build/signoff; \
	else echo "no runs under build/signoff yet; make test or make signoff makes them"; fi

pending:
	@echo "open items (signoff/pending):"
	@test -f signoff/pending || { echo "make pending: no signoff/pending" >&2; exit 1; }
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# each cell is drawn by its own script in layout/, which writes build/layout/CELL.mag and CELL.gds;
# make layout and make extract always redraw, the simulating targets only when a source is newer
layout:
	@$(MAKE) --no-print-directory -B $(LAYOUTS)

build/layout/%.gds: layout/%.tcl cells/%.spice
	@command -v magic >/dev/null || { echo "make layout: magic is not installed" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make layout: no sky130A magicrc under PDK_ROOT ($(MAGICRC))" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds build/layout/$*.mag
	@echo "magic: layout/$*.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log >&2; echo "make layout: magic failed on $*" >&2; exit 1; }
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.log >&2; echo "make layout: no build/layout/$*.gds" >&2; exit 1; }

# the match and capacitance extraction of each drawn cell; the rectifier's fingers are then
# folded into one device line each, which the configurations simulate
extract:
	@$(MAKE) --no-print-directory -B $(EXTRACTED) $(MERGED)

build/extracted/%.spice: build/layout/%.gds cells/%.spice layout/extract.toml
	@command -v signoff >/dev/null || { echo "make extract: signoff is not installed" >&2; exit 1; }
	signoff extract layout/extract.toml $*

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.tcl
	tclsh layout/merge_fingers.tcl $< $@

# envelope model, loaded by every simulation of the configurations ([spice] osdi)
model:
	@$(MAKE) --no-print-directory -B $(OSDI)

$(OSDI): model/harvester.va
	@command -v openvaf >/dev/null || { echo "make model: openvaf is not installed" >&2; exit 1; }
	@mkdir -p build/model
	@rm -f $@.new
	openvaf model/harvester.va -o $@.new
	@test -s $@.new || { echo "make model: openvaf wrote no model" >&2; exit 1; }
	@mv $@.new $@

# the model from empty storage at tt: PIN is the available power in dBm, CSTORE the storage
coldstart: $(BUILT)
	@pin="$(or $(PIN),-10)"; cstore="$(or $(CSTORE),1u)"; \
	echo "$$pin" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$' \
	  || { echo "make coldstart: PIN=$$pin is not a power in dBm such as -10" >&2; exit 2; }; \
	echo "$$cstore" | grep -Eq '^[0-9]+(\.[0-9]+)?[fpnum]?$$' \
	  || { echo "make coldstart: CSTORE=$$cstore is not a capacitance such as 1u or 470n" >&2; exit 2; }; \
	echo "signoff sim $(CONFIG) coldstart --corner tt --at pav_dbm=$$pin --at cstore=$$cstore"; \
	signoff sim $(CONFIG) coldstart --corner tt --at pav_dbm=$$pin --at cstore=$$cstore

# the sequencer's two Icarus testbenches, then its OpenROAD flow and timing at both Liberty corners
.PHONY: seq
seq: $(RTL)
	tclsh rtl/simulate.tcl sequencer_tb
	tclsh rtl/simulate.tcl sequencer_reset_tb
	tclsh flow/run.tcl

# the sequencer compiled for icarus, which the testmode bench loads into ngspice through d_cosim
rtl: $(RTL)

$(RTL): rtl/sequencer.sv
	@command -v iverilog >/dev/null || { echo "make rtl: iverilog is not installed" >&2; exit 1; }
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv

# the trips read through the sequencer at one corner
testmode:
	@$(MAKE) --no-print-directory sim BENCH=testmode

# the datasheet's sweeps on the extracted core, outside ci: efficiency against delivered power and
# against load, and the trips against temperature without mismatch
.PHONY: curves plots
curves: $(BUILT)
	signoff sim $(CONFIG) pce --corner tt,ss_cold,ff_hot --at pin_dbm=-14,-12,-10,-8,-6 --at rload=11000 -j $(JOBS) --out build/curves/power
	signoff sim $(CONFIG) pce --corner tt --at pin_dbm=-10 --at rload=5600,11000,22000,47000,100000 -j $(JOBS) --out build/curves/load
	signoff sim $(CONFIG) trip --corner tt,ss_cold,ff_hot --at temp=-40,-10,27,55,85 --samples 0 -j $(JOBS) --out build/curves/trip
	@touch build/curves/done

# the datasheet's pictures from the sweeps above and the record of `make coldstart`, each made
# first where it is missing
COLDSTART_RUN := build/signoff/harvester.sim.coldstart/spec/coldstart/tt_cstore_1u_pav_dbm_-10.0

plots: build/curves/done $(COLDSTART_RUN)/coldstart.dat $(LAYOUTS)
	tclsh doc/plots.tcl build/curves $(COLDSTART_RUN)

build/curves/done:
	@$(MAKE) --no-print-directory curves

$(COLDSTART_RUN)/coldstart.dat:
	@$(MAKE) --no-print-directory coldstart PIN=-10 CSTORE=1u
