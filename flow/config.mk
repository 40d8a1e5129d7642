# ORFS configuration of ilogate_seq on ihp-sg13g2 / sg13g2_stdcell (flow/seqflow.sh passes it as
# DESIGN_CONFIG). Settings from `signoff help closing`, section ihp-sg13g2 and every kit.
ILOGATE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = ilogate_seq
export DESIGN_NICKNAME = ilogate_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ILOGATE_ROOT)/rtl/ilogate_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ILOGATE_ROOT)/flow/ilogate_seq.sdc
# The SDC sets the clock period itself; ABC gets the same 6.25 ns.
export ABC_CLOCK_PERIOD_IN_PS = 6250

# Both Liberty corners in every OpenROAD step, so repairs see the slow and the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: 30 cells (731 um2 after synthesis). The platform's grid puts TopMetal1/2 straps at
# 13.6 um + 75.6 um pitch inside rings 4.5 um off the core: a core under about 54 um wide stops pdn
# (PDN-0185; a 49 um core did). 60 um square, rings and pins in the 20 um margin.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid, and a global-routing layer adjustment of 0.3 (closing, ihp-sg13g2).
export MAKE_TRACKS  = $(ILOGATE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ILOGATE_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only: no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
