# =====================================================================================================
# Makefile: Radtank build, benches, layout and flow targets
# =====================================================================================================
# netlists: each leaf's SPICE netlist from its schematic, into build/
SHELL    := /bin/bash
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: netlists layers signoff check loop swaps sweeps crossings benches model logic flow flow-png seeds layout pex layout-png clean
netlists: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }

# The drawn divider core: Magic runs layout/ilfd_core.tcl with the kit's technology; EXTBlock,
# which Magic's technology lacks, is then drawn over the rppd resistors.
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/ilfd_core.gds

build/layout/ilfd_core.gds: layout/ilfd_core.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=$(CURDIR)/build/layout/ilfd_core_magic.gds $(MAGIC) $(CURDIR)/layout/ilfd_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/ilfd_core_magic.gds || { echo "Magic wrote no GDS; see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/ilfd_core_magic.gds $@

# The simulated netlist of the drawn core: Magic's extraction as signoff writes it (pex set empty, so
# signoff extracts the GDS itself), with each device's fingers merged into one instance.
pex: build/layout/ilfd_core_pex.spice

build/layout/ilfd_core_pex.spice: build/layout/ilfd_core.gds build/ilfd_core.spice scripts/pex_merge.py
	rm -rf build/layout/magic
	signoff extract signoff/ilfd_core.toml ilfd_core -D pex= --to build/layout/magic
	python3 -m scripts.pex_merge build/layout/magic/ilfd_core.spice $@

# The layout's picture for the datasheet (doc/layout_ilfd_core.png).
layout-png: build/layout/ilfd_core.gds
	$(PYTHON_EXE) -m scripts.layout_png build/layout/ilfd_core.gds doc/layout_ilfd_core.png

# Every configuration in signoff/ (the locked limits files are included by them, not run alone).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The layers (Radtank design review, T14): model/ holds the loop model's equations and imports nothing
# from benches/, which holds the benches, the fit and the model bench that run them. Every model module
# must import with benches/ unimportable, and no line of model/ may import it.
layers:
	@if grep -rn "from benches\|import benches" model/; then echo "layers: model/ imports benches/"; exit 1; fi
	@python3 -c "import sys, pkgutil, importlib; sys.modules['benches'] = None; [importlib.import_module('model.' + m.name) for m in pkgutil.iter_modules(['model'])]"

# The tests (CI's check): the layers, then signoff run, whole, on each configuration; then the pending
# list. The configurations run side by side (each in its own build/signoff/NAME, their logs apart and
# printed whole as each ends), so that the drawn divider's configuration no longer runs before
# radtank's and adds its two minutes to CI's wall time (Radtank CI times).
# signoff starts a configuration's bench runs in the order of its rows, its -j at once: radtank's
# loop_full (about 20 minutes, one ngspice run: CI's longest path) comes after the vco, ilfd, pfdcp and
# model runs, 27 in all. CI-26 to CI-31 ran signoff at -j 32 so that loop_full started at once, with
# each command bench running two ngspice at a time (RT_NPROC=2): up to about 46 processes on 8 cores,
# and 148.6 to 215.3 CPU-minutes on the same benches. One deck's own CPU on this machine (Radtank CI
# times, "Processes against cores") rises by about a fifth with 8 copies at once on 8 cores, and by
# about a third with 16: so each configuration runs one signoff run a core (-j nproc), and each
# command bench one ngspice at a time (RT_NPROC=1; loop_full takes two for its fit and pass A, being
# the longest path). loop_full raises its own priority (benches/loop.py).
SIGNOFF_JOBS := $(shell nproc)
check: export RT_NPROC = 1
check: layers netlists layout pex
	@rc=0; mkdir -p build/check; pids=""; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( start=$$(date +%s); signoff run -j $(SIGNOFF_JOBS) $$c > build/check/$$n.log 2>&1; r=$$?; \
	    echo "== $$c took $$(( $$(date +%s) - start )) s" >> build/check/$$n.log; exit $$r ) & \
	  pids="$$pids $$!:$$c"; \
	done; \
	for pc in $$pids; do \
	  c=$${pc#*:}; n=$$(basename $$c .toml); \
	  wait $${pc%%:*} || rc=1; \
	  echo "== signoff run $$c"; cat build/check/$$n.log; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc
signoff: check

# The main job: the loop at tt in the two-run form (run 1 and run 2), the whole transistor settle, the
# oscillator bench, and their plots. scripts/main_job.py runs every step whatever a row shows (each
# bench under scripts/progress.py, which shows ngspice's simulated time as it runs), then prints the
# rows met and missed; it exits non-zero at the end if a step failed or a row was missed.
LOOP_STEPS := loop@tt plot:settle_tt loop_full@tt plot:lock vco@tt plot:tuning
loop: netlists layout pex
	python3 -m scripts.main_job $(LOOP_STEPS)

# The block benches at tt, one after another (signoff sim: not a sign-off).
benches: netlists layout pex
	for b in vco ilfd pfdcp chain vwin bias; do signoff sim signoff/radtank.toml $$b --corner tt || exit 1; done

# The loop model at tt: block runs, fit, peaking, relock, spur, bandwidth and cold start.
model: netlists layout pex
	signoff sim signoff/radtank.toml model --corner tt

# The logic: its self-checking bench around the model, and the reset test.
logic:
	signoff sim signoff/radtank.toml logic --corner tt
	signoff sim signoff/radtank.toml reset --corner tt

# The logic through the kit's stock OpenROAD flow on ihp-sg13g2 (flow/run.sh, into build/flow/): the
# flow bench runs the flow and reads its reports. flow-png draws the routed logic for the datasheet
# from the last run's 6_final.gds (doc/flow_layout.png).
flow:
	signoff sim signoff/radtank.toml flow --corner tt

# The logic's power by mode from its own switching, on the flow's routed design (the flow bench runs
# it too, after the flow).
power:
	python3 -m benches.power

flow-png:
	$(PYTHON_EXE) -m scripts.flow_png build/flow/results/ihp-sg13g2/radtank_ctrl/base/6_final.gds doc/flow_layout.png

# The seed table (rtl/seed_table.svh, generated) from the fitted parameters of the three corners in
# tests/cases/params_*.json; those are written by hand with `python3 -m benches.fit --corner C --out ...`.
seeds:
	python3 -m scripts.seeds

# The swap sequence at tt (behavioural blocks swapped for transistors one group at a time); not in CI.
swaps: netlists
	python3 -m benches.swaps

sweeps: swaps

# The model bench at the crossings of process, temperature and supply (each corner at -40 and 125 C,
# 1.14 and 1.26 V), outside CI: relock, cold start, peaking and bandwidth at every point (Radtank
# design review, T12 and T16), then the hold bench at the same points, each whatever the other shows
# (a missed row fails the target at its end). Their tables:
# build/crossings/spec/table.md and build/crossings_hold/spec/table.md. One ngspice a run, six runs at
# once (46.4 CPU-minutes by the model runs' records and about 8 minutes wall on 8 cores at ba87f8e).
crossings: export RT_NPROC = 1
crossings: netlists layout pex
	@rc=0; \
	signoff sim signoff/radtank.toml model --corner tt,ss,ff --at temp=-40,125 --at vdd=1.14,1.26 -j 6 --out build/crossings || rc=1; \
	signoff sim signoff/radtank.toml hold --corner tt,ss,ff --at temp=-40,125 --at vdd=1.14,1.26 -j 6 --out build/crossings_hold || rc=1; \
	exit $$rc

clean:
	rm -rf build
