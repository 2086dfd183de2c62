# ==========================================================================================
# config.mk  stock OpenROAD flow for the search logic
# ==========================================================================================

export DESIGN_NAME     = jd_search
export DESIGN_NICKNAME = jd_search
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(JD_ROOT)/rtl/jd_search.sv
export SDC_FILE        = $(JD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners of the channel ----------------------------------------------------------------
# ss at 1.60 V and 100 C bounds the slow end of 1.62 V and 85 C; ff at 1.95 V and -40 C the
# fast end of 1.98 V and -10 C, the nearest kit views to the channel's range.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan -----------------------------------------------------------------------------
export CORE_UTILIZATION  = 20
export PLACE_DENSITY     = 0.45
export HOLD_SLACK_MARGIN = 0.1
export SYNTH_ARGS        = -noabc
