# ------------------------------------------------------------------------------
# trimreg.mk
# Flow settings of the trim decoder
# ------------------------------------------------------------------------------

export DESIGN_NAME     = trimreg
export DESIGN_NICKNAME = trimreg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(TRIMREG_ROOT)/rtl/trimreg.sv
export SDC_FILE      = $(TRIMREG_ROOT)/flow/trimreg.sdc

# slow and fast corners repaired together
export CORNERS = slow fast

# The platform's power ring sits 4.5 um outside the core and is 5 um wide on
# each side, so the die leaves 18 um around a 24 um core.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.20

# combinational, so there is no tree to build or repair
export SKIP_CTS_REPAIR_TIMING = 1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal and active fill, so that the block meets the density rules alone
export USE_FILL = 1
