# tittle-ram: make targets. `make` runs the main job, `make test` what CI runs.
CONFIG  := signoff/tittle_ram.toml
PYTHON  ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
BENCH   ?= array_rw
CORNER  ?= tt
DECKS   := benches/array_rw.sp benches/read_timing.sp benches/read_mc.sp benches/half_select.sp \
           benches/wake.sp benches/standby.sp benches/read_energy.sp

.PHONY: all main test pytest signoff colslice layout plot plots sim decks crossings cost model flow \
        setup clean array-extracted mc-long caphigh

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
decks: layout
	signoff extract signoff/colslice.toml tr_colslice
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
# rows fail on a stale table: --collect takes the stages that every run printed, and fails on a missing one
model: setup layout
	-signoff sim $(CONFIG) model_match --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --at speed=0,1 \
	    -j $(or $(CORES),2) --out build/model
	$(PYTHON) benches/model_match.py --collect build/model/spec/model_match

# read_timing's rows at ss_hot on the slice's extraction with every wiring capacitor x CAP_HIGH:
# signoff's extraction stays nominal at every corner (signoff/pending, row caphigh). 1.19 is the
# kit's sw_fox_cap at its cap-high corner (1 + 0.19 corner_factor: four sigma of its 0.0475
# spread). Not taken: sw_li_cap, 2.55 there, against a spread of 10 %.
CAP_HIGH := 1.19
CH_OUT   := build/caphigh
caphigh: setup layout
	@mkdir -p $(CH_OUT)
	signoff extract signoff/colslice.toml tr_colslice
	$(PYTHON) tools/caphigh.py --factor $(CAP_HIGH) build/extracted/tr_colslice.spice \
	    $(CH_OUT)/tr_colslice.spice $(CH_OUT)/tittle_ram.toml
	rm -rf $(CH_OUT)/run
	signoff sim $(CH_OUT)/tittle_ram.toml read_timing --corner ss_hot --samples 0 \
	    -j 2 --out $(CH_OUT)/run

# installs what the targets use on a fresh machine of this kind
setup:
	@bash tools/setup.sh

clean:
	rm -rf build

# ---- long runs, outside CI (doc/long_runs.md; tools/long_runs.py tables them) ----
# Groups run one after another, each on CORES cores; `make -j4 array-extracted CORES=1` runs
# four groups at once instead. Keep make's jobs times CORES at or under the cores to spare.
CORES    ?= 4
PART     ?= all
PATTERNS ?= 0,1,2
comma    := ,

# array_rw on the extracted slice: a group is one point and one setting, its patterns swept
# points: the corners, and the crossings of tools/crossings.sh (corner, then settings)
AX_OUT := build/array_extracted
# every point spells out vdd, vdda and temp: a row with settings of its own (bit_errors_1v45)
# would otherwise add its points to the group
ax_tt          := tt --at vdd=1.8 --at vdda=1.8 --at temp=25
ax_ss_hot      := ss_hot --at vdd=1.62 --at vdda=1.62 --at temp=125
ax_ff_hot      := ff_hot --at vdd=1.98 --at vdda=1.98 --at temp=125
ax_sf_cold     := sf_cold --at vdd=1.62 --at vdda=1.62 --at temp=-40
ax_fs_hot      := fs_hot --at vdd=1.62 --at vdda=1.62 --at temp=125
ax_ss_m40_1v62 := ss_hot --at vdd=1.62 --at vdda=1.62 --at temp=-40
ax_ff_m40_1v98 := ff_hot --at vdd=1.98 --at vdda=1.98 --at temp=-40
ax_ff_125_1v62 := ff_hot --at vdd=1.62 --at vdda=1.62 --at temp=125
ax_ss_0_1v45   := ss_hot --at vdd=1.45 --at vdda=1.45 --at temp=0
ax_ss_70_1v45  := ss_hot --at vdd=1.45 --at vdda=1.45 --at temp=70
AX_CORNER_GROUPS := $(foreach c,tt ss_hot ff_hot sf_cold fs_hot,$(c).safe $(c).fast)
# SAFE only at 1.45 V: FAST is not specified below 1.62 V
AX_CROSS_GROUPS  := $(foreach x,ss_m40_1v62 ff_m40_1v98 ff_125_1v62,$(x).safe $(x).fast) \
                    ss_0_1v45.safe ss_70_1v45.safe
