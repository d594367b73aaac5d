# Own cells at tt_025C_1v80

Made by `weighpins run` at commit 4639fca2b2d4. Values are in fF, from the project's own ngspice runs on the own netlists in cells/. Held and switching are the largest settled values of the held and switching side states. The kit column is the shipped `capacitance` of the kit cell of the same function, for comparison only.

The bench figures are given below in the bench's own form.

```
ac_worst_ratio = 0.1585
```

The own cells' pins are listed in the table below.

| cell | pin | capacitance | rise | fall | held | switching | Miller | AC | AC ratio | kit cell | kit capacitance | own / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | A | 1.608 | 1.535 | 1.474 | - | 1.608 | n/a | 1.609 | 0.00 | sky130_fd_sc_hd__inv_1 | 2.302 | 0.70 |
| wp_nand2_1 | A | 2.242 | 1.998 | 2.060 | 1.546 | 2.242 | 0.696 | 2.241 | 0.01 | sky130_fd_sc_hd__nand2_1 | 2.315 | 0.97 |
| wp_nand2_1 | B | 2.167 | 2.143 | 2.029 | 1.958 | 2.167 | 0.209 | 2.177 | 0.09 | sky130_fd_sc_hd__nand2_1 | 2.324 | 0.93 |
| wp_nand3_1 | A | 2.878 | 2.453 | 2.648 | 1.890 | 2.878 | 0.988 | 2.878 | 0.00 | sky130_fd_sc_hd__nand3_1 | 2.301 | 1.25 |
| wp_nand3_1 | B | 2.767 | 2.543 | 2.605 | 2.480 | 2.767 | 0.287 | 2.782 | 0.11 | sky130_fd_sc_hd__nand3_1 | 2.395 | 1.16 |
| wp_nand3_1 | C | 2.756 | 2.764 | 2.591 | 2.497 | 2.756 | 0.259 | 2.774 | 0.13 | sky130_fd_sc_hd__nand3_1 | 2.355 | 1.17 |
| wp_nor2_1 | A | 2.514 | 2.433 | 2.343 | 2.322 | 2.514 | 0.192 | 2.529 | 0.12 | sky130_fd_sc_hd__nor2_1 | 2.373 | 1.06 |
| wp_nor2_1 | B | 2.553 | 2.512 | 2.123 | 1.486 | 2.553 | 1.067 | 2.553 | 0.00 | sky130_fd_sc_hd__nor2_1 | 2.353 | 1.09 |
| wp_aoi21_1 | A1 | 3.146 | 2.955 | 2.950 | 2.855 | 3.146 | 0.291 | 3.160 | 0.09 | sky130_fd_sc_hd__a21oi_1 | 2.352 | 1.34 |
| wp_aoi21_1 | A2 | 3.071 | 3.058 | 2.934 | 2.855 | 3.071 | 0.217 | 3.096 | 0.16 | sky130_fd_sc_hd__a21oi_1 | 2.321 | 1.32 |
| wp_aoi21_1 | B1 | 2.553 | 2.506 | 2.220 | 1.490 | 2.553 | 1.063 | 2.553 | 0.00 | sky130_fd_sc_hd__a21oi_1 | 2.323 | 1.10 |
| wp_buf_1 | A | 1.608 | 1.643 | 1.530 | - | 1.608 | n/a | 1.609 | 0.00 | sky130_fd_sc_hd__buf_1 | 2.103 | 0.76 |

The Miller part is missing for the pins below.

- wp_inv_1 A: not separable by side state: every side state switches an output.
- wp_buf_1 A: not separable by side state: every side state switches an output.

## Side states

Each side state's settled values (ramp start to end of hold), edge values (over the ramp) and AC value are listed in the table below. The written values come from the edges after one preconditioning pulse on the pin. The first rise and fall are the settled values of that pulse, which starts from the operating point, and are given for comparison only (a clock pin of a cell with storage has no such pulse, as its loading pulse serves instead). The residual is the larger of the two holds' |i - i_DC| at their end, as a share of the edge's peak.

