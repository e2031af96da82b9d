CONFIG := signoff/harvester.toml
BENCHES := pce pgtime trip iq switch startup harvest limit
RF_BENCHES := pgtime harvest limit
JOBS ?= 8

BENCH ?= pce
CORNER ?= tt
TEMP ?=
PIN ?=

.PHONY: sim test unit signoff pending layout extract model coldstart testmode

# one bench at one corner; CORNER is the process, TEMP moves the temperature
sim:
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
	echo "signoff sim $(CONFIG) $(BENCH) --corner $$corner $$at"; \
	signoff sim $(CONFIG) $(BENCH) --corner $$corner $$at

# the test command of the project
test:
	@status=0; start=$$(date +%s); \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

unit:
	tclsh tests/run.tcl

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

layout extract:
	@echo "make $@: the core is not drawn yet; the schematic is simulated with estimated wire loads" >&2; exit 2

model coldstart:
	@echo "make $@: the Verilog-A envelope model is not built yet" >&2; exit 2

testmode:
	@echo "make $@: the test-mode sequencer is not built yet" >&2; exit 2
