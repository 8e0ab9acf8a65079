# Kit area comparison

This file is written by `python3 -m isofeed.reports.kit_area` (`make compare`). Rebuild it rather than edit it.

## Areas

The static reference cells stand beside the kit's own full adder and register. The ratio is the Isofeed cell's area over the kit's, and a register bit of `ms_reg2` is half of its area.

| function | kit | kit area (um2) | Isofeed | Isofeed area (um2) | ratio |
|---|---|---|---|---|---|
| full adder | 1 x sg13g2_inv_1, 1 x sg13g2_nand2_1, 1 x sg13g2_o21ai_1, 2 x sg13g2_xnor2_1 | 50.80 | `mirror_adder` | 34.47 | 0.68 |
| register bit | 1 x sg13g2_dfrbp_1 | 52.62 | `ms_reg2`, per bit | 29.03 | 0.55 |

## Kit full adder

Yosys maps `flow/compare/full_adder.v` onto the kit's typical Liberty file. Each cell's area below is its SIZE in the kit's LEF.

| cell | count | LEF size (um) | area (um2) |
|---|---|---|---|
| sg13g2_inv_1 | 1 | 1.44 by 3.78 | 5.4432 |
| sg13g2_nand2_1 | 1 | 1.92 by 3.78 | 7.2576 |
| sg13g2_o21ai_1 | 1 | 2.4 by 3.78 | 9.0720 |
| sg13g2_xnor2_1 | 2 | 3.84 by 3.78 | 29.0304 |
| total | 5 | | 50.8032 |

Yosys's chip area is 50.8032 um2, 0.000% from the LEF sum. The command fails when the two differ by more than 0.5%.

## Run

The figures come from Yosys 0.69+post, run from the top of the repository as

```sh
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
yosys -Q -T -s flow/compare/full_adder.ys -p "dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; stat -liberty $LIB"
```

The kit's areas are read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` and the Isofeed areas from `lef/mirror_adder.lef` and `lef/ms_reg2.lef`.
