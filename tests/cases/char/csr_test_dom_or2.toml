# Test-only domino OR2 (csr_test_dom_or2.spice): CLK low precharges (Z low), CLK high evaluates.
cell = "csr_test_dom_or2"
kind = "domino"
clock = "CLK"
footprint = "csr_test_dom_or2"
area = 7.2576
inputs = ["CLK", "A", "B"]
[outputs]
Z = "CLK&(A+B)"
