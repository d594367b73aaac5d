# Own cell timing at tt_025C_1v80

Made by `weighpins run --sample` at commit 01d24f804fec with uncommitted changes. Each table is one arc and output edge, refined from the kit inverter's seven slews and seven loads. The centre error is the largest |simulated - interpolated| at a cell centre of the last check, as a share of half the sign-off bound (2.5 % or 1 ps), so a value above 1 misses.

The bench figures are given below in the bench's own form.

```
```

## Tables

The tables of every own cell are listed below.

| cell | arc | edge | sense | grid | rounds | centre error | written |
|---|---|---|---|---|---|---|---|
| wp_inv_1 | A to Y | rise | negative_unate | 12 x 11 | 2 | 0.80 | yes |
| wp_inv_1 | A to Y | fall | negative_unate | 11 x 12 | 2 | 0.74 | yes |
| wp_nand2_1 | A to Y | rise | negative_unate | 11 x 10 | 2 | 0.74 | yes |
| wp_nand2_1 | A to Y | fall | negative_unate | 12 x 12 | 2 | 0.75 | yes |
| wp_nand2_1 | B to Y | rise | negative_unate | 11 x 9 | 2 | 0.67 | yes |
| wp_nand2_1 | B to Y | fall | negative_unate | 11 x 11 | 2 | 0.79 | yes |
| wp_nand3_1 | A to Y | rise | negative_unate | 11 x 9 | 2 | 0.69 | yes |
| wp_nand3_1 | A to Y | fall | negative_unate | 12 x 12 | 2 | 0.91 | yes |
| wp_nand3_1 | B to Y | rise | negative_unate | 10 x 8 | 2 | 0.60 | yes |
| wp_nand3_1 | B to Y | fall | negative_unate | 11 x 11 | 2 | 0.71 | yes |
| wp_nand3_1 | C to Y | rise | negative_unate | 10 x 7 | 1 | 0.93 | yes |
| wp_nand3_1 | C to Y | fall | negative_unate | 11 x 10 | 2 | 0.68 | yes |
| wp_nor2_1 | A to Y | rise | negative_unate | 10 x 9 | 2 | 0.67 | yes |
| wp_nor2_1 | A to Y | fall | negative_unate | 11 x 10 | 2 | 0.71 | yes |
| wp_nor2_1 | B to Y | rise | negative_unate | 11 x 11 | 2 | 0.80 | yes |
| wp_nor2_1 | B to Y | fall | negative_unate | 11 x 11 | 2 | 0.64 | yes |
| wp_aoi21_1 | A1 to Y | rise | negative_unate | 9 x 8 | 2 | 0.62 | yes |
| wp_aoi21_1 | A1 to Y | fall | negative_unate | 11 x 10 | 2 | 0.73 | yes |
| wp_aoi21_1 | A2 to Y | rise | negative_unate | 9 x 7 | 1 | 0.84 | yes |
| wp_aoi21_1 | A2 to Y | fall | negative_unate | 9 x 9 | 2 | 0.78 | yes |
| wp_aoi21_1 | B1 to Y | rise | negative_unate | 11 x 9 | 2 | 0.73 | yes |
| wp_aoi21_1 | B1 to Y | fall | negative_unate | 11 x 11 | 2 | 0.62 | yes |
| wp_buf_1 | A to X | rise | positive_unate | 8 x 7 | 1 | 0.83 | yes |
| wp_buf_1 | A to X | fall | positive_unate | 7 x 7 | 0 | 0.89 | yes |

## Output limits

Each output's `max_capacitance`, the largest grid load at which its transition stays within `default_max_transition` at every slew, is given below.

| cell | output | max_capacitance (fF) |
|---|---|---|
| wp_inv_1 | Y | 67.888 |
| wp_nand2_1 | Y | 67.888 |
| wp_nand3_1 | Y | 67.888 |
| wp_nor2_1 | Y | 67.888 |
| wp_aoi21_1 | Y | 67.888 |
| wp_buf_1 | X | 67.888 |

## Timed paths

Each path below is one of the 3 longest from an input to an output that OpenSTA reports on the own library, with a 0.1 ns input slew and 5 fF on every output. The ngspice delay is the largest over the vectors that sensitise the path, of which at most 8 are simulated, and the error is taken against it.

| Path | Start | End | Stages | OpenSTA (ps) | ngspice (ps) | Error (%) | Vector |
|---:|---|---|---:|---:|---:|---:|---|
| 1 | a[3] rise | greater rise | 8 | 568.3 | 592.4 | 4.1 | `a=x101 b=0101` |
| 2 | a[2] rise | carry_out rise | 8 | 530.3 | 519.7 | 2.0 | `a=0x01 b=1011` |
| 3 | a[2] rise | sum[3] rise | 8 | 525.0 | 533.9 | 1.7 | `a=0x10 b=0011` |
