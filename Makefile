PYTHON ?= python3
CONFIG := signoff/nutap.toml
SWEEPS := benches/sweeps.toml
CORNER ?= tt
BLOCK ?= dco

corners := $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/nutap.limits.toml','rb'))['corner']))")
blocks := $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for f in ('$(CONFIG)', '$(SWEEPS)') for b in tomllib.load(open(f,'rb')).get('bench', []) if b['name'] not in ('loop', 'model', 'logic')))")
sweep_blocks := $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(SWEEPS)','rb')).get('bench', [])))")

.PHONY: all loop bench test pytest signoff cosim check-env check-corner check-block model budget wires2x datasheet flow clean

all: test

check-env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: point it at the folder that holds asap7/"; exit 2; }
	@test -d "$$PDK_ROOT/asap7" || { echo "PDK_ROOT=$$PDK_ROOT holds no asap7/"; exit 2; }

check-corner:
	@case " $(corners) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)': valid corners are $(corners)"; exit 2;; esac

check-block:
	@case " $(blocks) " in *" $(BLOCK) "*) ;; *) echo "unknown block '$(BLOCK)': valid blocks are $(blocks)"; exit 2;; esac

loop: check-env check-corner
	signoff sim $(CONFIG) loop --corner $(CORNER)

bench: check-env check-corner check-block
	signoff sim $(if $(filter $(BLOCK),$(sweep_blocks)),$(SWEEPS),$(CONFIG)) $(BLOCK) --corner $(CORNER)

pytest: check-env
	$(PYTHON) -m pytest -q tests

signoff: check-env
	signoff run $(CONFIG)

test: pytest signoff

include mk/model.mk mk/budget.mk mk/datasheet.mk mk/flow.mk mk/wires2x.mk

clean:
	rm -rf build
