# Findings at tt_025C_1v80

Made by `weighpins run --sample` at commit 01d24f804fec with uncommitted changes, from the project's own ngspice runs on the kit's plain SPICE netlists.

The rules are listed in the table below.

| finding | condition |
|---|---|
| rise/fall asymmetry | the larger of `rise_capacitance` and `fall_capacitance` exceeds the smaller by more than 10 % |
| Miller share | the Miller part is more than 30 % of the largest settled switching value |
| shipped disagreement | \|measured - shipped\| / shipped is above 25 % |

The hand-model errors are not reported yet, as the hand model is not built.

The count of each kind is given below.

| finding | pins |
|---|---|
| rise/fall asymmetry | 12 |
| Miller share | 8 |
| shipped disagreement | 20 |

## Rise/fall asymmetry

| cell | pin | edge | measured |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | B1 | rise | rise_capacitance 4.103 fF, fall_capacitance 3.435 fF: the rise is 19.5 % larger (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | A0 | rise | rise_capacitance 1.805 fF, fall_capacitance 1.594 fF: the rise is 13.3 % larger (limit 10 %) |
| sky130_fd_sc_hd__mux2i_1 | A1 | rise | rise_capacitance 1.805 fF, fall_capacitance 1.594 fF: the rise is 13.2 % larger (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | A | rise | rise_capacitance 7.986 fF, fall_capacitance 7.201 fF: the rise is 10.9 % larger (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | B | rise | rise_capacitance 8.038 fF, fall_capacitance 6.965 fF: the rise is 15.4 % larger (limit 10 %) |
| sky130_fd_sc_hd__nor3_4 | C | rise | rise_capacitance 8.209 fF, fall_capacitance 6.393 fF: the rise is 28.4 % larger (limit 10 %) |
| sky130_fd_sc_hd__ebufn_4 | A | rise | rise_capacitance 2.042 fF, fall_capacitance 1.818 fF: the rise is 12.3 % larger (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise | rise_capacitance 1.320 fF, fall_capacitance 1.171 fF: the rise is 12.7 % larger (limit 10 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | rise | rise_capacitance 1.322 fF, fall_capacitance 1.135 fF: the rise is 16.5 % larger (limit 10 %) |
| sky130_fd_sc_hd__inv_1 | A | rise | rise_capacitance 2.021 fF, fall_capacitance 1.791 fF: the rise is 12.8 % larger (limit 10 %) |
| wp_nor2_1 | B | rise | rise_capacitance 2.410 fF, fall_capacitance 2.044 fF: the rise is 17.9 % larger (limit 10 %) |
| wp_aoi21_1 | B1 | rise | rise_capacitance 2.406 fF, fall_capacitance 2.153 fF: the rise is 11.8 % larger (limit 10 %) |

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
| sky130_fd_sc_hd__mux2i_1 | A1 | fall | fall_capacitance 1.594 fF measured, 2.155 fF shipped, -26.0 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | A | settled | capacitance 3.879 fF measured, 6.729 fF shipped, -42.4 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | A | rise | rise_capacitance 3.831 fF measured, 6.896 fF shipped, -44.4 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | A | fall | fall_capacitance 3.756 fF measured, 6.561 fF shipped, -42.7 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | settled | capacitance 3.711 fF measured, 6.026 fF shipped, -38.4 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | rise | rise_capacitance 3.780 fF measured, 6.181 fF shipped, -38.9 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | B | fall | fall_capacitance 3.522 fF measured, 5.872 fF shipped, -40.0 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | settled | capacitance 2.826 fF measured, 4.523 fF shipped, -37.5 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | rise | rise_capacitance 2.678 fF measured, 4.583 fF shipped, -41.6 % (limit 25 %) |
| sky130_fd_sc_hd__fa_1 | CIN | fall | fall_capacitance 2.501 fF measured, 4.463 fF shipped, -44.0 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | settled | capacitance 1.331 fF measured, 1.776 fF shipped, -25.0 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | rise | rise_capacitance 1.320 fF measured, 1.858 fF shipped, -29.0 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | fall | fall_capacitance 1.171 fF measured, 1.693 fF shipped, -30.9 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | rise | rise_capacitance 1.322 fF measured, 1.776 fF shipped, -25.6 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | D | fall | fall_capacitance 1.135 fF measured, 1.616 fF shipped, -29.8 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | settled | capacitance 1.274 fF measured, 1.811 fF shipped, -29.6 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | rise | rise_capacitance 1.253 fF measured, 1.899 fF shipped, -34.0 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | fall | fall_capacitance 1.165 fF measured, 1.722 fF shipped, -32.3 % (limit 25 %) |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | rise | rise_capacitance 2.618 fF measured, 3.583 fF shipped, -26.9 % (limit 25 %) |
| sky130_fd_sc_hd__buf_1 | A | rise | rise_capacitance 1.636 fF measured, 2.191 fF shipped, -25.3 % (limit 25 %) |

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
