kind = "cells"
kit = "nokit"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
