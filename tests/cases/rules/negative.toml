# ------------------------------------------------------------------------------
# negative.toml  Negative spacing
# ------------------------------------------------------------------------------

"M1.b" = { value = -0.18, unit = "um", description = "Metal1 space or notch" }
