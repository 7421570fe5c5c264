# Kit cell, characterized by the engine and compared with the kit Liberty (the kit proof).
cell = "sg13g2_inv_1"
footprint = "inv"
area = 5.4432
inputs = ["A"]
[outputs]
Y = "!(A)"