| cell | pin | side state | class | settled rise | settled fall | first rise | first fall | edge rise | edge fall | AC | AC ratio | hold (ns) | residual |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | A | - | switching | 1.608 | 1.608 | 1.608 | 1.608 | 1.507 | 1.431 | 1.609 | 0.00 | 2 | 1.2e-05 |
| wp_nand2_1 | A | B=0 | held | 1.543 | 1.546 | 1.454 | 1.547 | 1.544 | 1.536 | 1.547 | 0.01 | 2 | 1.3e-04 |
| wp_nand2_1 | A | B=1 | switching | 2.242 | 2.241 | 2.242 | 2.241 | 2.037 | 1.998 | 2.241 | 0.01 | 2 | 4.4e-06 |
| wp_nand2_1 | B | A=0 | held | 1.958 | 1.958 | 1.981 | 1.958 | 1.954 | 1.952 | 1.971 | 0.12 | 2 | 5.2e-06 |
| wp_nand2_1 | B | A=1 | switching | 2.167 | 2.167 | 2.198 | 2.167 | 2.086 | 1.968 | 2.177 | 0.09 | 2 | 1.6e-04 |
| wp_nand3_1 | A | B=0 C=0 | held | 1.853 | 1.857 | 1.722 | 1.860 | 1.856 | 1.849 | 1.858 | 0.01 | 2 | 1.7e-04 |
| wp_nand3_1 | A | B=0 C=1 | held | 1.853 | 1.857 | 1.722 | 1.860 | 1.854 | 1.845 | 1.858 | 0.01 | 2 | 1.7e-04 |
| wp_nand3_1 | A | B=1 C=0 | held | 1.886 | 1.890 | 1.729 | 1.893 | 1.864 | 1.869 | 1.889 | 0.00 | 2 | 1.5e-04 |
| wp_nand3_1 | A | B=1 C=1 | switching | 2.878 | 2.878 | 2.878 | 2.878 | 2.570 | 2.558 | 2.878 | 0.00 | 2 | 1.3e-06 |
| wp_nand3_1 | B | A=0 C=0 | held | 2.075 | 2.075 | 2.075 | 2.075 | 2.073 | 2.070 | 2.144 | 0.67 | 2 | 5.3e-06 |
| wp_nand3_1 | B | A=0 C=1 | held | 2.480 | 2.480 | 2.517 | 2.480 | 2.462 | 2.473 | 2.500 | 0.16 | 2 | 4.1e-06 |
| wp_nand3_1 | B | A=1 C=0 | held | 1.804 | 1.815 | 1.793 | 1.873 | 1.808 | 1.799 | 1.801 | 0.14 | 2 | 1.8e-04 |
| wp_nand3_1 | B | A=1 C=1 | switching | 2.767 | 2.767 | 2.815 | 2.767 | 2.520 | 2.513 | 2.782 | 0.11 | 2 | 1.9e-04 |
| wp_nand3_1 | C | A=0 B=0 | held | 2.481 | 2.481 | 2.512 | 2.481 | 2.476 | 2.476 | 2.500 | 0.15 | 2 | 4.1e-06 |
| wp_nand3_1 | C | A=0 B=1 | held | 2.497 | 2.497 | 2.516 | 2.497 | 2.491 | 2.491 | 2.506 | 0.07 | 2 | 4.2e-06 |
| wp_nand3_1 | C | A=1 B=0 | held | 2.481 | 2.481 | 2.516 | 2.481 | 2.476 | 2.475 | 2.500 | 0.15 | 2 | 4.0e-06 |
| wp_nand3_1 | C | A=1 B=1 | switching | 2.756 | 2.756 | 2.807 | 2.756 | 2.660 | 2.488 | 2.774 | 0.13 | 2 | 2.1e-04 |
| wp_nor2_1 | A | B=0 | switching | 2.513 | 2.514 | 2.513 | 2.514 | 2.358 | 2.283 | 2.529 | 0.12 | 2 | 1.1e-04 |
| wp_nor2_1 | A | B=1 | held | 2.322 | 2.322 | 2.322 | 2.322 | 2.318 | 2.304 | 2.337 | 0.13 | 2 | 4.0e-05 |
| wp_nor2_1 | B | A=0 | switching | 2.553 | 2.553 | 2.553 | 2.553 | 2.410 | 2.044 | 2.553 | 0.00 | 2 | 5.6e-07 |
| wp_nor2_1 | B | A=1 | held | 1.486 | 1.486 | 1.486 | 1.486 | 1.484 | 1.484 | 1.501 | 0.14 | 2 | 4.8e-06 |
| wp_aoi21_1 | A1 | A2=0 B1=0 | held | 2.431 | 2.434 | 2.343 | 2.436 | 2.431 | 2.420 | 2.435 | 0.01 | 2 | 8.0e-05 |
| wp_aoi21_1 | A1 | A2=0 B1=1 | held | 2.844 | 2.844 | 2.866 | 2.844 | 2.819 | 2.833 | 2.861 | 0.12 | 2 | 1.6e-06 |
| wp_aoi21_1 | A1 | A2=1 B1=0 | switching | 3.146 | 3.146 | 3.146 | 3.146 | 2.799 | 2.830 | 3.160 | 0.09 | 2 | 9.4e-05 |
| wp_aoi21_1 | A1 | A2=1 B1=1 | held | 2.854 | 2.855 | 2.854 | 2.855 | 2.846 | 2.836 | 2.866 | 0.08 | 2 | 1.3e-05 |
| wp_aoi21_1 | A2 | A1=0 B1=0 | held | 2.846 | 2.847 | 2.869 | 2.847 | 2.842 | 2.836 | 2.859 | 0.09 | 2 | 1.5e-06 |
| wp_aoi21_1 | A2 | A1=0 B1=1 | held | 2.846 | 2.847 | 2.866 | 2.847 | 2.842 | 2.837 | 2.859 | 0.08 | 2 | 1.5e-06 |
| wp_aoi21_1 | A2 | A1=1 B1=0 | switching | 3.071 | 3.071 | 3.102 | 3.071 | 2.944 | 2.809 | 3.096 | 0.16 | 2 | 1.1e-04 |
| wp_aoi21_1 | A2 | A1=1 B1=1 | held | 2.854 | 2.855 | 2.854 | 2.855 | 2.850 | 2.836 | 2.866 | 0.08 | 2 | 1.3e-05 |
| wp_aoi21_1 | B1 | A1=0 A2=0 | switching | 2.553 | 2.553 | 2.553 | 2.553 | 2.406 | 2.153 | 2.553 | 0.00 | 2 | 1.7e-06 |
| wp_aoi21_1 | B1 | A1=0 A2=1 | switching | 2.553 | 2.553 | 2.553 | 2.553 | 2.405 | 2.043 | 2.553 | 0.00 | 2 | 5.6e-07 |
| wp_aoi21_1 | B1 | A1=1 A2=0 | switching | 2.553 | 2.553 | 2.553 | 2.553 | 2.403 | 2.018 | 2.553 | 0.00 | 2 | 7.2e-06 |
| wp_aoi21_1 | B1 | A1=1 A2=1 | held | 1.490 | 1.490 | 1.490 | 1.490 | 1.488 | 1.488 | 1.507 | 0.17 | 2 | 4.6e-06 |
| wp_buf_1 | A | - | switching | 1.608 | 1.608 | 1.608 | 1.608 | 1.603 | 1.556 | 1.609 | 0.00 | 2 | 7.2e-06 |

