# ------------------------------------------------------------------------------
# area_grid.toml  Areas on the squared grid, lengths on the grid
# ------------------------------------------------------------------------------

"Act.d" = { value = 0.122, unit = "um2", description = "Activ area" }
"M1.b"  = { value = 0.18,  unit = "um",  description = "Metal1 space or notch" }
