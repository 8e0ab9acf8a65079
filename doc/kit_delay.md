# Kit delay comparison

This file is written by `python3 -m isofeed.reports.kit_delay` (`make compare-delay`). Rebuild it rather than edit it.

## Delays

Each Isofeed arc is read from `lib/isofeed_tt_vref0.lib` at an input slew of 0.1 ns and a load of 0.008 pF, entries that its tables hold, so no Isofeed figure is interpolated. Each kit path is the worst path that OpenSTA finds through the kit's full adder, mapped by Yosys from `flow/compare/full_adder.v`, with a 0.1 ns transition on every input and 0.008 pF on S and CO. Rise and fall name the output's edge.

The kit's output slew is the slew that OpenSTA carries at the output port. It is the worst over every arc into the cell that drives the port, so on a path from CI it can come from another input of that cell.

| Isofeed arc | rise (ns) | fall (ns) | kit path | kit rise (ns) | kit fall (ns) | kit output slew, rise (ns) | kit output slew, fall (ns) |
|---|---|---|---|---|---|---|---|
| `ftl_hs_carry` CI to CON | 0.193 | 0.135 | CI to CO | 0.171 | 0.136 | 0.121 | 0.068 |
| `ftl_hs_sum_even` CI to S | 0.288 | 0.244 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |
| `ftl_hs_sum_odd` CIN to S | 0.255 | 0.312 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |
| `mirror_adder` CI to CO | 0.160 | 0.184 | CI to CO | 0.171 | 0.136 | 0.121 | 0.068 |
| `mirror_adder` CI to S | 0.254 | 0.238 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |

`CON` of `ftl_hs_carry` is the complement of the carry, so its rising edge is the same logic event as a falling edge on the kit's CO.

## Thresholds

| library | input, rise and fall | output, rise | output, fall | slew, rise | slew, fall |
|---|---|---|---|---|---|
| `lib/isofeed_tt_vref0.lib` | 50%, 50% | 50% | 50% | 20% to 80% | 20% to 80% |
| kit, `sg13g2_stdcell_typ_1p20V_25C.lib` | 50%, 50% | 50% | 50% | 20% to 80% | 20% to 80% |

The project's library and the kit's state the same thresholds, so both sides of the delay table are measured alike. Each delay runs from 50% of the input to 50% of the output, and each slew from 20% to 80% of the edge.

Some of the Isofeed pins have a reduced swing, which the cells' descriptions (`cells/NAME/cell.toml`) state. Such an input is driven across its stated swing, and such an output must pass it, with its thresholds taken between the levels that its edge starts and ends at, as sign-off's `arcs` take them. The kit's pins swing from rail to rail.

| cell | pin | stated swing |
|---|---|---|
| `ftl_hs_carry` | `CON` | 0.35 V to VDD - 0.05 V |
| `ftl_hs_sum_even` | `CI` | 0.35 V to VDD |
| `ftl_hs_sum_odd` | `CIN` | 0.35 V to VDD |

## Kit paths

| kit path | output edge | cells on the path | delay (ns) | output slew (ns) |
|---|---|---|---|---|
| CI to CO | rise | sg13g2_inv_1, sg13g2_o21ai_1 | 0.171 | 0.121 |
| CI to CO | fall | sg13g2_inv_1, sg13g2_o21ai_1 | 0.136 | 0.068 |
| CI to S | rise | sg13g2_xnor2_1 | 0.126 | 0.109 |
| CI to S | fall | sg13g2_xnor2_1 | 0.138 | 0.072 |
| A to S | rise | sg13g2_xnor2_1, sg13g2_xnor2_1 | 0.266 | 0.109 |
| A to S | fall | sg13g2_xnor2_1, sg13g2_xnor2_1 | 0.268 | 0.072 |

The mapped adder holds 1 x sg13g2_inv_1, 1 x sg13g2_nand2_1, 1 x sg13g2_o21ai_1, 2 x sg13g2_xnor2_1. No Isofeed arc above stands beside the A to S path, which is listed for reference.

## Run

The figures come from Yosys 0.69+post and OpenSTA 3.1.0, run from the top of the repository by `python3 -m isofeed.reports.kit_delay`. Yosys maps the adder and writes its netlist:

```sh
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
yosys -Q -T -s flow/compare/full_adder.ys -p "dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; stat -liberty $LIB; write_verilog -noattr build/kit_delay/full_adder.v"
```

OpenSTA then runs `sta -no_init -no_splash -exit build/kit_delay/full_adder.tcl` on the script that the command writes:

```tcl
read_liberty "$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
read_verilog build/kit_delay/full_adder.v
link_design full_adder
set_input_transition 0.1 [all_inputs]
set_load 0.008 [get_ports {S CO}]
set sta_report_unconstrained_paths 1
puts "kit_delay path CI CO rise"
report_checks -path_delay max -from [get_ports CI] -rise_to [get_ports CO] -fields {slew cap input_pins} -digits 4
puts "kit_delay path CI CO fall"
report_checks -path_delay max -from [get_ports CI] -fall_to [get_ports CO] -fields {slew cap input_pins} -digits 4
puts "kit_delay path CI S rise"
report_checks -path_delay max -from [get_ports CI] -rise_to [get_ports S] -fields {slew cap input_pins} -digits 4
puts "kit_delay path CI S fall"
report_checks -path_delay max -from [get_ports CI] -fall_to [get_ports S] -fields {slew cap input_pins} -digits 4
puts "kit_delay path A S rise"
report_checks -path_delay max -from [get_ports A] -rise_to [get_ports S] -fields {slew cap input_pins} -digits 4
puts "kit_delay path A S fall"
report_checks -path_delay max -from [get_ports A] -fall_to [get_ports S] -fields {slew cap input_pins} -digits 4
```

The Isofeed delays are the `cell_rise` and `cell_fall` entries at index_1 = 0.1 ns and index_2 = 0.008 pF in `lib/isofeed_tt_vref0.lib`, and the thresholds are read from that file and from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`.