## Definitions of the edge capacitance

Each input pin's rise and fall capacitance by every definition measured is given below in fF, each the largest over the side states. The definitions are listed in the table below, and `slew` is the one written.

| definition | measured as |
|---|---|
| edge | charge over the whole ramp, over VDD |
| half | charge from the ramp's start to the pin's 50 % point, over VDD / 2 |
| slew | charge while the pin crosses the slew thresholds (20 % to 80 %), over that part of VDD |
| match | the capacitor that gives a wp_inv_1 reference driver, driven by the 0.1 ns ramp, the same 50 % delay |

The values of each pin are given below.

| cell | pin | edge rise | edge fall | half rise | half fall | slew rise | slew fall | match rise | match fall |
|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | A | 1.507 | 1.431 | 1.508 | 1.374 | 1.535 | 1.474 | 1.492 | 1.364 |
| wp_nand2_1 | A | 2.037 | 1.998 | 1.898 | 1.984 | 1.998 | 2.060 | 1.883 | 1.955 |
| wp_nand2_1 | B | 2.086 | 1.968 | 1.923 | 1.993 | 2.143 | 2.029 | 1.929 | 1.983 |
| wp_nand3_1 | A | 2.570 | 2.558 | 2.288 | 2.582 | 2.453 | 2.648 | 2.280 | 2.539 |
| wp_nand3_1 | B | 2.520 | 2.513 | 2.324 | 2.597 | 2.543 | 2.605 | 2.341 | 2.578 |
| wp_nand3_1 | C | 2.660 | 2.491 | 2.383 | 2.613 | 2.764 | 2.591 | 2.415 | 2.615 |
| wp_nor2_1 | A | 2.358 | 2.304 | 2.588 | 2.034 | 2.433 | 2.343 | 2.583 | 2.040 |
| wp_nor2_1 | B | 2.410 | 2.044 | 2.525 | 2.041 | 2.512 | 2.123 | 2.487 | 2.023 |
| wp_aoi21_1 | A1 | 2.846 | 2.836 | 3.019 | 2.639 | 2.955 | 2.950 | 3.023 | 2.653 |
| wp_aoi21_1 | A2 | 2.944 | 2.837 | 3.021 | 2.652 | 3.058 | 2.934 | 3.041 | 2.666 |
| wp_aoi21_1 | B1 | 2.406 | 2.153 | 2.557 | 2.070 | 2.506 | 2.220 | 2.529 | 2.059 |
| wp_buf_1 | A | 1.603 | 1.556 | 1.512 | 1.380 | 1.643 | 1.530 | 1.470 | 1.360 |


