[fl_inv]
inputs = ["A"]
output = "Y"
function = "!A"
footprint = "inv"

[fl_nand2_atop]
inputs = ["A", "B"]
output = "Y"
function = "!(A&B)"
footprint = "nand2"
interchangeable = [["A", "B"]]
