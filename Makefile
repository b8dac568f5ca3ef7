# ------------------------------------------------------------------
# Makefile  Build, test and sign-off of Drivane
# ------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all layout test signoff records record-transfer record-mismatch record-trim record-jitter record-power plots clean

all: $(BUILD)/tdc_ctrl_cosim.so layout

# Control logic for d_cosim, through Verilator (vlnggen writes into the
# folder it runs in, named after its first .v file)
$(BUILD)/tdc_ctrl_cosim.so: tb/tdc_ctrl_cosim.v rtl/tdc_ctrl.sv
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen ../../tb/tdc_ctrl_cosim.v ../../rtl/tdc_ctrl.sv > vlnggen.log 2>&1
	grep -q 'VL_DATA(64,pins_in,32,0)' $(BUILD)/cosim/tdc_ctrl_cosim_obj_dir/inputs.h
	cp $(BUILD)/cosim/tdc_ctrl_cosim.so $@

$(BUILD)/tdc_ctrl_tb.vvp: tb/tdc_ctrl_tb.sv rtl/tdc_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------
# Own tests
# ------------------------------------------------------------------

test: all $(BUILD)/tdc_ctrl_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n $(BUILD)/tdc_ctrl_tb.vvp | tee $(BUILD)/tdc_ctrl_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/tdc_ctrl_tb.log

# ------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------
# Each GDS depends on the schematics that its script reads, so that a
# patched schematic (a planted fault) redraws the block.

MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := tdc_grid tdc_bias tdc_line_start tdc_line_stop tdc_arm tdc_core
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

# $(1) is the cell, $(2) its script; the script finds the cell in CELL
define draw
mkdir -p $(BUILD)/layout
rm -f $@
CELL=$(1) $(MAGIC) $(2) < /dev/null > $(BUILD)/layout/$(1).log 2>&1
test -s $@
endef

layout: $(LAYOUT_GDS)

$(BUILD)/layout/tdc_grid.gds: layout/tdc_grid.tcl layout/draw.tcl spice/tdc_grid.spice spice/tdc_arbiter.spice
	$(call draw,tdc_grid,layout/tdc_grid.tcl)

$(BUILD)/layout/tdc_line_%.gds: layout/tdc_line.tcl layout/draw.tcl spice/tdc_line_start.spice spice/tdc_line_stop.spice
	$(call draw,tdc_line_$*,layout/tdc_line.tcl)

$(BUILD)/layout/tdc_arm.gds: layout/tdc_arm.tcl layout/draw.tcl spice/tdc_arm.spice
	$(call draw,tdc_arm,layout/tdc_arm.tcl)

$(BUILD)/layout/tdc_bias.gds: layout/tdc_bias.tcl layout/draw.tcl spice/tdc_bias.spice
	$(call draw,tdc_bias,layout/tdc_bias.tcl)

CORE_PARTS := tdc_grid tdc_line_start tdc_line_stop tdc_arm tdc_bias

$(BUILD)/layout/tdc_core.gds: layout/tdc_core.tcl layout/draw.tcl spice/tdc_core.spice $(CORE_PARTS:%=$(BUILD)/layout/%.gds)
	$(call draw,tdc_core,layout/tdc_core.tcl)

# ------------------------------------------------------------------
# Sign-off, every configuration
# ------------------------------------------------------------------
# The configurations run side by side, so that the small drawn blocks
# fill the cores that the long conversion benches leave idle. Each
# run's output is printed whole once it ends. The runs must not inherit
# this make's job server, because the OpenROAD flow's own make then
# runs its steps out of order. A configuration that ends
# in FAIL or ERROR exits non-zero; OPEN and PASS exit zero.

SIGNOFF_JOBS ?= 4

signoff: all
	$(MAKE) --no-print-directory -k -j $(SIGNOFF_JOBS) $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@mkdir -p $(BUILD)/signoff-logs
	@status=0; env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml > $(BUILD)/signoff-logs/$*.log 2>&1 || status=$$?; \
	echo "== signoff run signoff/$*.toml"; cat $(BUILD)/signoff-logs/$*.log; exit $$status

# ------------------------------------------------------------------
# Long records on the model, outside CI
# ------------------------------------------------------------------
# Run folders go under build/records, and the datasheet's plots and
# record tables are made from them and from a sign-off run's values.

RECORDS        := $(BUILD)/records
RECORDS_CONFIG := signoff/records/drivane_records.toml
SIGNOFF_VALUES ?= $(BUILD)/signoff/drivane/spec/values.csv
RUN            ?= unnamed run

records: record-transfer record-mismatch record-trim record-jitter record-power

record-transfer: all
	signoff sim $(RECORDS_CONFIG) model_record --out $(RECORDS)/transfer

record-mismatch: all
	signoff sim $(RECORDS_CONFIG) model_mismatch --out $(RECORDS)/mismatch

record-trim: all
	signoff sim $(RECORDS_CONFIG) trim_record --out $(RECORDS)/trim

record-jitter: all
	signoff sim $(RECORDS_CONFIG) jitter --out $(RECORDS)/jitter

record-power: all
	signoff sim $(RECORDS_CONFIG) power --corner tt --out $(RECORDS)/power

plots:
	$(PYTHON) doc/plot_datasheet.py $(SIGNOFF_VALUES) $(RECORDS) doc --run "$(RUN)"

clean:
	rm -rf $(BUILD)