## Hand model

The hand model (Performance Characterization, section Propagation Delay) gives each input pin's capacitance as the gate overlap (C_GSO + C_GDO) W plus the channel C_ox W L of every gate on it, from the device sweeps and the widths of the cell's own netlist, with the Miller effect ignored. Its measured counterpart is the largest settled value of a held side state (of a switching one where the pin has none). The measured channel part is that value less the predicted overlap. The kit's plain netlists carry no AD, AS, PD or PS, so their junctions are what the models give for that geometry. Errors are (model - measured) / measured, in %.

| cell | pin | model | overlap | model channel | measured | measured channel | Miller | shipped | error |
|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | A | 1.780 | 0.344 | 1.436 | 1.608 | 1.264 | n/a | - | +10.7 |
| wp_nand2_1 | A | 2.416 | 0.554 | 1.862 | 1.546 | 0.992 | 0.696 | - | +56.3 |
| wp_nand2_1 | B | 2.416 | 0.554 | 1.862 | 1.958 | 1.404 | 0.209 | - | +23.4 |
| wp_nand3_1 | A | 3.052 | 0.764 | 2.288 | 1.890 | 1.125 | 0.988 | - | +61.5 |
| wp_nand3_1 | B | 3.052 | 0.764 | 2.288 | 2.480 | 1.715 | 0.287 | - | +23.1 |
| wp_nand3_1 | C | 3.052 | 0.764 | 2.288 | 2.497 | 1.733 | 0.259 | - | +22.2 |
| wp_nor2_1 | A | 2.924 | 0.479 | 2.445 | 2.322 | 1.843 | 0.192 | - | +25.9 |
| wp_nor2_1 | B | 2.924 | 0.479 | 2.445 | 1.486 | 1.008 | 1.067 | - | +96.7 |
| wp_aoi21_1 | A1 | 3.560 | 0.689 | 2.871 | 2.855 | 2.166 | 0.291 | - | +24.7 |
| wp_aoi21_1 | A2 | 3.560 | 0.689 | 2.871 | 2.855 | 2.166 | 0.217 | - | +24.7 |
| wp_aoi21_1 | B1 | 2.924 | 0.479 | 2.445 | 1.490 | 1.011 | 1.063 | - | +96.2 |
| wp_buf_1 | A | 1.780 | 0.344 | 1.436 | 1.608 | 1.264 | n/a | - | +10.7 |

