cell = "sg13g2_or4_1"
footprint = "or4"
area = 14.5152
inputs = ["A", "B", "C", "D"]
[outputs]
X = "(A+B+C+D)"
