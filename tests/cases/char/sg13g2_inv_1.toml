# Kit cell, used to prove the characterization engine against the kit Liberty.
cell = "sg13g2_inv_1"
footprint = "inv"
area = 5.4432
inputs = ["A"]
[outputs]
Y = "!(A)"