Each output's intrinsic load, 2 C_GDO W + C_DB W of every device on it, is given below. The own cells' measured counterpart (the intercept of a delay against load line) is in the own cells' report.

| cell | output | intrinsic load |
|---|---|---|
| wp_inv_1 | Y | 0.930 |
| wp_nand2_1 | Y | 1.859 |
| wp_nand3_1 | Y | 2.789 |
| wp_nor2_1 | Y | 1.859 |
| wp_aoi21_1 | Y | 2.276 |
| wp_buf_1 | X | 0.930 |

## Output parts of the hand model

The delay line of each output edge gives the measured R_eq (slope over 0.69) and intrinsic load (intercept over slope), which are compared with the hand model in the table below. Errors are (model - measured) / measured.

| cell | output | arc | edge | R_eq fit (kohm) | R_eq model (kohm) | error | load fit (fF) | load model (fF) | error |
|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | Y | A with - | fall | 7.493 | 6.759 | -9.8 % | 2.445 | 0.9296 | -62.0 % |
| wp_inv_1 | Y | A with - | rise | 9.387 | 6.392 | -31.9 % | 2.069 | 0.9296 | -55.1 % |
| wp_nand2_1 | Y | A with B=1 | fall | 5.737 | 6.759 | +17.8 % | 3.627 | 1.859 | -48.7 % |
| wp_nand2_1 | Y | A with B=1 | rise | 9.489 | 6.392 | -32.6 % | 3.122 | 1.859 | -40.5 % |
| wp_nand3_1 | Y | A with B=1 C=1 | fall | 5.107 | 6.759 | +32.4 % | 4.219 | 2.789 | -33.9 % |
| wp_nand3_1 | Y | A with B=1 C=1 | rise | 9.583 | 6.392 | -33.3 % | 4.116 | 2.789 | -32.3 % |
| wp_nor2_1 | Y | A with B=0 | fall | 7.729 | 6.759 | -12.5 % | 6.482 | 1.859 | -71.3 % |
| wp_nor2_1 | Y | A with B=0 | rise | 9.838 | 6.392 | -35.0 % | 4.848 | 1.859 | -61.7 % |
| wp_aoi21_1 | Y | A1 with A2=1 B1=0 | fall | 6.045 | 6.759 | +11.8 % | 7.205 | 2.276 | -68.4 % |
| wp_aoi21_1 | Y | A1 with A2=1 B1=0 | rise | 9.946 | 6.392 | -35.7 % | 6.028 | 2.276 | -62.3 % |
| wp_buf_1 | X | A with - | fall | 7.648 | 6.759 | -11.6 % | 8.111 | 0.9296 | -88.5 % |
| wp_buf_1 | X | A with - | rise | 9.421 | 6.392 | -32.2 % | 5.627 | 0.9296 | -83.5 % |

The delay at each load, with the RC playback of the model, and the 10 % to 90 % transition, with the hand fall or rise time, are listed in the table below.

