CONFIG := signoff/efuse_read.toml
CORNER ?= tt
PYTHON ?= python3
COUNT ?= 8
SIZE_JOBS ?= 3
JOBS ?= 4
BENCHES := read checkerboard access first_read fuse_voltage standby trip_normal trip_low trip_high offset preamp_gain column_bbm row_scan model

.PHONY: setup generate $(BENCHES) signoff size size-layout test check layout rtl crossings margin-high-crossings noise plots layout-plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# GENERATED NETLIST AND BENCH STIMULI
generate:
	$(PYTHON) scripts/make_fuse_array.py
	$(PYTHON) scripts/write_stimuli.py

# ONE BENCH AT ONE CORNER, e.g. make read CORNER=ss_cold
$(BENCHES): layout rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# WHOLE SIGN-OFF OF EVERY CONFIGURATION
signoff: layout rtl
	for config in $$(ls signoff/*.toml | grep -v limits); do signoff run $$config || exit 1; done

# SCHEMATIC STAGE OF THE SIZER
size:
	$(PYTHON) sizing/size.py --first 5 --rounds 1 --per-round 4 --jobs $(SIZE_JOBS)

# LAYOUT STAGE OF THE SIZER, THE BEST SCHEMATIC CANDIDATES DRAWN AND EXTRACTED, e.g. make size-layout COUNT=3
size-layout:
	$(PYTHON) sizing/size_layout.py --count $(COUNT) --seed 1 --jobs $(SIZE_JOBS)

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

# EACH BLOCK DRAWN BY ITS OWN SCRIPT IN layout/, THEN EXTRACTED BY signoff extract (ITS OWN CONFIGURATION)
# WITH ITS FINGERS MERGED INTO MULTI-FINGER DEVICES, THE NETLISTS THAT signoff/efuse_read.toml SIMULATES;
# THEN THE WHOLE MACRO AND ITS LEF FROM THE LEAF LAYOUTS (signoff/efuse_macro.toml)
DRAWN := bias_mirror ref_select preamp sense_latch fuse_array row_driver read_control column_mux
layout:
	for cell in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl || exit 1; \
	done
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell --out build/extract_log/$$cell --to build/extracted || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	rm -f build/layout/efuse_read.gds build/layout/efuse_read.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/efuse_read.tcl
	test -s build/layout/efuse_read.gds && test -s build/layout/efuse_read.lef

# SEQUENCER AND TESTER PROGRAM FOR THE TRANSISTOR ROW SCAN, LOADED BY d_cosim
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -I bench -o build/rtl/row_scan.vvp -s row_scan_tester bench/row_scan_tester.sv rtl/efuse_scan.sv

# ONE RUN OF EACH SHORT BENCH AT THE CROSSING CORNERS, TABLE IN build/crossings/table.md
crossings: layout
	$(PYTHON) crossings/run.py

# MARGIN-HIGH TRIP, 40 SAMPLES, AT EVERY CROSSING OF THE CROSSINGS RECORD
# (each row's at variants, 125 C among them, run at each crossing too); figures in build/margin_high_crossings/spec/table.md
margin-high-crossings: layout
	signoff sim crossings/efuse_read.toml trip_high --corner ss_res_low,fs_res_low,ss_cold_high_vdd,ff_hot_low_vdd,ff_res_high,ss_res_high_hot --samples 40 -j $(JOBS) --out build/margin_high_crossings

# NOISE OF THE PREAMP AND LATCH AND THE POLY REFERENCE'S THERMAL NOISE, AT EVERY CORNER
# The noise decks select ngspice's default solver themselves, because .noise does not run under KLU.
PLOTS := build/plots
PLOT_CONFIG := doc/plots.toml
DESIGN_FILES := ip layout bench doc/plots.toml scripts/merge_fingers.py
noise:
	mkdir -p $(PLOTS)
	{ git rev-parse --short HEAD && git status --porcelain -- $(DESIGN_FILES); } > $(PLOTS)/design.txt
	signoff sim $(PLOT_CONFIG) preamp_noise poly_noise --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2 --out $(PLOTS)/noise

# DATASHEET PLOTS IN doc/plots FROM FRESH RUNS ON THE EXTRACTED CORE (make layout first)
# Access time is not simulated here: it comes from the values.csv of a whole sign-off run, which
# must be named, e.g. make plots ACCESS_VALUES=../ci/build/signoff/efuse_read/spec/values.csv
# ACCESS_RUN="CI run of commit d169b6b, extracted core"
ACCESS_VALUES ?= build/signoff/efuse_read/spec/values.csv
ACCESS_RUN ?= $(error name the run behind $(ACCESS_VALUES) in ACCESS_RUN)
plots: noise
	signoff sim $(CONFIG) trip_normal trip_low trip_high --corner tt --at temp=-40,0,27,85,125 --samples 0 -j 2 --out $(PLOTS)/trip_temperature
	signoff sim $(CONFIG) trip_high trip_low --corner fs_cold --at temp=-40 --samples 40 -j 2 --out $(PLOTS)/trip_spread
	signoff sim $(PLOT_CONFIG) preamp_transfer --corner tt,ff_hot -j 2 --out $(PLOTS)/transfer
	$(PYTHON) scripts/plot_datasheet.py --runs $(PLOTS) --access-values $(ACCESS_VALUES) --access-run "$(ACCESS_RUN)" --out doc/plots

# LAYOUT PICTURES IN doc/layout FROM build/layout
layout-plots:
	klayout -zz -r scripts/plot_layouts.py
