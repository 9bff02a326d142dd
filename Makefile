# tittle-ram: make targets. `make` runs the main job, `make test` what CI runs.
CONFIG  := signoff/tittle_ram.toml
PYTHON  ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
BENCH   ?= array_rw
CORNER  ?= tt
DECKS   := benches/array_rw.sp benches/read_timing.sp benches/read_mc.sp benches/half_select.sp \
           benches/wake.sp benches/standby.sp benches/read_energy.sp

.PHONY: all main test pytest signoff colslice layout plot sim decks crossings cost model flow setup clean

# the main job: the whole array, checkerboard and inverse, both settings, at typical
all: main
main: setup layout
	signoff sim $(CONFIG) array_rw --corner tt --at pattern=0,1 --at speed=0,1 \
	    --at vdd=1.8 --at vdda=1.8 --at temp=25 --samples 0

# what CI runs: the measurement tests, then the whole sign-off
test: setup pytest colslice signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

# the drawn column slice (build/gds/tr_colslice.gds; klayout.db), its own sign-off, its picture
layout:
	$(KLAYOUT_PY) layout/tr_colslice.py

colslice: layout
	signoff run signoff/colslice.toml

plot: layout
	$(KLAYOUT_PY) layout/plot_colslice.py

# one bench at one corner while designing: make sim BENCH=read_timing CORNER=ss_hot
sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the macro-level decks and ctrl_timer's sources are generated from their cycle lists; the
# generated files are committed, and this target checks that they are current
decks:
	$(PYTHON) benches/gen/macro_benches.py
	$(PYTHON) benches/gen/ctrl_timer_stim.py
	git diff --exit-code -- $(DECKS) benches/inc benches/blocks/inc

# each block's shortest bench at the crossings of the ranges (outside CI; doc/design_review.rst)
crossings: setup layout
	bash tools/crossings.sh | tee build/crossings.txt

# core-minutes and peak memory of each bench of the last whole sign-off
cost:
	$(PYTHON) tools/cost_table.py build/signoff/tittle_ram

# the March C- engine through the stock flow on sky130hd, timed at its slow and fast corners
flow:
	bash flow/run.sh

# model/delays.svh for users: model_match's stage delays at the five corners, both settings
model: setup layout
	signoff sim $(CONFIG) model_match --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --at speed=0,1 \
	    -j $(or $(CORES),2) --out build/model
	$(PYTHON) benches/model_match.py --collect build/model/spec/model_match

# installs what the targets use on a fresh machine of this kind
setup:
	@bash tools/setup.sh

clean:
	rm -rf build
