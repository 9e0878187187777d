SIELTO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sielto_logic
export DESIGN_NICKNAME = sielto_logic
export PLATFORM        = sky130hd

# package first, top last
export VERILOG_FILES = $(addprefix $(SIELTO_ROOT)/rtl/,sielto_trim_pkg.sv sielto_sync.sv sielto_band.sv \
  sielto_cal.sv sielto_lockdet.sv sielto_refwatch.sv sielto_regs.sv sielto_seq.sv sielto_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SIELTO_ROOT)/flow/constraint.sdc

# slow: ss 1.60 V -40 C, slower than ss at 100 C (temperature inversion)
# fast: ff 1.95 V -40 C; both outside 1.71 to 1.89 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement: room for met1 pin access
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.40

# global route: met1 derated further than the kit's 0.2
export FASTROUTE_TCL = $(SIELTO_ROOT)/flow/fastroute.tcl
# after global route: diodes with a 10 % antenna margin
export POST_GLOBAL_ROUTE_TCL = $(SIELTO_ROOT)/flow/antenna_margin.tcl
# final DEF for the GDS: ports as drawn metal too
export POST_FINAL_REPORT_TCL = $(SIELTO_ROOT)/flow/pin_metal.tcl

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# the trim tables are case ROMs (up to 1024 x 32), mapped to gates
export SYNTH_MEMORY_MAX_BITS = 65536

# port buffers that drive: the default picks a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
