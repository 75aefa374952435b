# Cutsail

SIGNOFF ?= signoff
CONFIG := signoff/cutsail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all sim test unit signoff angle wake times clean

all: sim

# main job: wake-up and gain at tt
sim:
	$(SIGNOFF) sim $(CONFIG) func gain --corner tt --out build/sim
	@cat build/sim/spec/table.md

unit:
	tclsh tests/all.tcl

# A FAIL or ERROR verdict fails the target; OPEN is the pending list at work.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

# conduction angle at the linearity drive, every corner, schematic
angle:
	$(SIGNOFF) sim $(CONFIG) angle --schematic --corner $(CORNERS) --out build/angle
	tclsh scripts/angle_record.tcl build/angle $(CORNERS) > doc/angle.md
	@cat doc/angle.md

# func's 550 ns read against a 1.5 us run, at the slow corners
wake:
	$(SIGNOFF) sim $(CONFIG) func wake --corner ss_cold,ss_hot --out build/wake
	tclsh scripts/wake_record.tcl build/wake ss_cold,ss_hot > doc/wake.md
	@cat doc/wake.md

# each bench's run time at tt, from the run folders of the last signoff run
times:
	tclsh scripts/run_times.tcl build/signoff/cutsail/spec tt

clean:
	rm -rf build
