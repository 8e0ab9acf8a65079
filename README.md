# Isofeed

Isofeed is a library of feedthrough-logic (FTL) cells for the IHP SG13G2 process. Its slices are row cells on the kit's `CoreSite`, drawn to the same row conventions as the kit's `sg13g2_stdcell` library, so they abut kit cells in every flip and route in the same blocks.

An FTL gate is an NMOS logic block with a clocked PMOS load, a footer under the block and a reset transmission gate from the output node to a reference voltage, Vref. While `CLK` is high every node is held at Vref. When `CLK` falls, every node of a cascade rises together towards its switching threshold and each gate then completes a short transition once its inputs settle, so a long chain of gates evaluates much faster than a static one. The logic family is described in the thesis "Contributions to the design of high-performance circuits in CMOS technologies: the FTL-CMOS logic family" (Navarro Botello, Las Palmas, 2015).

Release 1 holds the HS (pseudo-NMOS load) slices of a ripple-carry adder. The majority function is self-dual, so one carry slice serves every bit and the carry's polarity alternates from bit to bit. The sum slice comes in an even form, which works on true operands and a true carry in, and an odd form, which works on inverted operands and the inverted carry from the bit before it. Both sum forms are drawn at the same width, so every bit of a chain has the same pitch. No slice buffers its operands. An even bit takes them from the registers' `Q` outputs and an odd bit from their `QN` outputs. The same slices work with Vref at 0 and at VDD/2. `doc/hs_slices.rst` gives their ports and their sizes, which the sizing loop chose.

Two static cells complete release 1. `mirror_adder` is the 28-transistor mirror adder, sized as the kit sizes a single-drive cell with 0.74 um NMOS and 1.12 um PMOS for every device, and is the reference beside which the FTL slices are measured. `ms_reg2` holds two positive-edge master-slave bits that share one clock driver of two inverters. Each latch passes data through a transmission gate and holds it with a clocked inverter, and each bit drives `QN` from an inverter of its own. Neither static cell touches Vref, so neither carries the Vref strap. Both route their gate nets on short Metal2 risers and Metal3 trunks inside the cell, and their pins are on Metal1.

Every cell is generated from Python that writes Magic Tcl. Magic writes the layout, the schematic is written from the cell's sizes file and never from the layout, and `signoff` judges the result.

## Getting started

On a fresh machine, run this as root from the repository's root. It installs what the project uses, builds every cell with its views and signs the library off.

```
make
```

This command runs the tests, builds the cells and their views and signs the library off, as CI does.

```
make check
```

## Tools

The Makefile's `setup` step installs GNU make, rsync, patch, git and ca-certificates with `apt-get` where `dpkg` does not list them, and the Python packages in `requirements.txt` with pip. The tools below come with the machine and are not installed from a package registry. `make setup` fails and names any of them that is missing. The versions are those that the tools reported on the machine where this file was written.

| tool | version | used for |
|---|---|---|
| `magic` | 8.3.629 | layout generation in batch mode, extraction |
| `netgen` | 1.5.321 | LVS |
| `ngspice` | 45 | simulation with the kit's models |
| `klayout` | 0.30.8, Python module 0.30.12 | GDS edits, LEF abstracts, DRC |
| `yosys` | 0.69 | the static reference adder, the block check |
| `sta` | OpenSTA 3.1.0 | the kit's full-adder delays beside the library's |
| `signoff` | | the project's sign-off |
| OpenROAD flow | OpenROAD 26Q2 | the routed block, from `$FLOW_HOME` |
| IHP SG13G2 kit | | `$PDK_ROOT/ihp-sg13g2` |
| Python | 3.11 | the `isofeed` package, with pytest and klayout |

