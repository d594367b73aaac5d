# Findings at tt_025C_1v80

Made by `weighpins run` at commit 4639fca2b2d4, from the project's own ngspice runs on the kit's plain SPICE netlists.

The rules are listed in the table below.

| finding | condition |
|---|---|
| rise/fall asymmetry | the larger of `rise_capacitance` and `fall_capacitance` exceeds the smaller by more than 10 % |
| Miller share | the Miller part is more than 30 % of the largest settled switching value |
| shipped disagreement | \|measured - shipped\| / shipped is above 25 % |
| definition spread | the edge capacitance of one pin by its definitions (slew, edge, half, delay-matching) spreads by more than 10 % |
| hand model error | the hand model's input capacitance (overlap plus channel, Miller ignored) is more than 25 % from the measured held value or from the shipped `capacitance` |

The hand model's output parts (R_eq and the intrinsic load from a delay line, 90/10 fall and rise times, the RC playback) are measured on the own cells' outputs under the same limit.

The count of each kind is given below.

| finding | pins |
|---|---|
| rise/fall asymmetry | 15 |
| Miller share | 8 |
| shipped disagreement | 7 |
| definition spread | 23 |
| hand model error | 27 |

## Rise/fall asymmetry

| cell | pin | edge | measured |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | B1 | rise | rise_capacitance 4.267 fF, fall_capacitance 3.457 fF: the rise is 23.4 % larger (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise | rise_capacitance 1.845 fF, fall_capacitance 1.660 fF: the rise is 11.2 % larger (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise | rise_capacitance 1.845 fF, fall_capacitance 1.660 fF: the rise is 11.2 % larger (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | S | rise | rise_capacitance 4.183 fF, fall_capacitance 3.681 fF: the rise is 13.6 % larger (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | B | rise | rise_capacitance 8.324 fF, fall_capacitance 6.907 fF: the rise is 20.5 % larger (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | C | rise | rise_capacitance 9.091 fF, fall_capacitance 6.550 fF: the rise is 38.8 % larger (limit 10 %) |
| sky130_fd_sc_hd__ebufn_4 | A | rise | rise_capacitance 2.004 fF, fall_capacitance 1.811 fF: the rise is 10.6 % larger (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise | rise_capacitance 1.334 fF, fall_capacitance 1.175 fF: the rise is 13.6 % larger (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | rise | rise_capacitance 1.431 fF, fall_capacitance 1.123 fF: the rise is 27.5 % larger (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | rise | rise_capacitance 1.291 fF, fall_capacitance 1.167 fF: the rise is 10.6 % larger (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | rise | rise_capacitance 2.739 fF, fall_capacitance 2.415 fF: the rise is 13.4 % larger (limit 10 %) |
| sky130_fd_sc_hd__inv_1 | A | rise | rise_capacitance 1.986 fF, fall_capacitance 1.799 fF: the rise is 10.4 % larger (limit 10 %) |
| sky130_fd_sc_hd__buf_1 | A | rise | rise_capacitance 1.772 fF, fall_capacitance 1.482 fF: the rise is 19.5 % larger (limit 10 %) |
| wp_nor2_1 | B | rise | rise_capacitance 2.512 fF, fall_capacitance 2.123 fF: the rise is 18.3 % larger (limit 10 %) |
| wp_aoi21_1 | B1 | rise | rise_capacitance 2.506 fF, fall_capacitance 2.220 fF: the rise is 12.9 % larger (limit 10 %) |

## Miller share

| cell | pin | edge | measured |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | B1 | settled | Miller part 1.523 fF of a switching value 4.113 fF, 37.0 % (limit 30 %) |
| sky130_fd_sc_hd__mux2i_1 | A0 | settled | Miller part 0.619 fF of a switching value 2.056 fF, 30.1 % (limit 30 %) |
| sky130_fd_sc_hd__mux2i_1 | A1 | settled | Miller part 0.619 fF of a switching value 2.056 fF, 30.1 % (limit 30 %) |
| sky130_fd_sc_hd__nor3_4 | C | settled | Miller part 3.057 fF of a switching value 8.226 fF, 37.2 % (limit 30 %) |
| wp_nand2_1 | A | settled | Miller part 0.696 fF of a switching value 2.242 fF, 31.0 % (limit 30 %) |
| wp_nand3_1 | A | settled | Miller part 0.988 fF of a switching value 2.878 fF, 34.3 % (limit 30 %) |
| wp_nor2_1 | B | settled | Miller part 1.067 fF of a switching value 2.553 fF, 41.8 % (limit 30 %) |
| wp_aoi21_1 | B1 | settled | Miller part 1.063 fF of a switching value 2.553 fF, 41.6 % (limit 30 %) |

## Shipped disagreement

| cell | pin | edge | measured |
|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | A | settled | capacitance 3.879 fF measured, 6.729 fF shipped, -42.4 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | A | rise | rise_capacitance 3.967 fF measured, 6.896 fF shipped, -42.5 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | A | fall | fall_capacitance 3.847 fF measured, 6.561 fF shipped, -41.4 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | settled | capacitance 3.711 fF measured, 6.026 fF shipped, -38.4 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | rise | rise_capacitance 3.839 fF measured, 6.181 fF shipped, -37.9 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | fall | fall_capacitance 3.590 fF measured, 5.872 fF shipped, -38.9 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | settled | capacitance 2.826 fF measured, 4.523 fF shipped, -37.5 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | rise | rise_capacitance 2.744 fF measured, 4.583 fF shipped, -40.1 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | fall | fall_capacitance 2.561 fF measured, 4.463 fF shipped, -42.6 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | settled | capacitance 1.331 fF measured, 1.776 fF shipped, -25.0 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise | rise_capacitance 1.334 fF measured, 1.858 fF shipped, -28.2 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | fall | fall_capacitance 1.175 fF measured, 1.693 fF shipped, -30.6 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | fall | fall_capacitance 1.123 fF measured, 1.616 fF shipped, -30.5 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | settled | capacitance 1.274 fF measured, 1.811 fF shipped, -29.6 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | rise | rise_capacitance 1.291 fF measured, 1.899 fF shipped, -32.0 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | fall | fall_capacitance 1.167 fF measured, 1.722 fF shipped, -32.2 % (limit 25 %) |
| sky130_fd_sc_hd__buf_1 | A | fall | fall_capacitance 1.482 fF measured, 2.015 fF shipped, -26.4 % (limit 25 %) |

## Definition spread

| cell | pin | edge | measured |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | fall | edge 3.582 fF, half 3.304 fF, slew 3.681 fF, match 3.306 fF: the largest is 11.4 % above the least (limit 10 %) |
| sky130_fd_sc_hd__a21oi_2 | A2 | fall | edge 3.582 fF, half 3.311 fF, slew 3.662 fF, match 3.318 fF: the largest is 10.6 % above the least (limit 10 %) |
| sky130_fd_sc_hd__a21oi_2 | B1 | rise | edge 4.103 fF, half 3.777 fF, slew 4.267 fF, match 3.684 fF: the largest is 15.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | S | rise | edge 3.933 fF, half 3.830 fF, slew 4.183 fF, match 3.741 fF: the largest is 11.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | S | fall | edge 3.698 fF, half 3.278 fF, slew 3.681 fF, match 3.233 fF: the largest is 14.4 % above the least (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | B | rise | edge 8.038 fF, half 7.417 fF, slew 8.324 fF, match 7.379 fF: the largest is 12.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | C | rise | edge 8.209 fF, half 7.294 fF, slew 9.091 fF, match 7.260 fF: the largest is 25.2 % above the least (limit 10 %) |
| sky130_fd_sc_hd__ebufn_4 | A | fall | edge 1.818 fF, half 1.632 fF, slew 1.811 fF, match 1.626 fF: the largest is 11.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__ebufn_4 | TE_B | rise | edge 5.811 fF, half 6.649 fF, slew 5.937 fF, match 6.583 fF: the largest is 14.4 % above the least (limit 10 %) |
| sky130_fd_sc_hd__ebufn_4 | TE_B | fall | edge 5.566 fF, half 4.333 fF, slew 5.622 fF, match 4.337 fF: the largest is 29.7 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise | edge 1.320 fF, half 1.228 fF, slew 1.334 fF, match 1.206 fF: the largest is 10.6 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | fall | edge 1.171 fF, half 1.060 fF, slew 1.175 fF, match 1.062 fF: the largest is 10.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | rise | edge 1.322 fF, half 1.193 fF, slew 1.431 fF, match 1.147 fF: the largest is 24.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | fall | edge 1.135 fF, half 1.039 fF, slew 1.123 fF, match 1.022 fF: the largest is 11.0 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | fall | edge 1.165 fF, half 1.052 fF, slew 1.167 fF, match 1.056 fF: the largest is 10.9 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | rise | edge 2.618 fF, half 2.454 fF, slew 2.739 fF, match 2.398 fF: the largest is 14.2 % above the least (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | fall | edge 2.477 fF, half 2.106 fF, slew 2.415 fF, match 2.095 fF: the largest is 18.2 % above the least (limit 10 %) |
| sky130_fd_sc_hd__inv_1 | A | fall | edge 1.791 fF, half 1.631 fF, slew 1.799 fF, match 1.623 fF: the largest is 10.8 % above the least (limit 10 %) |
| sky130_fd_sc_hd__buf_1 | A | rise | edge 1.636 fF, half 1.525 fF, slew 1.772 fF, match 1.464 fF: the largest is 21.0 % above the least (limit 10 %) |
| sky130_fd_sc_hd__buf_1 | A | fall | edge 1.521 fF, half 1.303 fF, slew 1.482 fF, match 1.291 fF: the largest is 17.9 % above the least (limit 10 %) |
| sky130_fd_sc_hd__nand2_1 | A | fall | edge 1.786 fF, half 1.619 fF, slew 1.806 fF, match 1.599 fF: the largest is 12.9 % above the least (limit 10 %) |
| sky130_fd_sc_hd__nand2_1 | B | fall | edge 1.787 fF, half 1.656 fF, slew 1.831 fF, match 1.642 fF: the largest is 11.5 % above the least (limit 10 %) |
| wp_nand2_1 | B | rise | edge 2.086 fF, half 1.923 fF, slew 2.143 fF, match 1.929 fF: the largest is 11.5 % above the least (limit 10 %) |
| wp_nand3_1 | A | rise | edge 2.570 fF, half 2.288 fF, slew 2.453 fF, match 2.280 fF: the largest is 12.7 % above the least (limit 10 %) |
| wp_nand3_1 | C | rise | edge 2.660 fF, half 2.383 fF, slew 2.764 fF, match 2.415 fF: the largest is 16.0 % above the least (limit 10 %) |
| wp_nor2_1 | A | fall | edge 2.304 fF, half 2.034 fF, slew 2.343 fF, match 2.040 fF: the largest is 15.2 % above the least (limit 10 %) |
| wp_aoi21_1 | A1 | fall | edge 2.836 fF, half 2.639 fF, slew 2.950 fF, match 2.653 fF: the largest is 11.8 % above the least (limit 10 %) |
| wp_aoi21_1 | A2 | fall | edge 2.837 fF, half 2.652 fF, slew 2.934 fF, match 2.666 fF: the largest is 10.6 % above the least (limit 10 %) |
| wp_buf_1 | A | rise | edge 1.603 fF, half 1.512 fF, slew 1.643 fF, match 1.470 fF: the largest is 11.8 % above the least (limit 10 %) |
| wp_buf_1 | A | fall | edge 1.556 fF, half 1.380 fF, slew 1.530 fF, match 1.360 fF: the largest is 14.4 % above the least (limit 10 %) |

## Hand model error

| cell | pin | edge | measured |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | settled | model 4.665 fF, measured 3.611 fF, shipped 4.443 fF: the model is 29.2 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__a21oi_2 | A2 | settled | model 4.665 fF, measured 3.611 fF, shipped 4.830 fF: the model is 29.2 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__a21oi_2 | B1 | settled | model 4.665 fF, measured 2.589 fF, shipped 4.413 fF: the model is 80.2 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__mux2i_1 | A0 | settled | model 2.333 fF, measured 1.437 fF, shipped 2.207 fF: the model is 62.3 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__mux2i_1 | A1 | settled | model 2.333 fF, measured 1.437 fF, shipped 2.260 fF: the model is 62.3 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | A | settled | model 4.809 fF, measured 3.879 fF, shipped 6.729 fF: the model is 28.5 % from the shipped value (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | settled | model 4.809 fF, measured 3.711 fF, shipped 6.026 fF: the model is 29.6 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | settled | model 3.607 fF, measured 2.826 fF, shipped 4.523 fF: the model is 27.6 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__nor3_4 | A | settled | model 9.330 fF, measured 7.259 fF, shipped 8.674 fF: the model is 28.5 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__nor3_4 | B | settled | model 9.330 fF, measured 7.196 fF, shipped 9.004 fF: the model is 29.7 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__nor3_4 | C | settled | model 9.330 fF, measured 5.169 fF, shipped 8.384 fF: the model is 80.5 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__ebufn_4 | TE_B | settled | model 7.401 fF, measured 5.819 fF, shipped 6.868 fF: the model is 27.2 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | settled | model 1.499 fF, measured 0.933 fF, shipped 1.696 fF: the model is 60.7 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | settled | model 1.499 fF, measured 1.149 fF, shipped 1.811 fF: the model is 30.5 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__nand2_1 | A | settled | model 2.333 fF, measured 1.463 fF, shipped 2.315 fF: the model is 59.5 % from the measured value (limit 25 %) |
| sky130_fd_sc_hd__nand2_1 | B | settled | model 2.333 fF, measured 1.795 fF, shipped 2.324 fF: the model is 29.9 % from the measured value (limit 25 %) |
| wp_nand2_1 | A | settled | model 2.416 fF, measured 1.546 fF: the model is 56.3 % from the measured value (limit 25 %) |
| wp_nand3_1 | A | settled | model 3.052 fF, measured 1.890 fF: the model is 61.5 % from the measured value (limit 25 %) |
| wp_nor2_1 | A | settled | model 2.924 fF, measured 2.322 fF: the model is 25.9 % from the measured value (limit 25 %) |
| wp_nor2_1 | B | settled | model 2.924 fF, measured 1.486 fF: the model is 96.7 % from the measured value (limit 25 %) |
| wp_aoi21_1 | B1 | settled | model 2.924 fF, measured 1.490 fF: the model is 96.2 % from the measured value (limit 25 %) |
| wp_inv_1 | Y | fall | intrinsic load: model 0.930 fF, measured 2.445 fF, -62.0 % (limit 25 %) |
| wp_inv_1 | Y | fall | playback delay at 1 fF: model 9.041 ps, measured 17.542 ps, -48.5 % (limit 25 %) |
| wp_inv_1 | Y | fall | playback delay at 2 fF: model 13.726 ps, measured 22.982 ps, -40.3 % (limit 25 %) |
| wp_inv_1 | Y | fall | playback delay at 5 fF: model 27.782 ps, measured 38.711 ps, -28.2 % (limit 25 %) |
| wp_inv_1 | Y | rise | R_eq: model 6.392 kohm, measured 9.387 kohm, -31.9 % (limit 25 %) |
| wp_inv_1 | Y | rise | intrinsic load: model 0.930 fF, measured 2.069 fF, -55.1 % (limit 25 %) |
| wp_inv_1 | Y | rise | transition at 1 fF: model 39.238 ps, measured 27.222 ps, +44.1 % (limit 25 %) |
| wp_inv_1 | Y | rise | playback delay at 1 fF: model 8.549 ps, measured 19.524 ps, -56.2 % (limit 25 %) |
| wp_inv_1 | Y | rise | transition at 2 fF: model 59.573 ps, measured 41.445 ps, +43.7 % (limit 25 %) |
| wp_inv_1 | Y | rise | playback delay at 2 fF: model 12.979 ps, measured 26.346 ps, -50.7 % (limit 25 %) |
| wp_inv_1 | Y | rise | transition at 5 fF: model 120.578 ps, measured 84.148 ps, +43.3 % (limit 25 %) |
| wp_inv_1 | Y | rise | playback delay at 5 fF: model 26.270 ps, measured 46.080 ps, -43.0 % (limit 25 %) |
| wp_inv_1 | Y | rise | transition at 10 fF: model 222.253 ps, measured 155.330 ps, +43.1 % (limit 25 %) |
| wp_inv_1 | Y | rise | playback delay at 10 fF: model 48.421 ps, measured 78.420 ps, -38.3 % (limit 25 %) |
| wp_inv_1 | Y | rise | transition at 20 fF: model 425.603 ps, measured 297.700 ps, +43.0 % (limit 25 %) |
| wp_inv_1 | Y | rise | playback delay at 20 fF: model 92.724 ps, measured 142.769 ps, -35.1 % (limit 25 %) |
| wp_nand2_1 | Y | fall | intrinsic load: model 1.859 fF, measured 3.627 fF, -48.7 % (limit 25 %) |
| wp_nand2_1 | Y | fall | transition at 1 fF: model 32.285 ps, measured 22.239 ps, +45.2 % (limit 25 %) |
| wp_nand2_1 | Y | fall | playback delay at 1 fF: model 13.396 ps, measured 18.147 ps, -26.2 % (limit 25 %) |
| wp_nand2_1 | Y | fall | transition at 2 fF: model 43.577 ps, measured 29.841 ps, +46.0 % (limit 25 %) |
| wp_nand2_1 | Y | fall | transition at 5 fF: model 77.453 ps, measured 52.652 ps, +47.1 % (limit 25 %) |
| wp_nand2_1 | Y | fall | transition at 10 fF: model 133.912 ps, measured 90.678 ps, +47.7 % (limit 25 %) |
| wp_nand2_1 | Y | fall | transition at 20 fF: model 246.831 ps, measured 166.748 ps, +48.0 % (limit 25 %) |
| wp_nand2_1 | Y | rise | R_eq: model 6.392 kohm, measured 9.489 kohm, -32.6 % (limit 25 %) |
| wp_nand2_1 | Y | rise | intrinsic load: model 1.859 fF, measured 3.122 fF, -40.5 % (limit 25 %) |
| wp_nand2_1 | Y | rise | transition at 1 fF: model 58.141 ps, measured 37.853 ps, +53.6 % (limit 25 %) |
| wp_nand2_1 | Y | rise | playback delay at 1 fF: model 12.667 ps, measured 26.378 ps, -52.0 % (limit 25 %) |
| wp_nand2_1 | Y | rise | transition at 2 fF: model 78.476 ps, measured 52.071 ps, +50.7 % (limit 25 %) |
| wp_nand2_1 | Y | rise | playback delay at 2 fF: model 17.097 ps, measured 33.455 ps, -48.9 % (limit 25 %) |
| wp_nand2_1 | Y | rise | transition at 5 fF: model 139.481 ps, measured 94.762 ps, +47.2 % (limit 25 %) |
| wp_nand2_1 | Y | rise | playback delay at 5 fF: model 30.388 ps, measured 53.709 ps, -43.4 % (limit 25 %) |
| wp_nand2_1 | Y | rise | transition at 10 fF: model 241.156 ps, measured 165.938 ps, +45.3 % (limit 25 %) |
| wp_nand2_1 | Y | rise | playback delay at 10 fF: model 52.539 ps, measured 86.421 ps, -39.2 % (limit 25 %) |
| wp_nand2_1 | Y | rise | transition at 20 fF: model 444.505 ps, measured 308.304 ps, +44.2 % (limit 25 %) |
| wp_nand2_1 | Y | rise | playback delay at 20 fF: model 96.842 ps, measured 151.037 ps, -35.9 % (limit 25 %) |
| wp_nand3_1 | Y | fall | R_eq: model 6.759 kohm, measured 5.107 kohm, +32.4 % (limit 25 %) |
| wp_nand3_1 | Y | fall | intrinsic load: model 2.789 fF, measured 4.219 fF, -33.9 % (limit 25 %) |
| wp_nand3_1 | Y | fall | transition at 1 fF: model 42.782 ps, measured 29.609 ps, +44.5 % (limit 25 %) |
| wp_nand3_1 | Y | fall | transition at 2 fF: model 54.074 ps, measured 36.583 ps, +47.8 % (limit 25 %) |
| wp_nand3_1 | Y | fall | transition at 5 fF: model 87.949 ps, measured 57.406 ps, +53.2 % (limit 25 %) |
| wp_nand3_1 | Y | fall | transition at 10 fF: model 144.409 ps, measured 91.923 ps, +57.1 % (limit 25 %) |
| wp_nand3_1 | Y | fall | transition at 20 fF: model 257.327 ps, measured 160.654 ps, +60.2 % (limit 25 %) |
| wp_nand3_1 | Y | fall | playback delay at 20 fF: model 106.772 ps, measured 85.274 ps, +25.2 % (limit 25 %) |
| wp_nand3_1 | Y | rise | R_eq: model 6.392 kohm, measured 9.583 kohm, -33.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | intrinsic load: model 2.789 fF, measured 4.116 fF, -32.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | transition at 1 fF: model 77.043 ps, measured 48.473 ps, +58.9 % (limit 25 %) |
| wp_nand3_1 | Y | rise | playback delay at 1 fF: model 16.785 ps, measured 33.089 ps, -49.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | transition at 2 fF: model 97.378 ps, measured 62.690 ps, +55.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | playback delay at 2 fF: model 21.215 ps, measured 40.290 ps, -47.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | transition at 5 fF: model 158.383 ps, measured 105.373 ps, +50.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | playback delay at 5 fF: model 34.506 ps, measured 60.931 ps, -43.4 % (limit 25 %) |
| wp_nand3_1 | Y | rise | transition at 10 fF: model 260.058 ps, measured 176.545 ps, +47.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | playback delay at 10 fF: model 56.657 ps, measured 94.038 ps, -39.8 % (limit 25 %) |
| wp_nand3_1 | Y | rise | transition at 20 fF: model 463.408 ps, measured 318.907 ps, +45.3 % (limit 25 %) |
| wp_nand3_1 | Y | rise | playback delay at 20 fF: model 100.960 ps, measured 158.997 ps, -36.5 % (limit 25 %) |
| wp_nor2_1 | Y | fall | intrinsic load: model 1.859 fF, measured 6.482 fF, -71.3 % (limit 25 %) |
| wp_nor2_1 | Y | fall | transition at 1 fF: model 32.285 ps, measured 43.647 ps, -26.0 % (limit 25 %) |
| wp_nor2_1 | Y | fall | playback delay at 1 fF: model 13.396 ps, measured 39.235 ps, -65.9 % (limit 25 %) |
| wp_nor2_1 | Y | fall | playback delay at 2 fF: model 18.081 ps, measured 45.104 ps, -59.9 % (limit 25 %) |
| wp_nor2_1 | Y | fall | playback delay at 5 fF: model 32.137 ps, measured 61.811 ps, -48.0 % (limit 25 %) |
| wp_nor2_1 | Y | fall | playback delay at 10 fF: model 55.563 ps, measured 88.562 ps, -37.3 % (limit 25 %) |
| wp_nor2_1 | Y | fall | playback delay at 20 fF: model 102.416 ps, measured 140.812 ps, -27.3 % (limit 25 %) |
| wp_nor2_1 | Y | rise | R_eq: model 6.392 kohm, measured 9.838 kohm, -35.0 % (limit 25 %) |
| wp_nor2_1 | Y | rise | intrinsic load: model 1.859 fF, measured 4.848 fF, -61.7 % (limit 25 %) |
| wp_nor2_1 | Y | rise | playback delay at 1 fF: model 12.667 ps, measured 39.429 ps, -67.9 % (limit 25 %) |
| wp_nor2_1 | Y | rise | playback delay at 2 fF: model 17.097 ps, measured 46.474 ps, -63.2 % (limit 25 %) |
| wp_nor2_1 | Y | rise | transition at 5 fF: model 139.481 ps, measured 105.795 ps, +31.8 % (limit 25 %) |
| wp_nor2_1 | Y | rise | playback delay at 5 fF: model 30.388 ps, measured 67.077 ps, -54.7 % (limit 25 %) |
| wp_nor2_1 | Y | rise | transition at 10 fF: model 241.156 ps, measured 176.444 ps, +36.7 % (limit 25 %) |
| wp_nor2_1 | Y | rise | playback delay at 10 fF: model 52.539 ps, measured 100.992 ps, -48.0 % (limit 25 %) |
| wp_nor2_1 | Y | rise | transition at 20 fF: model 444.505 ps, measured 318.007 ps, +39.8 % (limit 25 %) |
| wp_nor2_1 | Y | rise | playback delay at 20 fF: model 96.842 ps, measured 168.530 ps, -42.5 % (limit 25 %) |
| wp_aoi21_1 | Y | fall | intrinsic load: model 2.276 fF, measured 7.205 fF, -68.4 % (limit 25 %) |
| wp_aoi21_1 | Y | fall | playback delay at 1 fF: model 15.347 ps, measured 33.499 ps, -54.2 % (limit 25 %) |
| wp_aoi21_1 | Y | fall | playback delay at 2 fF: model 20.033 ps, measured 38.234 ps, -47.6 % (limit 25 %) |
| wp_aoi21_1 | Y | fall | playback delay at 5 fF: model 34.089 ps, measured 51.542 ps, -33.9 % (limit 25 %) |
| wp_aoi21_1 | Y | fall | transition at 20 fF: model 251.534 ps, measured 187.484 ps, +34.2 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | R_eq: model 6.392 kohm, measured 9.946 kohm, -35.7 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | intrinsic load: model 2.276 fF, measured 6.028 fF, -62.3 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | playback delay at 1 fF: model 14.512 ps, measured 47.648 ps, -69.5 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | transition at 2 fF: model 86.945 ps, measured 69.503 ps, +25.1 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | playback delay at 2 fF: model 18.942 ps, measured 55.026 ps, -65.6 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | transition at 5 fF: model 147.950 ps, measured 111.676 ps, +32.5 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | playback delay at 5 fF: model 32.233 ps, measured 76.186 ps, -57.7 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | transition at 10 fF: model 249.625 ps, measured 182.306 ps, +36.9 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | playback delay at 10 fF: model 54.385 ps, measured 110.480 ps, -50.8 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | transition at 20 fF: model 452.975 ps, measured 323.845 ps, +39.9 % (limit 25 %) |
| wp_aoi21_1 | Y | rise | playback delay at 20 fF: model 98.687 ps, measured 178.293 ps, -44.6 % (limit 25 %) |
| wp_buf_1 | X | fall | intrinsic load: model 0.930 fF, measured 8.111 fF, -88.5 % (limit 25 %) |
| wp_buf_1 | X | fall | playback delay at 1 fF: model 9.041 ps, measured 46.925 ps, -80.7 % (limit 25 %) |
| wp_buf_1 | X | fall | playback delay at 2 fF: model 13.726 ps, measured 53.355 ps, -74.3 % (limit 25 %) |
| wp_buf_1 | X | fall | playback delay at 5 fF: model 27.782 ps, measured 70.159 ps, -60.4 % (limit 25 %) |
| wp_buf_1 | X | fall | playback delay at 10 fF: model 51.208 ps, measured 96.306 ps, -46.8 % (limit 25 %) |
| wp_buf_1 | X | fall | playback delay at 20 fF: model 98.061 ps, measured 147.789 ps, -33.6 % (limit 25 %) |
| wp_buf_1 | X | rise | R_eq: model 6.392 kohm, measured 9.421 kohm, -32.2 % (limit 25 %) |
| wp_buf_1 | X | rise | intrinsic load: model 0.930 fF, measured 5.627 fF, -83.5 % (limit 25 %) |
| wp_buf_1 | X | rise | transition at 1 fF: model 39.238 ps, measured 29.509 ps, +33.0 % (limit 25 %) |
| wp_buf_1 | X | rise | playback delay at 1 fF: model 8.549 ps, measured 42.505 ps, -79.9 % (limit 25 %) |
| wp_buf_1 | X | rise | transition at 2 fF: model 59.573 ps, measured 43.214 ps, +37.9 % (limit 25 %) |
| wp_buf_1 | X | rise | playback delay at 2 fF: model 12.979 ps, measured 49.591 ps, -73.8 % (limit 25 %) |
| wp_buf_1 | X | rise | transition at 5 fF: model 120.578 ps, measured 85.272 ps, +41.4 % (limit 25 %) |
| wp_buf_1 | X | rise | playback delay at 5 fF: model 26.270 ps, measured 69.546 ps, -62.2 % (limit 25 %) |
| wp_buf_1 | X | rise | transition at 10 fF: model 222.253 ps, measured 156.129 ps, +42.4 % (limit 25 %) |
| wp_buf_1 | X | rise | playback delay at 10 fF: model 48.421 ps, measured 101.954 ps, -52.5 % (limit 25 %) |
| wp_buf_1 | X | rise | transition at 20 fF: model 425.603 ps, measured 298.376 ps, +42.6 % (limit 25 %) |
| wp_buf_1 | X | rise | playback delay at 20 fF: model 92.724 ps, measured 166.320 ps, -44.2 % (limit 25 %) |

## Rules not applied

The shipped disagreement rule does not apply to the own cells, as the kit ships no values for them.

Each pin below lacks a value that the rule compares, so the rule is not applied to that value.

| cell | pin | rule | reason |
|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | Z | rise/fall asymmetry | no rise_capacitance or fall_capacitance measured |
| sky130_fd_sc_hd__ebufn_4 | Z | shipped disagreement | no rise_capacitance or fall_capacitance measured |

## Pins without a Miller part

The Miller part is not given for the pins below.

- sky130_fd_sc_hd__fa_1 A: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__fa_1 B: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__fa_1 CIN: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__ebufn_4 TE_B: no switching side state, so no Miller part.
- sky130_fd_sc_hd__ebufn_4 Z: no switching side state, so no Miller part.
- sky130_fd_sc_hd__inv_1 A: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__buf_1 A: not separable by side state: every side state switches an output.
- wp_inv_1 A: not separable by side state: every side state switches an output.
- wp_buf_1 A: not separable by side state: every side state switches an output.
