# Own cell timing at tt_025C_1v80

Made by `weighpins run` at commit 4639fca2b2d4. Each table is one arc and output edge, refined from the kit inverter's seven slews and seven loads. The centre error is the largest |simulated - interpolated| at a cell centre of the last check, as a share of half the sign-off bound (2.5 % or 1 ps), so a value above 1 misses.

## Tables

The tables of every own cell are listed below.

| cell | arc | edge | sense | grid | rounds | centre error | written |
|---|---|---|---|---|---|---|---|
| wp_inv_1 | A to Y | rise | negative_unate | 12 x 11 | 2 | 0.80 | yes |
| wp_inv_1 | A to Y | fall | negative_unate | 11 x 12 | 2 | 0.72 | yes |
| wp_nand2_1 | A to Y | rise | negative_unate | 11 x 10 | 2 | 0.74 | yes |
| wp_nand2_1 | A to Y | fall | negative_unate | 12 x 12 | 2 | 0.74 | yes |
| wp_nand2_1 | B to Y | rise | negative_unate | 11 x 9 | 2 | 0.67 | yes |
| wp_nand2_1 | B to Y | fall | negative_unate | 11 x 11 | 2 | 0.79 | yes |
| wp_nand3_1 | A to Y | rise | negative_unate | 11 x 9 | 2 | 0.69 | yes |
| wp_nand3_1 | A to Y | fall | negative_unate | 12 x 12 | 2 | 0.88 | yes |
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
| wp_aoi21_1 | A2 to Y | rise | negative_unate | 9 x 7 | 1 | 0.83 | yes |
| wp_aoi21_1 | A2 to Y | fall | negative_unate | 9 x 9 | 2 | 0.72 | yes |
| wp_aoi21_1 | B1 to Y when `!A1&!A2` | rise | negative_unate | 11 x 11 | 2 | 0.66 | yes |
| wp_aoi21_1 | B1 to Y when `!A1&!A2` | fall | negative_unate | 11 x 11 | 2 | 0.63 | yes |
| wp_aoi21_1 | B1 to Y when `!A1&A2` | rise | negative_unate | 11 x 10 | 2 | 0.79 | yes |
| wp_aoi21_1 | B1 to Y when `!A1&A2` | fall | negative_unate | 11 x 11 | 2 | 0.63 | yes |
| wp_aoi21_1 | B1 to Y when `A1&!A2` | rise | negative_unate | 11 x 9 | 2 | 0.73 | yes |
| wp_aoi21_1 | B1 to Y when `A1&!A2` | fall | negative_unate | 11 x 11 | 2 | 0.62 | yes |
| wp_buf_1 | A to X | rise | positive_unate | 8 x 7 | 1 | 0.71 | yes |
| wp_buf_1 | A to X | fall | positive_unate | 7 x 7 | 0 | 0.88 | yes |

## Output limits

Each output's `max_capacitance` is given below. It is the load at which the transition first reaches `default_max_transition` along the load axis, the least over the output's tables and slews, and a direct run at that load must give a transition within 5 % of the limit. Where the transition stays within the limit over the whole grid, the largest grid load is written and the limit lies beyond it.

| cell | output | max_capacitance (fF) | set by | slew (ns) | direct run (ns) | note |
|---|---|---|---|---|---|---|
| wp_inv_1 | Y | 148.425 | wp_inv_1 A to Y rise | 1.5 | 1.478 | interpolated |
| wp_nand2_1 | Y | 146.851 | wp_nand2_1 B to Y rise | 1.5 | 1.479 | interpolated |
| wp_nand3_1 | Y | 144.258 | wp_nand3_1 C to Y rise | 1.5 | 1.48 | interpolated |
| wp_nor2_1 | Y | 146.041 | wp_nor2_1 B to Y rise | 1.5 | 1.478 | interpolated |
| wp_aoi21_1 | Y | 144.566 | wp_aoi21_1 B1 to Y when A1&!A2 rise | 1.5 | 1.478 | interpolated |
| wp_buf_1 | X | 155.566 | wp_buf_1 A to X rise | 1.5 | 1.5 | interpolated |

## Timing benches

### Inverter driving four NAND2 pins

Each row below is the delay of wp_inv_1 u1 from its input to its output at 50 % of VDD, with u1 driving the A pins of 4 wp_nand2_1 cells (B high, 5 fF on each output) and no wire. The drive is either a ramp at u1's input or a wp_inv_1 (u0) driven by the ramp. The error ratio is the difference divided by the larger of 5% of the ngspice delay and 2 ps, and only gated rows make the figure.

| Slew (ns) | Drive | u1 output | OpenSTA (ps) | ngspice (ps) | Error ratio | Use |
|---:|---|---|---:|---:|---:|---|
| 0.1 | direct | rise | 100.7 | 98.2 | 0.53 | gated |
| 0.1 | direct | fall | 88.8 | 87.2 | 0.37 | gated |
| 0.1 | shaped | rise | 73.1 | 70.7 | 0.66 | gated |
| 0.1 | shaped | fall | 66.5 | 66.3 | 0.07 | gated |
| 0.02 | direct | rise | 69.2 | 66.5 | 0.81 | scored |
| 0.02 | direct | fall | 59.1 | 57.2 | 0.66 | scored |
| 0.5 | direct | rise | 208.6 | 207.5 | 0.11 | scored |
| 0.5 | direct | fall | 175.8 | 174.8 | 0.12 | scored |

### Longest paths of the mapped design

Each path below is one of the 3 longest from an input to an output that OpenSTA reports on the own library, with a 0.1 ns input slew and 5 fF on every output. The ngspice delay is the largest over the vectors that sensitise the path, of which at most 8 are simulated, and the error is taken against it.

| Path | Start | End | Stages | OpenSTA (ps) | ngspice (ps) | Error (%) | Vector |
|---:|---|---|---:|---:|---:|---:|---|
| 1 | a[3] rise | greater rise | 8 | 575.2 | 592.4 | 2.9 | `a=x101 b=0101` |
| 2 | a[2] rise | carry_out rise | 8 | 537.4 | 519.7 | 3.4 | `a=0x01 b=1011` |
| 3 | a[2] rise | sum[3] rise | 8 | 532.6 | 533.9 | 0.2 | `a=0x10 b=0011` |