`signoff run` on a configuration ends with a verdict line. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends with `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, one row each with its reason, and `make signoff` prints that list after both configurations have run. `SIGNOFF FAIL` and `SIGNOFF ERROR` stop the build.

| configuration | Vref |
|---|---|
| `signoff/isofeed.toml` | 0 |
| `signoff/isofeed_half.toml` | VDD/2 |

Each configuration includes a locked limits file of the same name (`signoff/isofeed.limits.toml` and `signoff/isofeed_half.limits.toml`), which the project never edits. Both include `signoff/library.toml`, which names the views and the routed block. The cell entries are written from the cell descriptions by `python3 -m isofeed.views.signoff` (`make signoff-config`) into `signoff/cells_vref0.toml` and `signoff/cells_vrefhalf.toml`, which hold the library's cells, each cell's ports, `legal` relation and stated levels, the walk of vectors at Vref = VDD/2 and a reset-level bench for each FTL cell. `make check` fails when a committed file differs from what the generator would write.

## Cells

<!-- cells -->
| cell | function | sites | width | area | against the kit |
|---|---|---|---|---|---|
| `ftl_hs_carry` | `CON = !MAJ(A, B, CI)` in evaluation | 13 | 6.24 um | 23.59 um2 |  |
| `ftl_hs_sum_even` | `S = A ^ B ^ CI`, with `MAJN = !MAJ(A, B, CI)` | 15 | 7.20 um | 27.22 um2 |  |
| `ftl_hs_sum_odd` | `S = AN ^ BN ^ !CIN`, with `MAJN = !MAJ(AN, BN, CIN)` | 15 | 7.20 um | 27.22 um2 |  |
| `mirror_adder` | `S = A ^ B ^ CI`, `CO = MAJ(A, B, CI)`, static | 19 | 9.12 um | 34.47 um2 | 0.68 of the kit's full adder, 50.80 um2 |
| `ms_reg2` | two positive-edge master-slave bits, `Q` and `QN` | 32 | 15.36 um | 58.06 um2 | 0.55 per bit of `sg13g2_dfrbp_1`, 52.62 um2 |
<!-- /cells -->

Each cell has one folder, `cells/NAME/`, holding its description `cell.toml`, its layout generator `NAME.py`, its sizes `sizes.toml`, its schematic `NAME.spice` and its Verilog model `NAME.v`. A cell with a Vref pin also has `NAME_half.v`, its model at Vref = VDD/2. Its LEF abstract is `lef/NAME.lef`. The schematic and the LEF are committed. `make views` rebuilds them under `build/`, and `make update` copies the rebuilt ones over the committed ones.

A cell is added to the library by its folder and one `CELLS +=` line in the Makefile, whose order is the library's order. Every other part of the project reads the cell from its description.

### Cell description

| key | holds |
|---|---|
| `summary` | the function as the README's cell table gives it |
| `family` | `ftl_hs`, `static` or `register` |
| `circuit` | the transistor topology in `isofeed/views/circuits.py` that the schematic writer builds |
| `ports` | every port in order, each with its `direction` and `use`, the stated `levels` of a reduced-swing pin, `follows` for an input that `legal` ties to the others and `ftl` for an input driven by an FTL node |
| `legal` | the relation between the inputs that a chain can produce, in the sign-off's syntax |
| `function.zero`, `function.half` | the Liberty function of each output at Vref = 0 and, for a cell with a Vref pin, at Vref = VDD/2 |
| `ftl` | an FTL cell's clock and its complement, the FTL nodes that the reset-level bench reads, and how a chain drives the cell's free inputs from the operands `a` and `b` and the carry in `c` |
| `register` | a register's clock, capturing edge, and the data, output and inverted output of each bit |
| `kit` | the kit cell that the area report sets beside the cell, and the arcs that the delay report sets beside the kit's |

## Slice template

<!-- template -->
| item | value |
|---|---|
| site | CoreSite, 0.48 um wide |
| slice height | 3.78 um |
| VSS rail | Metal1, y from -0.22 to 0.22 um |
| VDD rail | Metal1, y from 3.56 to 4.0 um |
| substrate tap | Activ, y from -0.15 to 0.15 um |
| well tap | Activ, y from 3.63 to 3.93 um |
| tap contacts | 0.16 um at x = 0.16 + 0.48k um |
| NWell | y from 1.75 to 4.17 um, 0.24 um past each side |
| pSD | y from -0.18 to 0.18 um and from 1.76 to 3.6 um, 0.07 um past each side |
| Vref | Metal2, y from 1.74 to 2.04 um, full width |
| pin grid | 0.48 um by 0.42 um |
| NMOS finger | Activ, y from 0.48 to 1.44 um, at most 0.96 um |
| PMOS finger | Activ, y from 2.06 to 3.3 um, at most 1.24 um |
| block finger | NMOS, at most 0.8 um under a gate contact at y = 1.5 um |
| HS bit pitch limit | 32 sites, 15.36 um |
<!-- /template -->

Every slice width is a whole number of sites. The Vref track is a pin of its own net and is never joined to VDD or VSS, so abutted slices form one Vref strap that is fed at both ends of a row.

## Bit pitch

<!-- pitch -->
The drawn HS bit pitch is 28 sites, 13.44 um. It is the width of the carry slice plus that of the wider sum slice.
<!-- /pitch -->

## Static current

<!-- static -->
| cell | `isofeed_tt_vref0.lib` (uA) | `isofeed_ss_vref0.lib` (uA) |
|---|---|---|
| `ftl_hs_carry` | 52.5 | 28.4 |
| `ftl_hs_sum_even` | 46.4 | 23.1 |
| `ftl_hs_sum_odd` | 46.4 | 23.1 |

Each figure is the largest supply current of the slice over its input states while it evaluates at Vref = 0, from `lib/isofeed_tt_vref0.lib` and `lib/isofeed_ss_vref0.lib`, which the CI run rebuilds and sign-off's `rebuilt` check compares with the committed ones.
<!-- /static -->

## Sizing loop

The HS slices carry the sizes of a point that the sizing loop chose. `make loop` sweeps seven free variables, lays out and extracts each point, simulates 4-bit and 8-bit chains of the extracted slices, and keeps the points that no other point beats in delay, energy and area. `doc/sizing_loop.rst` describes the variables, the screens, the scores and the provenance check. The kept points are in `doc/pareto_hs.csv`, and `doc/pareto_hs.svg` plots them.

The committed table comes from the run `loop-0d885bb-seed1`, which `make loop` made on commit 0d885bb with 7 workers. It screened 144 points, 96 from the coarse grid and 48 refined near the front, in 7 min 12 s of wall time and 2,863 CPU-seconds. 37 points failed, 28 of them because a sum block of 0.3 um could not pull its node down through the three-device stack in the kill addition at ss, 6 on the bit pitch and 1 on the reset level. 11 points went on to the 8-bit chain and 3 were kept.

| variable | chosen value | carry slice | sum slices |
|---|---|---|---|
| block | 0.8 um carry, 0.6 um sum | 0.80 um | 0.60 um |
| load ratio | 0.3 carry, 0.25 sum | 0.24 um | 0.15 um |
| reset NMOS | 0.95 um | 0.95 um | 0.95 um |
| reset PMOS | 0.9 um | 0.90 um | 0.90 um |
| footer ratio | 1.5 | 1.20 um | 0.90 um |

| score of the 8-bit chain | ss | tt |
|---|---|---|
| delay, from `CLK` falling to the last node in its band, worst of four additions | 2030.4 ps | 1235.1 ps |
| energy per addition, clock drivers included | 900.9 fJ | 1146.0 fJ |
| area | 406.4 um2 | 406.4 um2 |

The loop chooses the kept point of least energy-delay product at ss among those whose single slices end their reset within half the 30 mV of the reset-level row, because the single-slice bench sees neither the strap along a row nor operands that change during the reset. Point 0107 ends its reset 10.06 mV from Vref at ss and Vref = VDD/2. Point 0122, with 16% less delay at ss for 11% more energy, ends it 27.27 mV away and was passed over. Every kept point has a carry block of 0.8 um, the widest that one finger of each stack allows, because two fingers would put the bit pitch over 32 sites.

## Timing views

Each configuration has a Liberty library for each corner, written by `python3 -m isofeed.timing.characterise` and `python3 -m isofeed.views.liberty` (`make lib`) from ngspice runs on the netlists that `signoff extract` writes. `lib/isofeed_tt_vref0.lib` and `lib/isofeed_ss_vref0.lib` hold all five cells, and `lib/isofeed_tt_vrefhalf.lib` and `lib/isofeed_ss_vrefhalf.lib` hold them at Vref = VDD/2. The static cells have no Vref pin, so both pairs give them the same tables, and both configurations list all five cells because the routed block holds them all. The libraries use the kit's thresholds, so that STA reads them beside the kit's cells. Delays run from the input's 50% point to the output's 50% point, and slews from 20% to 80%. An output with a stated swing must pass its stated level, and its points are then taken between the levels that its edge starts and ends at, as sign-off's `arcs` take them. The delay and slew tables take three input slews by three loads. The band within 10% of a node's final level stays the measure of chain delays, yield samples and loop scores, whose nodes wait near their switching threshold.

| item | definition |
|---|---|
| side state | each delay is that of the slowest side state, found at the middle of the grid among every state that moves the output, with every state within 15% of it carried through the grid |
| reduced swing | `CON` of the carry must pass its stated swing, 0.35 V to VDD - 0.05 V, and is measured between the levels of each edge, and the sum slices' `CI`, `CIN` and `MAJN` are driven from 0.35 V to VDD |
| Vref = VDD/2 | the reset level is no logic value, so the library leaves `CLK` out of the function, its arcs hold while `CLK` is low, and the slices are measured along the walk of inputs that the sign-off's vectors take; these cells' Verilog at this Vref is `cells/NAME/NAME_half.v`, which reads x in reset |
| `ms_reg2` | clock-to-output arcs on the rising edge of `CK`, setup and hold of `D0` by bisection to 3 ps on two by two tables of clock and data slew, taken for `D1` as well since both bits are drawn alike |
| energy | the supply energy from the start of the input's edge, less the static power of the state before up to the output's 50% point and that of the state after from then on, and less the charge into a rising output's load. The part up to the 50% point is never taken below nothing, because the static current of the state before stops once the FTL node has moved, which on a sum slice comes well before its output inverter crosses, and while it flows it may be charging the rising output. An edge that switches several outputs gives each of them an equal part |

`python3 -m isofeed.views.specify` writes each Verilog model's ports from the cell's description and its specify block from these libraries. Every FTL model has a `VREF` port, which its logic does not read, so that a block simulated with the models has every port of the layout.

## Delay against the kit

`python3 -m isofeed.reports.kit_delay` reads these delays from `lib/isofeed_tt_vref0.lib` at 0.1 ns input slew and 8 fF load, and the kit's from OpenSTA on a full adder that Yosys maps onto `sg13g2_stdcell`; `doc/kit_delay.md` gives the commands. Both libraries measure a delay from 50% of the input to 50% of the output, with a reduced-swing output's points taken between the levels of its edge, so the table compares like with like. The report stops when the two libraries' thresholds differ.

<!-- delay -->
| Isofeed arc | rise (ns) | fall (ns) | kit path | kit rise (ns) | kit fall (ns) | kit output slew, rise (ns) | kit output slew, fall (ns) |
|---|---|---|---|---|---|---|---|
| `ftl_hs_carry` CI to CON | 0.193 | 0.135 | CI to CO | 0.171 | 0.136 | 0.121 | 0.068 |
| `ftl_hs_sum_even` CI to S | 0.288 | 0.244 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |
| `ftl_hs_sum_odd` CIN to S | 0.255 | 0.312 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |
| `mirror_adder` CI to CO | 0.160 | 0.184 | CI to CO | 0.171 | 0.136 | 0.121 | 0.068 |
| `mirror_adder` CI to S | 0.254 | 0.238 | CI to S | 0.126 | 0.138 | 0.109 | 0.072 |
<!-- /delay -->

## Routed block

`flow/block/` holds a small block that the flow in `$FLOW_HOME` places and routes on the `ihp-sg13g2` platform, so that sign-off's `routed` check sees every row cell as it is drawn. Two `ms_reg2` registers hold the operands of a 2-bit FTL adder, built from two `ftl_hs_carry` slices and one slice of each sum form, and a third register holds its sum. The static `mirror_adder` adds bit 0 beside it. Kit cells derive `CLK` and `NCLK` from the block clock, combine the static results with the registered FTL sum and drive the outputs.

| port | direction | function |
|---|---|---|
| `clk` | input | block clock, which clocks the registers and, through kit buffers and an inverter, the FTL slices |
| `vref` | input | Vref of the FTL slices, routed as its own net |
| `a[1:0]`, `b[1:0]` | input | operands |
| `ci` | input | carry into bit 0 |
| `sum[1:0]` | output | registered sum |
| `carry` | output | carry out of bit 1, from the FTL carry slice through a kit buffer |
| `check` | output | the XNOR of the static bit-0 sum and the registered FTL bit-0 sum, ANDed with the static carry |

The flow reads `lef/*.lef` and `lib/isofeed_tt_vref0.lib` (with `lib/isofeed_ss_vref0.lib` as its slow corner) for the row cells, and their GDS from `build/cells/` for the final stream. `make block` runs it from an empty `build/block/` and prints the flow's time, the cells' area, the core area and the utilisation from the flow's final report. The core is 120 um square and holds two of the power grid's TopMetal stripes, which are 75.6 um apart, so the cells fill only a small part of it. `make block-check` reads the block's Verilog with Yosys and the project's and the kit's Liberty, and fails when a row cell of the library is left out or the file can't be read. The block's final database and GDS are the `[routed]` entry of both sign-off configurations. The flow's own `make lvs` fails as installed, so sign-off's `routed` check, which runs the kit's DRC deck and an LVS of the whole block, is the LVS of record. The block's timing is not signed off.

## Timing of the CI run

`.ci/run` on a fresh clone of commit 2b08821 in a folder from `mktemp -d`, with an empty HOME and no copy of the shared lock beside it, took 4 min 9 s of wall time and 1,537 CPU-seconds of user and system time on this machine's 8 cores, measured with `/usr/bin/time`. Its tests gave 1355 passed, and both sign-off runs ended `SIGNOFF OPEN`, with only rows of `signoff/pending` open and `lock` not applicable. In that run the block's flow took 95 s of wall time and 103 CPU-seconds, against the budget of 10 CPU-minutes for the block, and gave 665.9 um2 of cells in a 14,005.4 um2 core, a utilisation of 4.8%. The loop's fixed sweep of `make loop-check` took 51 s of wall time and 90 CPU-seconds for its two points. On commit 3fc338d, `make cells` took 4.5 CPU-seconds for the three HS slices and `signoff extract signoff/isofeed.toml` 3.8 CPU-seconds, against the budget of 2 CPU-minutes for their layout and extraction.

That run built the slices at the drawn bit pitch given above, and its libraries equalled the committed ones in sign-off's `rebuilt` check, so the static current table above holds for it. Its sign-off runs give these reset levels at the slow corner, as the largest distance of the slice's FTL node from Vref at the end of a 1 ns reset.

| slice | Vref = 0 | Vref = VDD/2 |
|---|---|---|
| `ftl_hs_carry` | 0.24 mV | 8.6 mV |
| `ftl_hs_sum_even` | 0.17 mV | 10.1 mV |
| `ftl_hs_sum_odd` | 0.16 mV | 7.6 mV |

## Make targets

Every step works in its own folder under `build/`, and the rules are written for parallel runs with `make -j`.

| target | does |
|---|---|
| `all` | the default target, which runs `setup` and then `cells`, `views` and `signoff` |
| `setup` | installs the Debian and Python packages that the project uses and checks for the tools above |
| `cells` | runs every layout generator, giving `build/cells/NAME/NAME.mag` and `.gds` |
| `views` | writes the schematics into `build/views/` and the LEF abstracts into `build/lef/` |
| `update` | copies the rebuilt schematics and LEF abstracts over the committed ones, for developers only |
| `extract` | `signoff extract signoff/isofeed.toml`, giving `build/extracted/NAME.spice` |
| `chain` | tiles the 4-bit and 8-bit HS chains from the built slices, giving `build/chain/ftl_hs_rcaN.gds` and `.spice` |
| `lib` | characterises every cell at both corners and Vref values and writes the libraries into `build/lib/` |
| `loop` | the sizing loop's full sweep in `build/loop/`, which writes `doc/pareto_hs.csv` and `doc/pareto_hs.svg` and the chosen point's sizes into the HS slices' `sizes.toml`; it is not part of CI |
| `loop-check` | a fixed sweep of the points in `tests/cases/loop/ci_points.txt` in `build/loop_ci/`, and a check that the slices carry the chosen point's sizes |
| `compare`, `compare-check` | write, or check against the committed one, `doc/kit_area.md` |
| `compare-delay`, `compare-delay-check` | write, or check against the committed one, `doc/kit_delay.md` |
| `block` | places and routes the block of `flow/block/` in `build/block/` |
| `block-check` | checks that the block's Verilog uses every row cell |
| `signoff-config`, `signoff-config-check` | write, or check against the committed ones, the sign-off configurations' cell entries |
| `signoff` | `signoff run` on both configurations, with logs in `build/signoff/` |
| `test` | the project's own tests with pytest |
| `check` | `test`, `loop-check`, `compare-check`, `compare-delay-check`, `block-check`, `signoff-config-check`, `cells`, `views`, `lib`, `block` and `signoff`, which is what `.ci/run` calls |

Each output depends on the cell descriptions and on the modules that make it. The layouts depend on `isofeed/layout/`, but for the chain tiler, and on the topologies, the schematics, abstracts and libraries on `isofeed/views/`, and the characterisation on `isofeed/timing/`, so an edit in the views or the characteriser rebuilds no layout and an edit of the tiler rebuilds only the chains.

## Package

The Python package `isofeed` has one subpackage for each stage. The description reader `isofeed/cell.py` and the expression reader `isofeed/logic.py` serve every stage.

| subpackage | holds |
|---|---|
| `isofeed/layout/` | the slice template, the slice drawing, the Magic runner, the sizes reader and the shared generator code, with the HS sum layout that both sum forms draw, and the tiler of the HS chain |
| `isofeed/views/` | the transistor topologies, the schematic, LEF and Liberty writers, the Liberty and LEF readers, the specify writer and the sign-off configurations' cell entries |
| `isofeed/timing/` | the one ngspice runner with its model setup and error scan, the arcs of a described cell, the characteriser's decks, the measures, the combinational characterisation with the walk at Vref = VDD/2, and the register's clock arcs and constraints |
| `isofeed/reports/` | the area and delay comparisons with the kit's cells and the README writer |
| `isofeed/benches/` | the reset-level bench and the block check |
| `isofeed/loop/` | the sizing loop: its points and their sizes, the per-point pipeline, the low-level screen, the chain bench and its scores, the provenance check, the Pareto front, the table and plot and the writer of the chosen sizes |

## Generated parts of this file

The cell table, the slice template table, the bit pitch, the static current table and the delay table lie between marker comments and are written by `python3 -m isofeed.reports.readme`. It takes them from the slice template, the cell descriptions, the `SITES` constant of each cell's generator, the committed libraries at Vref = 0 and the two kit reports in `doc/`. `python3 -m isofeed.reports.readme --check` fails when this file differs from what it would write, and the tests run that check.
