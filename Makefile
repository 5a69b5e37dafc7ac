DESIGN := designs/preamp.toml
SULGM := build/target/release/sulgm
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# Relative, so that a copy of the project builds into its own folder.
export CARGO_TARGET_DIR := build/target

LIMITS := signoff/preamp.limits.toml
FIXED_PARTS := designs/fixed_parts.toml
SIZED := build/design/preamp.toml

# A Python with the klayout module.
PYTHON_EXE ?= python3

.PHONY: all views tables predict design checks klayout-lvs test test-example test-corner signoff crossings pictures bench clean

all: views

# VIEWS
NETLISTS := build/spice/preamp.spice build/spice/preamp_opamp.spice build/spice/preamp_pair.spice build/spice/preamp_caps.spice \
    build/spice/preamp_pseudo.spice

LVS_CELLS := preamp_caps preamp_pair preamp_opamp preamp_pseudo preamp
LVS_NETLISTS := $(patsubst %,build/lvs/%.cir,$(LVS_CELLS))
LAYOUTS := build/gds/preamp_caps.gds build/lef/preamp_caps.lef build/gds/preamp_pair.gds build/lef/preamp_pair.lef \
    build/gds/preamp_opamp.gds build/lef/preamp_opamp.lef build/gds/preamp_pseudo.gds build/lef/preamp_pseudo.lef \
    build/gds/preamp.gds build/lef/preamp.lef

views: $(NETLISTS) $(LVS_NETLISTS) $(LAYOUTS)

$(SULGM): $(SOURCES)
	cargo build --release --locked
	touch $@

$(NETLISTS) $(LVS_NETLISTS) &: $(SULGM) $(DESIGN)
	$(SULGM) netlist --design $(DESIGN) --out build/spice --lvs build/lvs

$(LAYOUTS) &: $(SULGM) $(DESIGN)
	$(SULGM) layout --design $(DESIGN) --gds build/gds --lef build/lef

# DEVICE TABLES
# The corners come from the limits file, so a stamp stands for the set of tables.
tables: build/tables/built

build/tables/built: $(SULGM) $(LIMITS)
	rm -f $@
	$(SULGM) tables --limits $(LIMITS) --out build/tables
	touch $@

# SIZING
# sulgm size writes the sized design under build, where signoff compares it with the committed
# file. make design puts it in place of the committed one.
$(SIZED): $(SULGM) build/tables/built $(LIMITS) $(FIXED_PARTS)
	$(SULGM) size --limits $(LIMITS) --tables build/tables --fixed $(FIXED_PARTS) --out $@ --runs build/size

design: $(SIZED)
	cp $(SIZED) $(DESIGN)

# PREDICTIONS
predict: tables
	$(SULGM) predict --design $(DESIGN) --limits $(LIMITS) --tables build/tables

# LAYOUT CHECKS
# The oxide check refuses a cell without Activ, since it has nothing to judge there. make checks
# runs it on the cells of NO_DEVICE_CELLS all the same and wants that refusal, so that a cell
# which gains devices fails here until it leaves the list.
NO_DEVICE_CELLS := preamp_caps
NO_DEVICE_LAYOUTS := $(patsubst %,build/gds/%.gds,$(NO_DEVICE_CELLS))
DEVICE_LAYOUTS := $(filter-out $(NO_DEVICE_LAYOUTS),$(filter %.gds,$(LAYOUTS)))

checks: views
	$(SULGM) rings build/gds/preamp_caps.gds --design $(DESIGN)
	$(SULGM) rings build/gds/preamp_pair.gds --design $(DESIGN)
	$(SULGM) cuts build/gds/preamp_caps.gds
	$(SULGM) cuts build/gds/preamp_pair.gds --layers Cont,Via1,Via2,Via3
	$(SULGM) rings build/gds/preamp_opamp.gds --design $(DESIGN)
	$(SULGM) cuts build/gds/preamp_opamp.gds --layers Cont,Via1,Via2,Via3,Via4,TopVia1,Vmim
	$(SULGM) rings build/gds/preamp_pseudo.gds --design $(DESIGN)
	$(SULGM) cuts build/gds/preamp_pseudo.gds --layers Cont,Via1,Via2
	$(SULGM) rings build/gds/preamp.gds --design $(DESIGN)
	$(SULGM) cuts build/gds/preamp.gds --layers Cont,Via1,Via2,Via3,Via4,TopVia1,TopVia2,Vmim
	$(SULGM) oxide $(DEVICE_LAYOUTS)
	mkdir -p build/checks
	for gds in $(NO_DEVICE_LAYOUTS); do \
	    cell=$$(basename $$gds .gds); \
	    if $(SULGM) oxide $$gds >build/checks/oxide_$$cell.txt 2>&1; then \
	        echo "checks: $$cell holds Activ and passes the oxide check, so take it off NO_DEVICE_CELLS" >&2; exit 1; \
	    fi; \
	    grep -q "$$cell holds no Activ" build/checks/oxide_$$cell.txt || { cat build/checks/oxide_$$cell.txt; exit 1; }; \
	    echo "oxide: $$cell not judged, since it holds no Activ"; \
	done

