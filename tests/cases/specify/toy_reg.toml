summary = "one positive-edge bit, `Q` and `QN`"
family = "register"
circuit = "toy_reg"
ports = [
  { name = "CK", direction = "input" },
  { name = "D", direction = "input" },
  { name = "Q", direction = "output" },
  { name = "QN", direction = "output" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[register]
clock = "CK"
edge = "rise"
bits = [{ data = "D", output = "Q", inverted = "QN" }]
