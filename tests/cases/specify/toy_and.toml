summary = "`Y = A & B`"
family = "static"
circuit = "toy_and"
ports = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[function.zero]
Y = "(A&B)"
