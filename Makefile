# ------------------------------------------------------------------
# Makefile  Build, test and sign-off of Drivane
# ------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all layout test signoff records record-transfer record-mismatch record-trim record-jitter plots clean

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
# Drawn arbiter grid
# ------------------------------------------------------------------

LAYOUT_GDS := $(BUILD)/layout/tdc_grid.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/tdc_grid.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tdc_grid.tcl < /dev/null > $(BUILD)/layout/tdc_grid.log 2>&1
	test -s $@

# ------------------------------------------------------------------
# Sign-off, every configuration
# ------------------------------------------------------------------
# A configuration that ends in FAIL or ERROR exits non-zero; OPEN and
# PASS exit zero.

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# Long records on the model, outside CI
# ------------------------------------------------------------------
# Run folders go under build/records, and the datasheet's plots and
# record tables are made from them and from a sign-off run's values.

RECORDS        := $(BUILD)/records
RECORDS_CONFIG := signoff/records/drivane_records.toml
SIGNOFF_VALUES ?= $(BUILD)/signoff/drivane/spec/values.csv
RUN            ?= unnamed run

records: record-transfer record-mismatch record-trim record-jitter

record-transfer: all
	signoff sim $(RECORDS_CONFIG) model_record --out $(RECORDS)/transfer

record-mismatch: all
	signoff sim $(RECORDS_CONFIG) model_mismatch --out $(RECORDS)/mismatch

record-trim: all
	signoff sim $(RECORDS_CONFIG) trim_record --out $(RECORDS)/trim

record-jitter: all
	signoff sim $(RECORDS_CONFIG) jitter --out $(RECORDS)/jitter

plots:
	$(PYTHON) doc/plot_datasheet.py $(SIGNOFF_VALUES) $(RECORDS) doc --run "$(RUN)"

clean:
	rm -rf $(BUILD)
