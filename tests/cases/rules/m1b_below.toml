# ------------------------------------------------------------------------------
# m1b_below.toml  Metal1 space one grid step under the kit
# ------------------------------------------------------------------------------

"M1.b" = { value = 0.175, unit = "um", description = "Metal1 space or notch" }
