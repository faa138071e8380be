# ------------------------------------------------------------------------------
# m1b_above.toml  Metal1 space one grid step over the kit
# ------------------------------------------------------------------------------

"M1.b" = { value = 0.185, unit = "um", description = "Metal1 space or notch" }