GROUPS ?= $(if $(filter corners,$(PART)),$(AX_CORNER_GROUPS), \
          $(if $(filter crossings,$(PART)),$(AX_CROSS_GROUPS),$(AX_CROSS_GROUPS) $(AX_CORNER_GROUPS)))

array-extracted: $(addprefix ax/,$(GROUPS))

# out folder: point-setting-pPATTERNS; the .run file beside it names the commit, date, cores
# and exit code. A group that fails stops make: add -k to run the rest.
ax_dir = $(AX_OUT)/$(subst .,-,$*)-p$(subst $(comma),,$(PATTERNS))
ax/%: setup build/gds/tr_colslice.gds
	@mkdir -p $(AX_OUT); \
	echo "commit=$$(git rev-parse --short HEAD) start=$$(date -u +%FT%TZ) cores=$(CORES)" >$(ax_dir).run; \
	signoff sim $(CONFIG) array_rw --corner $(ax_$(basename $*)) \
	    --at speed=$(if $(filter .fast,$(suffix $*)),1,0) --at pattern=$(PATTERNS) \
	    --samples 0 --out $(ax_dir) -j $(CORES) >$(ax_dir).log 2>&1; rc=$$?; \
	echo "end=$$(date -u +%FT%TZ) rc=$$rc" >>$(ax_dir).run; \
	echo "$(ax_dir): $$(tail -n 1 $(ax_dir).log)"; exit $$rc

build/gds/tr_colslice.gds: layout/tr_colslice.py
	$(KLAYOUT_PY) layout/tr_colslice.py

# mismatch samples at the five corners: the cell (snm, write_margin) and the SA (sa_offset)
MC_OUT     := build/mc_long
MC_SAMPLES ?= 1000
MC_CORNERS ?= tt,ss_hot,ff_hot,sf_cold,fs_hot
# another draw (signoff's --seed) goes to its own out folder, PART-seedN
MC_SEED    ?=
mc_dir = $(MC_OUT)/$*$(if $(MC_SEED),-seed$(MC_SEED))
mc_cell := snm write_margin
mc_sa   := sa_offset
MC_PARTS := $(if $(filter cell sa,$(PART)),$(PART),cell sa)

mc-long: $(addprefix mc/,$(MC_PARTS))

mc/%: setup
	@mkdir -p $(MC_OUT); \
	echo "commit=$$(git rev-parse --short HEAD) start=$$(date -u +%FT%TZ) cores=$(CORES)" >$(mc_dir).run; \
	signoff sim $(CONFIG) $(mc_$*) --corner $(MC_CORNERS) --samples $(MC_SAMPLES) \
	    $(if $(MC_SEED),--seed $(MC_SEED)) --out $(mc_dir) -j $(CORES) >$(mc_dir).log 2>&1; rc=$$?; \
	echo "end=$$(date -u +%FT%TZ) rc=$$rc" >>$(mc_dir).run; \
	echo "$(mc_dir): $$(tail -n 1 $(mc_dir).log)"; exit $$rc

# the datasheet's plots (doc/*.png): the butterfly of a nominal snm run at tt, and reads and
# access times from a sign-off report (the plots rerun its read_timing deck at ss_hot once a setting)
REPORT ?= build/signoff/tittle_ram/report.json
plots: setup
	@mkdir -p build/plots
	test -d build/plots/snm_tt/spec/snm || signoff sim $(CONFIG) snm --corner tt --samples 0 \
	    --out build/plots/snm_tt >build/plots_snm_tt.log 2>&1
	$(PYTHON) tools/plots.py --report $(REPORT)
	$(PYTHON) tools/datasheet_tables.py $(REPORT)
