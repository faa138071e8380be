kind = "cells"
[[corner]
name = "typ_test"
