cell = "sg13g2_nand2_1"
footprint = "nand2"
area = 7.2576
inputs = ["A", "B"]
[outputs]
Y = "!(A&B)"
