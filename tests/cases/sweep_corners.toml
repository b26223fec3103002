[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[corner]]
name = "ff_cold"
process = "ff"
