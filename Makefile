# ----------------------------------------------------------------------------
# Makefile    Netlists, benches and checks of the rospam slice
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  = $(wildcard signoff/*.toml)
CELLS    = $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS = $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all cells lane bringup channel delay_line tx slicer logic wake calibration_mismatch test check clean

all: cells

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --preinit 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Benches, one corner while designing
# ----------------------------------------------------------------------------

CORNER ?= tt

lane bringup channel delay_line tx slicer: cells
	signoff sim signoff/rospam.toml $@ --corner $(CORNER)

logic:
	signoff sim signoff/rospam.toml logic

# ----------------------------------------------------------------------------
# Longer runs outside CI, results recorded in the README
# ----------------------------------------------------------------------------

# benches/longer.toml holds these benches beside the corners of the lock, so that
# signoff sim can run them without adding them to the CI configuration.
wake calibration_mismatch: cells
	@mkdir -p build/runs
	@for corner in tt ss ff; do \
	  signoff sim benches/longer.toml $@ --corner $$corner > build/runs/$@_$$corner.txt 2>&1; \
	  status=$$?; cat build/runs/$@_$$corner.txt; [ $$status = 0 ] || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: cells test
	@for config in signoff/rospam*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
