# ------------------------------------------------------------------------------
# non_numeric.toml  Value given as text
# ------------------------------------------------------------------------------

"M1.b" = { value = "0.18", unit = "um", description = "Metal1 space or notch" }
