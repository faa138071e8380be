# ------------------------------------------------------------------------------
# unknown_field.toml  Entry with a misspelt field
# ------------------------------------------------------------------------------

"M1.b" = { valeu = 0.18, unit = "um", description = "Metal1 space or notch" }
