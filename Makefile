# Kasel: 2.0 GHz trimmed LC oscillator on SKY130.
#   make sim    the whole oscillator at typical (tran bench): frequency, amplitude, power
#   make test   pytest, the generated files against their generators, and signoff on every
#               configuration in signoff/ (only SIGNOFF PASS is signed off)
#   make gen    regenerate the coil model and the core netlists
#   make layout draw kasel_core and kasel_core_open into build/layout
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim test gen check-generated pytest signoff layout

sim:
	signoff sim signoff/kasel.toml tran --corner tt

gen:
	$(PYTHON) -m kasel.coil kasel/coil_geometry.toml -o spice/kasel_coil.spice
	$(PYTHON) spice/gen_core.py

layout:
	$(PYTHON_EXE) layout/kasel_core.py build/layout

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

test: check-generated pytest signoff
