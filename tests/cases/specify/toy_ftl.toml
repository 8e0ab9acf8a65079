summary = "`Y = !A` in evaluation"
family = "ftl_hs"
circuit = "toy_ftl"
legal = "CLK ^ NCLK"
ports = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output" },
  { name = "CLK", direction = "input" },
  { name = "NCLK", direction = "input", follows = true },
  { name = "VREF", direction = "inout" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[function.zero]
Y = "(!CLK&!A)"

[function.half]
Y = "!A"

[ftl]
clock = "CLK"
complement = "NCLK"
nodes = ["Y"]
drive = { A = "a" }
