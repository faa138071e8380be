# ------------------------------------------------------------------------------
# delay.mk  Delay-driven setting of the lu8 reference
# ------------------------------------------------------------------------------

export LU8_PERIOD_NS        ?= 2.05
export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