# KIT KLAYOUT LVS
# The kit's deck compares each cell that has a layout with its LVS netlist, each in a run folder of its own.
PDK_ROOT ?= /opt/pdk
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

klayout-lvs: views
	status=0; \
	for netlist in build/lvs/*.cir; do \
	    case " $(LVS_CELLS) " in *" $$(basename $$netlist .cir) "*) ;; \
	        *) echo "klayout-lvs: $$netlist belongs to no cell of LVS_CELLS" >&2; status=2 ;; esac; \
	done; \
	for cell in $(LVS_CELLS); do \
	    $(PYTHON_EXE) scripts/klayout_lvs.py --deck $(KIT_LVS) --cell $$cell --layout build/gds/$$cell.gds \
	        --netlist build/lvs/$$cell.cir --run build/klayout_lvs/$$cell || status=1; \
	done; \
	exit $$status

# TESTS
test:
	cargo test --release --locked

test-example:
	cargo test --release --locked --test worked_example

test-corner:
	cargo test --release --locked --lib worst_corner

# SIGNOFF
signoff: views
	signoff run signoff/preamp.toml

# CROSSINGS
# Outside CI: every bench on the schematic at the crossings of the operating ranges, once.
CROSSINGS := doc/studies/crossings/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
BENCHES := op ac noise loop settle

crossings: views
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(BENCHES); do \
	        signoff sim $(CROSSINGS) $$bench --schematic --samples 0 --corner $$corner >build/crossings/$$bench.$$corner.txt 2>&1 || exit 1; \
	    done; \
	done
	cat build/crossings/*.txt

# PICTURES
# Outside CI: the committed pictures of doc/input_pair.md, doc/opamp_layout.md, doc/pseudo_layout.md and
# doc/block.md, drawn from their GDS by KLayout.
pictures: doc/pictures/preamp_pair.png doc/pictures/preamp_opamp.png doc/pictures/preamp_pseudo.png \
    doc/pictures/preamp_pseudo_west.png doc/pictures/preamp.png

doc/pictures/preamp.png: build/gds/preamp.gds doc/pictures/draw_cell.py
	$(PYTHON_EXE) doc/pictures/draw_cell.py build/gds/preamp.gds $@ --width 1400

doc/pictures/preamp_pair.png: build/gds/preamp_pair.gds doc/pictures/draw_cell.py
	$(PYTHON_EXE) doc/pictures/draw_cell.py build/gds/preamp_pair.gds $@ --width 600

doc/pictures/preamp_opamp.png: build/gds/preamp_opamp.gds doc/pictures/draw_cell.py
	$(PYTHON_EXE) doc/pictures/draw_cell.py build/gds/preamp_opamp.gds $@ --width 1000

doc/pictures/preamp_pseudo.png: build/gds/preamp_pseudo.gds doc/pictures/draw_cell.py
	$(PYTHON_EXE) doc/pictures/draw_cell.py build/gds/preamp_pseudo.gds $@ --width 2000

# The west end of the same cell, MP1 and the switch, at a scale that shows the devices.
doc/pictures/preamp_pseudo_west.png: build/gds/preamp_pseudo.gds doc/pictures/draw_cell.py
	$(PYTHON_EXE) doc/pictures/draw_cell.py build/gds/preamp_pseudo.gds $@ --width 1000 --span 0 16

# BENCHMARK
# Outside CI: the wall time of sulgm size, which prints its points and its ngspice runs.
bench: $(SULGM) build/tables/built
	mkdir -p build/bench
	bash -c 'time $(SULGM) size --limits $(LIMITS) --tables build/tables --fixed $(FIXED_PARTS) --out build/bench/preamp.toml --runs build/bench/runs' 2>&1 | tee build/bench/size.txt

clean:
	rm -rf build/spice build/lvs build/klayout_lvs build/checks build/gds build/lef build/tables build/tests build/design build/size build/bench
