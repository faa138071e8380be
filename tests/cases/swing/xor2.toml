# one drive-1 cell, its nodes Z and Z_N on the four vectors of A B
[library]
cells     = ["dcvspg_xor2"]
schematic = "cells/{cell}/{cell}.cdl"
