# ------------------------------------------------------------------------------
# garbled.toml  Broken TOML syntax
# ------------------------------------------------------------------------------

"M1.b" = { value = 0.18, unit = "um", description = "Metal1 space or notch"
"M1.a" = 0.16 um
