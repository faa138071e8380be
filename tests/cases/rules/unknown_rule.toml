# ------------------------------------------------------------------------------
# unknown_rule.toml  Rule name that the kit deck lacks
# ------------------------------------------------------------------------------

"M1.b"  = { value = 0.18, unit = "um", description = "Metal1 space or notch" }
"M1.zz" = { value = 0.20, unit = "um", description = "Not a kit rule" }
