summary = "`Y = !A`, a drawing for the LEF writer's tests"
family = "static"
circuit = "toy"
ports = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output" },
  { name = "VREF", direction = "inout" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[function.zero]
Y = "!A"

[function.half]
Y = "!A"
