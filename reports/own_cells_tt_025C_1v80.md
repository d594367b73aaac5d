# Own cells at tt_025C_1v80

Made by `weighpins run` at commit dfbd1059aac3 with uncommitted changes. Values are in fF, from the project's own ngspice runs on the own netlists in cells/. Held and switching are the largest settled values of the held and switching side states. The kit column is the shipped `capacitance` of the kit cell of the same function, for comparison only.

The bench figures are given below in the bench's own form.

```
ac_worst_ratio = 0.2393
```

The own cells' pins are listed in the table below.

| cell | pin | capacitance | rise | fall | held | switching | Miller | AC | AC ratio | kit cell | kit capacitance | own / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | A | 1.608 | 1.507 | 1.431 | - | 1.608 | n/a | 1.609 | 0.00 | sky130_fd_sc_hd__inv_1 | 2.302 | 0.70 |
| wp_nand2_1 | A | 2.242 | 2.037 | 1.998 | 1.547 | 2.242 | 0.694 | 2.241 | 0.01 | sky130_fd_sc_hd__nand2_1 | 2.315 | 0.97 |
| wp_nand2_1 | B | 2.198 | 2.113 | 1.968 | 1.981 | 2.198 | 0.217 | 2.177 | 0.19 | sky130_fd_sc_hd__nand2_1 | 2.324 | 0.95 |
| wp_nand3_1 | A | 2.878 | 2.570 | 2.558 | 1.893 | 2.878 | 0.985 | 2.878 | 0.00 | sky130_fd_sc_hd__nand3_1 | 2.301 | 1.25 |
| wp_nand3_1 | B | 2.815 | 2.558 | 2.513 | 2.517 | 2.815 | 0.298 | 2.782 | 0.23 | sky130_fd_sc_hd__nand3_1 | 2.395 | 1.18 |
| wp_nand3_1 | C | 2.807 | 2.704 | 2.491 | 2.516 | 2.807 | 0.291 | 2.774 | 0.24 | sky130_fd_sc_hd__nand3_1 | 2.355 | 1.19 |
| wp_nor2_1 | A | 2.514 | 2.358 | 2.304 | 2.322 | 2.514 | 0.192 | 2.529 | 0.12 | sky130_fd_sc_hd__nor2_1 | 2.373 | 1.06 |
| wp_nor2_1 | B | 2.553 | 2.410 | 2.044 | 1.486 | 2.553 | 1.067 | 2.553 | 0.00 | sky130_fd_sc_hd__nor2_1 | 2.353 | 1.09 |
| wp_aoi21_1 | A1 | 3.146 | 2.846 | 2.836 | 2.866 | 3.146 | 0.280 | 3.160 | 0.09 | sky130_fd_sc_hd__a21oi_1 | 2.352 | 1.34 |
| wp_aoi21_1 | A2 | 3.102 | 2.973 | 2.837 | 2.869 | 3.102 | 0.233 | 3.096 | 0.04 | sky130_fd_sc_hd__a21oi_1 | 2.321 | 1.34 |
| wp_aoi21_1 | B1 | 2.553 | 2.406 | 2.153 | 1.490 | 2.553 | 1.063 | 2.553 | 0.00 | sky130_fd_sc_hd__a21oi_1 | 2.323 | 1.10 |
| wp_buf_1 | A | 1.608 | 1.603 | 1.556 | - | 1.608 | n/a | 1.609 | 0.00 | sky130_fd_sc_hd__buf_1 | 2.103 | 0.76 |

The Miller part is missing for the pins below.

- wp_inv_1 A: not separable by side state: every side state switches an output.
- wp_buf_1 A: not separable by side state: every side state switches an output.
