# ----------------------------------------------------------------------------
# Makefile    Netlists, benches and checks of the rospam slice
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  = $(wildcard signoff/*.toml)
CELLS    = $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS = $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all cells lane bringup channel delay_line tx slicer logic wake calibration_mismatch crossed test check clean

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

# The short benches at the four crossings of benches/crossed.toml, and the wake bench at
# ss, -40 C and 1.71 V. A failed bench is recorded and the rest still run; the target
# fails at the end if any did.
CROSSINGS       = ss_cold ff_hot ss_hot_low_rc ff_cold_high_rc
CROSSED_BENCHES = tx delay_line channel slicer calibration

crossed: cells
	@mkdir -p build/runs
	@failed=""; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSED_BENCHES); do \
	    signoff sim -j 1 --out build/signoff/crossed_$${bench}_$$corner benches/crossed.toml $$bench --corner $$corner \
	      > build/runs/crossed_$${bench}_$$corner.txt 2>&1 || failed="$$failed $${bench}_$$corner"; \
	    cat build/runs/crossed_$${bench}_$$corner.txt; \
	  done; \
	done; \
	signoff sim -j 1 --out build/signoff/crossed_wake benches/crossed.toml wake --corner ss_cold \
	  > build/runs/crossed_wake_ss_cold.txt 2>&1 || failed="$$failed wake_ss_cold"; \
	cat build/runs/crossed_wake_ss_cold.txt; \
	[ -z "$$failed" ] || { echo "crossed runs failed:$$failed"; exit 1; }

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
