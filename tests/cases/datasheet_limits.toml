# Synthetic configuration for the datasheet's tests
[[cell]]
name = "drawn_block"
extracted = "build/pex/drawn_block.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[bench]]
name = "whole"
deck = "datasheet_deck.sp"

[[bench]]
name = "block"
deck = "datasheet_block.sp"

[[spec]]
name = "error_late"
about = "Largest first, then smaller"
figure = "block.error_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "error_early"
about = "Smaller first, then largest"
figure = "block.error_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "rejection_late"
about = "Smallest first, then larger"
figure = "whole.hr3_db"
min = 28.0
unit = "dB"

[[spec]]
name = "rejection_early"
about = "Larger first, then smallest"
figure = "whole.hr3_db"
min = 28.0
unit = "dB"

[[spec]]
name = "duty"
about = "Both limits, high side nearer"
figure = "whole.duty_pct"
min = 47.0
max = 53.0
unit = "%"

[[spec]]
name = "missed"
about = "Over its limit"
figure = "block.error_deg"
max = 1.0
unit = "deg"

[[spec]]
name = "waiting"
about = "Pending with a figure"
figure = "block.error_deg"
max = 1.0
unit = "deg"

[[spec]]
name = "model_row"
about = "Pending without a figure"
figure = "model.agreement_deg"
max = 0.5
unit = "deg"
corners = ["tt"]

[[spec]]
name = "rejection_stretch"
about = "Stretch"
figure = "whole.hr3_db"
min = 40.0
unit = "dB"
stretch = true
corners = ["tt"]
