PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CORNER ?= tt
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# shortest first
BLOCKS := fllpump outbuf gmpump div2 slipdet preset deadzone pulser sampler pfd divider counter
VENV := .venv/installed

export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all ring loop model slipmodel logic bringup flow deadzone blocks loop-full kick mismatch wireload crossings plots plants junction-trial test unit signoff

all: ring loop model logic

# the venv is made over in place, so a run already using it is not broken
$(VENV): pyproject.toml
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -e .
	touch $@

ring: $(VENV)
	$(SIGNOFF) sim signoff/drisa.toml ring --corner $(CORNER)

loop: $(VENV)
	$(SIGNOFF) sim signoff/drisa.toml loop --corner $(CORNER)

model: $(VENV)
	$(SIGNOFF) sim signoff/drisa.toml model --corner $(CORNER)

slipmodel: $(VENV)
	$(SIGNOFF) sim signoff/drisa.toml slipmodel --corner $(CORNER)

logic: $(VENV)
	$(SIGNOFF) sim signoff/drisa.toml logic

# the stock OpenROAD flow of drisa_ctrl and its timing at the slow and fast corners
flow: $(VENV)
	$(PYTHON) -m drisa.flowbench --workdir build/flow

# the bring-up library; written to a temporary name and renamed, as the unit tests and the
# logic bench may build it at the same time
BRINGUP_CC ?= gcc
BRINGUP_CFLAGS := -std=c11 -O2 -fPIC -Wall -Wextra -Werror
BRINGUP_SOURCE ?= bringup
BRINGUP_LIB ?= build/bringup/libdrisa.so

bringup: $(BRINGUP_LIB)

$(BRINGUP_LIB): $(BRINGUP_SOURCE)/drisa.c $(BRINGUP_SOURCE)/drisa.h
	@mkdir -p $(@D)
	$(BRINGUP_CC) $(BRINGUP_CFLAGS) -shared -o $@.$$$$ $< || { rm -f $@.$$$$; exit 1; }; mv -f $@.$$$$ $@

deadzone:
	$(SIGNOFF) sim signoff/drisa.toml deadzone --corner $(CORNER)

blocks:
	$(SIGNOFF) sim signoff/drisa.toml $(BLOCKS) --corner $(CORNER) -j $(JOBS)

# two segments of the model's count and 12 cycles, the second from the first's end state,
# as one run long enough for the filter zero's tail would pass 30 CPU minutes
SEGMENTS ?= 2
loop-full: $(VENV)
	$(PYTHON) -m drisa.loopbench --full --segments $(SEGMENTS) --workers 1 --corner tt

# review row R9: ten cycles in lock for each kick into vctrl, side by side in folders of their own
KICKS ?= -40 -10 10 40
WORKERS ?= 3
kick: $(VENV)
	$(PYTHON) -m drisa.loopbench --kick $(KICKS) --corner $(CORNER) --workers $(WORKERS)

# ten whole seeds at tt; CI runs the first four
mismatch: $(VENV)
	$(PYTHON) -m drisa.mismatchbench --seeds 10 --workers 4 --workdir build/mismatch/tt

# wscale 2 against the last signoff run in this tree (make test), which must be of this commit
wireload: $(VENV)
	$(PYTHON) -m drisa.wireload --reference build/signoff/drisa/spec --reference-commit $$(git rev-parse --short HEAD) -j 3

crossings: $(VENV)
	$(PYTHON) -m drisa.crossings --parallel 3

# the logic bench's plant files, from the model bench's own probes at each corner and
# crossing, one worker each so that the eight runs share the cores
CROSSINGS := slow_cold slow_cold_high ss_passives_low fast_hot fast_hot_low ff_passives_high
plants: $(VENV)
	@mkdir -p build/plants
	@jobs=""; for corner in tt ss ff $(CROSSINGS); do \
	  case " $(CROSSINGS) " in *" $$corner "*) only=--plant-only;; *) only=;; esac; \
	  $(PYTHON) -m drisa.modelbench --corner $$corner --workdir build/plants/$$corner --workers 1 \
	    --write-plant tests/cases/plant_$$corner.json $$only > build/plants/$$corner.log 2>&1 & \
	  jobs="$$jobs $$!"; \
	done; status=0; for job in $$jobs; do wait $$job || status=1; done; \
	tail -n 3 build/plants/*.log; exit $$status

# the ring at ss with the planar junction convention of the first trial, against the rule
junction-trial: $(VENV)
	$(PYTHON) -m drisa.junctions --planar build/planar circuits/*.sp
	$(PYTHON) -m drisa.ringbench --corner ss --circuits build/planar --guess-ghz 2.0 3.5

# the committed plots are written here only; the routed logic comes from the flow just run
plots: $(VENV) flow
	$(PYTHON) -m drisa.ringbench --corner tt --plot doc/plots/tuning_tt.png
	$(PYTHON) -m drisa.loopbench --corner tt --plot doc/plots/lock_tt.png
	$(PYTHON) -m drisa.noise --corner tt --plot doc/plots/phase_noise_tt.png
	klayout -zz -rd gds=build/flow/orfs/results/asap7/drisa_ctrl/base/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd out=doc/plots/logic_routed_asap7.png \
	  -r drisa/routedplot.py

# the unit tests run beside signoff at a lower priority, as the loop bench holds the longest path, and their log follows it
test: $(VENV)
	@mkdir -p build
	@nice -n 10 $(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit; tests=$$?; echo "unit tests:"; cat build/unit.log; \
	[ $$status -eq 0 ] && [ $$tests -eq 0 ]

unit: $(VENV)
	$(PYTHON) -m pytest -q tests

# the pending list is printed first, so every open item shows in the log
signoff: $(VENV)
	@echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending | sed 's/^/  /'
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
