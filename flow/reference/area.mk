# ------------------------------------------------------------------------------
# area.mk  Area-driven setting of the lu8 reference
# ------------------------------------------------------------------------------

export LU8_PERIOD_NS    ?= 10.0
export ABC_AREA          = 1
export CORE_UTILIZATION  = 70
export PLACE_DENSITY     = 0.82
