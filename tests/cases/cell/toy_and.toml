summary = "`Y = A & B`, static"
family = "static"
circuit = "toy"
ports = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[function.zero]
Y = "(A&B)"
