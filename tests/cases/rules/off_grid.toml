# ------------------------------------------------------------------------------
# off_grid.toml  Length off the 0.005 um grid
# ------------------------------------------------------------------------------

"M1.b" = { value = 0.183, unit = "um", description = "Metal1 space or notch" }
