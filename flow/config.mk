# needa_ctrl on sky130hd
# Read by the stock flow through flow/flow.sh, which passes DESIGN_CONFIG and WORK_HOME.
export NEEDA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export DESIGN_NAME = needa_ctrl
export DESIGN_NICKNAME = needa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(NEEDA_ROOT)/rtl/needa_ctrl.sv
export SDC_FILE = $(NEEDA_ROOT)/flow/needa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the SDC's period (ns) as ps: give it in ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Area-oriented mapping: every kit transistor costs the whole-circuit transients time
export ABC_AREA = 1

# No adder cells: the phase counter's half adders left a SUM pin unloaded, which the SPEF leaves
# unannotated, and ABC's gates are smaller
export ADDER_MAP_FILE =

# Cells left out, with the platform's own list: every size below _2, since each cell drives an
# analog enable line of about 0.5 pF or the flop's clock (a _1 inverter, about 2 kohm up, would take
# about 2.5 ns an edge there, a _2 half that), and the kit's low-power, probe and special cells
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__*_0 sky130_fd_sc_hd__*_1 sky130_fd_sc_hd__*_lp sky130_fd_sc_hd__*_lp2 \
    sky130_fd_sc_hd__*lpflow* sky130_fd_sc_hd__*probe* sky130_fd_sc_hd__*clkdlybuf* \
    sky130_fd_sc_hd__*dlygate* sky130_fd_sc_hd__*dlymetal* \
    sky130_fd_sc_hd__*conb* sky130_fd_sc_hd__*tap* sky130_fd_sc_hd__*fill* \
    sky130_fd_sc_hd__*decap* sky130_fd_sc_hd__*diode*

# Repair and time at the slow and fast corners (signoff's sky130hd corners)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: 27 pins and about 120 cells (1460 um2), a third of the core; the core spans two met4
# and two met5 straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.5

# TEST's network reaches det_en and det_en_b: size their port buffers after repair_design
export POST_RESIZE_TCL = $(NEEDA_ROOT)/flow/drive_clock_outputs.tcl

# Clock trees: TEST's flop and gates; CLK's gate and about 25 flops behind it. Small buffers and
# no dummy loads
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
    -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list sky130_fd_sc_hd__clkbuf_4