| cell | output | edge | C_ext (fF) | delay (ps) | playback (ps) | error | transition (ps) | hand (ps) | error |
|---|---|---|---|---|---|---|---|---|---|
| wp_inv_1 | Y | fall | 1 | 17.54 | 9.04 | -48.5 % | 17.60 | 21.79 | +23.8 % |
| wp_inv_1 | Y | fall | 2 | 22.98 | 13.73 | -40.3 % | 27.27 | 33.08 | +21.3 % |
| wp_inv_1 | Y | fall | 5 | 38.71 | 27.78 | -28.2 % | 56.31 | 66.96 | +18.9 % |
| wp_inv_1 | Y | fall | 10 | 64.52 | 51.21 | -20.6 % | 104.74 | 123.42 | +17.8 % |
| wp_inv_1 | Y | fall | 20 | 115.92 | 98.06 | -15.4 % | 201.61 | 236.33 | +17.2 % |
| wp_inv_1 | Y | rise | 1 | 19.52 | 8.55 | -56.2 % | 27.22 | 39.24 | +44.1 % |
| wp_inv_1 | Y | rise | 2 | 26.35 | 12.98 | -50.7 % | 41.45 | 59.57 | +43.7 % |
| wp_inv_1 | Y | rise | 5 | 46.08 | 26.27 | -43.0 % | 84.15 | 120.58 | +43.3 % |
| wp_inv_1 | Y | rise | 10 | 78.42 | 48.42 | -38.3 % | 155.33 | 222.25 | +43.1 % |
| wp_inv_1 | Y | rise | 20 | 142.77 | 92.72 | -35.1 % | 297.70 | 425.60 | +43.0 % |
| wp_nand2_1 | Y | fall | 1 | 18.15 | 13.40 | -26.2 % | 22.24 | 32.29 | +45.2 % |
| wp_nand2_1 | Y | fall | 2 | 22.27 | 18.08 | -18.8 % | 29.84 | 43.58 | +46.0 % |
| wp_nand2_1 | Y | fall | 5 | 34.30 | 32.14 | -6.3 % | 52.65 | 77.45 | +47.1 % |
| wp_nand2_1 | Y | fall | 10 | 54.07 | 55.56 | +2.8 % | 90.68 | 133.91 | +47.7 % |
| wp_nand2_1 | Y | fall | 20 | 93.44 | 102.42 | +9.6 % | 166.75 | 246.83 | +48.0 % |
| wp_nand2_1 | Y | rise | 1 | 26.38 | 12.67 | -52.0 % | 37.85 | 58.14 | +53.6 % |
| wp_nand2_1 | Y | rise | 2 | 33.46 | 17.10 | -48.9 % | 52.07 | 78.48 | +50.7 % |
| wp_nand2_1 | Y | rise | 5 | 53.71 | 30.39 | -43.4 % | 94.76 | 139.48 | +47.2 % |
| wp_nand2_1 | Y | rise | 10 | 86.42 | 52.54 | -39.2 % | 165.94 | 241.16 | +45.3 % |
| wp_nand2_1 | Y | rise | 20 | 151.04 | 96.84 | -35.9 % | 308.30 | 444.51 | +44.2 % |
| wp_nand3_1 | Y | fall | 1 | 18.28 | 17.75 | -2.9 % | 29.61 | 42.78 | +44.5 % |
| wp_nand3_1 | Y | fall | 2 | 21.89 | 22.44 | +2.5 % | 36.58 | 54.07 | +47.8 % |
| wp_nand3_1 | Y | fall | 5 | 32.59 | 36.49 | +12.0 % | 57.41 | 87.95 | +53.2 % |
| wp_nand3_1 | Y | fall | 10 | 50.22 | 59.92 | +19.3 % | 91.92 | 144.41 | +57.1 % |
| wp_nand3_1 | Y | fall | 20 | 85.27 | 106.77 | +25.2 % | 160.65 | 257.33 | +60.2 % |
| wp_nand3_1 | Y | rise | 1 | 33.09 | 16.79 | -49.3 % | 48.47 | 77.04 | +58.9 % |
| wp_nand3_1 | Y | rise | 2 | 40.29 | 21.22 | -47.3 % | 62.69 | 97.38 | +55.3 % |
| wp_nand3_1 | Y | rise | 5 | 60.93 | 34.51 | -43.4 % | 105.37 | 158.38 | +50.3 % |
| wp_nand3_1 | Y | rise | 10 | 94.04 | 56.66 | -39.8 % | 176.54 | 260.06 | +47.3 % |
| wp_nand3_1 | Y | rise | 20 | 159.00 | 100.96 | -36.5 % | 318.91 | 463.41 | +45.3 % |
| wp_nor2_1 | Y | fall | 1 | 39.23 | 13.40 | -65.9 % | 43.65 | 32.29 | -26.0 % |
| wp_nor2_1 | Y | fall | 2 | 45.10 | 18.08 | -59.9 % | 53.41 | 43.58 | -18.4 % |
| wp_nor2_1 | Y | fall | 5 | 61.81 | 32.14 | -48.0 % | 82.47 | 77.45 | -6.1 % |
| wp_nor2_1 | Y | fall | 10 | 88.56 | 55.56 | -37.3 % | 130.84 | 133.91 | +2.3 % |
| wp_nor2_1 | Y | fall | 20 | 140.81 | 102.42 | -27.3 % | 227.65 | 246.83 | +8.4 % |
| wp_nor2_1 | Y | rise | 1 | 39.43 | 12.67 | -67.9 % | 49.68 | 58.14 | +17.0 % |
| wp_nor2_1 | Y | rise | 2 | 46.47 | 17.10 | -63.2 % | 63.62 | 78.48 | +23.3 % |
| wp_nor2_1 | Y | rise | 5 | 67.08 | 30.39 | -54.7 % | 105.79 | 139.48 | +31.8 % |
| wp_nor2_1 | Y | rise | 10 | 100.99 | 52.54 | -48.0 % | 176.44 | 241.16 | +36.7 % |
| wp_nor2_1 | Y | rise | 20 | 168.53 | 96.84 | -42.5 % | 318.01 | 444.51 | +39.8 % |
| wp_aoi21_1 | Y | fall | 1 | 33.50 | 15.35 | -54.2 % | 44.09 | 36.99 | -16.1 % |
| wp_aoi21_1 | Y | fall | 2 | 38.23 | 20.03 | -47.6 % | 51.54 | 48.28 | -6.3 % |
| wp_aoi21_1 | Y | fall | 5 | 51.54 | 34.09 | -33.9 % | 74.06 | 82.16 | +10.9 % |
| wp_aoi21_1 | Y | fall | 10 | 72.50 | 57.51 | -20.7 % | 111.75 | 138.62 | +24.0 % |
| wp_aoi21_1 | Y | fall | 20 | 113.01 | 104.37 | -7.6 % | 187.48 | 251.53 | +34.2 % |
| wp_aoi21_1 | Y | rise | 1 | 47.65 | 14.51 | -69.5 % | 55.57 | 66.61 | +19.9 % |
| wp_aoi21_1 | Y | rise | 2 | 55.03 | 18.94 | -65.6 % | 69.50 | 86.95 | +25.1 % |
| wp_aoi21_1 | Y | rise | 5 | 76.19 | 32.23 | -57.7 % | 111.68 | 147.95 | +32.5 % |
| wp_aoi21_1 | Y | rise | 10 | 110.48 | 54.38 | -50.8 % | 182.31 | 249.63 | +36.9 % |
| wp_aoi21_1 | Y | rise | 20 | 178.29 | 98.69 | -44.6 % | 323.85 | 452.98 | +39.9 % |
| wp_buf_1 | X | fall | 1 | 46.93 | 9.04 | -80.7 % | 22.42 | 21.79 | -2.8 % |
| wp_buf_1 | X | fall | 2 | 53.36 | 13.73 | -74.3 % | 31.81 | 33.08 | +4.0 % |
| wp_buf_1 | X | fall | 5 | 70.16 | 27.78 | -60.4 % | 59.89 | 66.96 | +11.8 % |
| wp_buf_1 | X | fall | 10 | 96.31 | 51.21 | -46.8 % | 107.32 | 123.42 | +15.0 % |
| wp_buf_1 | X | fall | 20 | 147.79 | 98.06 | -33.6 % | 203.32 | 236.33 | +16.2 % |
| wp_buf_1 | X | rise | 1 | 42.51 | 8.55 | -79.9 % | 29.51 | 39.24 | +33.0 % |
| wp_buf_1 | X | rise | 2 | 49.59 | 12.98 | -73.8 % | 43.21 | 59.57 | +37.9 % |
| wp_buf_1 | X | rise | 5 | 69.55 | 26.27 | -62.2 % | 85.27 | 120.58 | +41.4 % |
| wp_buf_1 | X | rise | 10 | 101.95 | 48.42 | -52.5 % | 156.13 | 222.25 | +42.4 % |
| wp_buf_1 | X | rise | 20 | 166.32 | 92.72 | -44.2 % | 298.38 | 425.60 | +42.6 % |
