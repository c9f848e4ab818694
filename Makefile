# ------------------------------------------------------------------------------------------------
# Makefile          build, simulation, layout and test targets
# ------------------------------------------------------------------------------------------------
#   make sim    the whole oscillator at typical (tran bench): frequency, amplitude, power
#   make esr    the drawn core's tank series resistance and supply drops, into doc/tank_esr.md
#   make test   pytest, the generated files against their generators, and signoff on every
#               configuration in signoff/ (only SIGNOFF PASS is signed off)
#   make gen    regenerate the coil model and the core netlists
#   make layout draw kasel_core and kasel_core_open into build/layout
#   make antenna  Magic's antenna check on both drawn cells (fails on any violation)
#   make crossings -j4   start-up, trim and tran at the crossings outside the locked corners
#                        (-k runs them all past a missed row)
#   make flow   the trim logic through the stock flow: route violations and corner slacks
#   make plots  the datasheet's plots from the last signoff run of signoff/kasel.toml
#   make ctable the tank's capacitance by contributor from the same run
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

CROSSINGS = ss_cold_typrc ff_hot_lowvdd ff_cold_highvdd ss_cold_lowrc ff_hot_highrc
CROSSING_BENCHES = startup trim tran
CROSSING_RUNS = $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b)_$(c).log))

.PHONY: sim test gen check-generated pytest signoff layout antenna esr crossings flow plots ctable

sim: layout
	signoff sim signoff/kasel.toml tran --corner tt

gen:
	$(PYTHON) -m kasel.coil kasel/coil_geometry.toml -o spice/kasel_coil.spice
	$(PYTHON) spice/gen_core.py

layout:
	$(PYTHON_EXE) layout/kasel_core.py build/layout

antenna: layout
	$(PYTHON) layout/antenna.py build/layout build/antenna

esr: layout
	$(PYTHON) -m kasel.esr

crossings: $(CROSSING_RUNS)

flow:
	$(PYTHON) -m kasel.flow

build/crossings/%.log: layout
	@mkdir -p build/crossings
	signoff sim signoff/crossings/kasel_crossings.toml $(firstword $(subst _, ,$*)) \
	  --corner $(subst $(firstword $(subst _, ,$*))_,,$*) --samples 0 --out build/crossings/$* > $@ 2>&1

check-generated:
	$(PYTHON) -m kasel.coil kasel/coil_geometry.toml -o spice/kasel_coil.spice --check
	$(PYTHON) spice/gen_core.py --check

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done

test: check-generated pytest antenna signoff

plots:
	$(PYTHON) -m kasel.datasheet_plots build/signoff/kasel/spec doc

ctable:
	$(PYTHON) -m kasel.ctable $(CURDIR)/build/signoff/kasel/spec
