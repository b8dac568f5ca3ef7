# ------------------------------------------------------------------
# config.mk  OpenROAD flow settings of tdc_ctrl on sky130hd
# ------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = tdc_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tdc_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export DRIVANE_ROOT       = $(PROJECT_ROOT)
export SYNTH_HDL_FRONTEND = slang

# The flow would scrape the period from the SDC's text, which holds a
# variable in ns, so ABC is given it here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Encoder gates
# Gates with three PMOS or four NMOS in series, and two-stage gates, are
# left out. At the slow corner one or4 took 1.1 ns of the 1.5 ns B_enc,
# and resizing does not recover such gates.
SERIES_PMOS = nor3 nor3b or3 or3b nor4 nor4b nor4bb or4 or4b or4bb \
              a211o a211oi a2111o a2111oi a311o a311oi a221o a221oi a222oi \
              o31a o31ai o32a o32ai o41a o41ai o311a o311ai
SERIES_NMOS = nand4 nand4b nand4bb and4 and4b and4bb a41o a41oi o2111a o2111ai
TWO_STAGE   = a21o a22o a31o a32o o21a o22a o211a o221a a21bo o21ba \
              a2bb2o o2bb2a and2 and2b and3 and3b or2 or2b maj3

export DONT_USE_CELLS = $(foreach gate,$(SERIES_PMOS) $(SERIES_NMOS) $(TWO_STAGE),sky130_fd_sc_hd__$(gate)_*)

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 20

# Ports
# Port buffers would take about 0.5 ns of B_enc at the slow corner. q
# comes from the arbiters' own output buffers, and code and neg drive the
# column.
export DONT_BUFFER_PORTS = 1

# Repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.05
