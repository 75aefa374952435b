# Cutsail

SIGNOFF ?= signoff
CONFIG := signoff/cutsail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
JOBS ?= $(shell nproc)
ALL_CORNERS := $(CORNERS),ss_hot_passives_low,ff_cold_passives_high

.PHONY: all sim test unit signoff angle wake times crossings mismatch layout layout-png clean

all: sim

# main job: wake-up and gain at tt
sim: layout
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

test: unit layout signoff

# conduction angle at the P1dB drive, both modes, every corner, extracted core
angle: layout
	$(SIGNOFF) sim $(CONFIG) angle --corner $(ALL_CORNERS) -j $(JOBS) --out build/angle
	tclsh scripts/angle_record.tcl build/angle $(ALL_CORNERS) > build/angle.md
	mv build/angle.md doc/angle.md
	@cat doc/angle.md

# func's 550 ns read against a 1.5 us run, at the slow corners
wake: layout
	$(SIGNOFF) sim $(CONFIG) func wake --corner ss_cold,ss_hot --out build/wake
	tclsh scripts/wake_record.tcl build/wake ss_cold,ss_hot > doc/wake.md
	@cat doc/wake.md

# each bench's run time at tt, from the run folders of the last signoff run
times:
	tclsh scripts/run_times.tcl build/signoff/cutsail/spec tt

# Crossings: each block's shortest bench once at every crossing, extracted core.
# A crossing is CORNER@VDD, or a corner alone at its own supply. signoff sim
# exits 1 on a missed row as well as on a failed run, so its status is
# ignored here and the record fails instead when any figure was not made.
# A record with failures is kept, one that could not be written at all
# leaves doc/crossings.md as it was.
CROSSINGS := ss_cold@1.98 ss_hot@1.98 ff_cold@1.62 ff_hot@1.62 tt@1.62 tt@1.98 \
	ss_hot_passives_low ff_cold_passives_high

crossings: layout
	@rm -rf build/crossings; \
	for crossing in $(CROSSINGS); do \
		options="--corner $${crossing%@*}"; \
		case $$crossing in *@*) options="$$options --at vdd=$${crossing#*@}";; esac; \
		command="$(SIGNOFF) sim $(CONFIG) gain lin sparam idle $$options -j $(JOBS) --out build/crossings/$$crossing"; \
		echo "$$command"; $$command; \
	done; \
	tclsh scripts/crossings_record.tcl build/crossings signoff/cutsail.limits.toml $(CROSSINGS) > build/crossings.md; \
	status=$$?; \
	if [ -s build/crossings.md ]; then mv build/crossings.md doc/crossings.md; cat doc/crossings.md; fi; \
	exit $$status

# Mismatch at tt, seeds 1 to MISMATCH_SAMPLES, h2 and gain. As above, the
# record and not signoff's status decides.
MISMATCH_SAMPLES := 200

mismatch:
	@rm -rf build/mismatch; \
	command="$(SIGNOFF) sim $(CONFIG) h2 gain --schematic --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch"; \
	echo "$$command"; $$command; \
	tclsh scripts/mismatch_record.tcl build/mismatch $(MISMATCH_SAMPLES) signoff/cutsail.limits.toml > build/mismatch.md; \
	status=$$?; \
	if [ -s build/mismatch.md ]; then mv build/mismatch.md doc/mismatch.md; cat doc/mismatch.md; fi; \
	exit $$status

# cutsail_core's GDS from the Magic script, and the picture of it in doc/
LAYOUT_GDS := build/layout/cutsail_core.gds
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk

layout:
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cutsail_core.tcl < /dev/null
	test -s $(LAYOUT_GDS)

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(LAYOUT_GDS) doc/layout.png

clean:
	rm -rf build
