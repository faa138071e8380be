# limits without any corner
kind = "cells"
kit  = "ihp-sg13g2"
