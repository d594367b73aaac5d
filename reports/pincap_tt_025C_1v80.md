# Pin capacitance at tt_025C_1v80

Made by `weighpins run` at commit 4639fca2b2d4. Values are in fF, from the project's own ngspice runs on the kit's plain SPICE netlists. Errors are (measured - shipped) / shipped, in %. The AC ratio is |C_ac - capacitance| / max(5 % of capacitance, 0.1 fF), for the side state that gives the written value.

The bench figures are given below in the bench's own form.

```
capacitance_median_error_pct = 15.27
rise_capacitance_median_error_pct = 20.43
fall_capacitance_median_error_pct = 20.74
ac_worst_ratio = 0.6642
```

## Pins

The written values and the kit's shipped ones are listed in the table below.

| cell | pin | class | capacitance | rise | fall | Miller | AC | AC ratio | shipped C | shipped rise | shipped fall | error C | error rise | error fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | data | 4.050 | 3.694 | 3.681 | 0.439 | 4.053 | 0.02 | 4.443 | 4.606 | 4.279 | -8.8 | -19.8 | -14.0 |
| sky130_fd_sc_hd__a21oi_2 | A2 | data | 3.938 | 3.930 | 3.662 | 0.327 | 3.957 | 0.10 | 4.830 | 5.052 | 4.609 | -18.5 | -22.2 | -20.5 |
| sky130_fd_sc_hd__a21oi_2 | B1 | data | 4.113 | 4.267 | 3.457 | 1.523 | 4.110 | 0.01 | 4.413 | 4.707 | 4.119 | -6.8 | -9.3 | -16.1 |
| sky130_fd_sc_hd__mux2i_1 | A0 | data | 2.056 | 1.845 | 1.660 | 0.619 | 2.056 | 0.00 | 2.207 | 2.315 | 2.099 | -6.8 | -20.3 | -20.9 |
| sky130_fd_sc_hd__mux2i_1 | A1 | data | 2.056 | 1.845 | 1.660 | 0.619 | 2.056 | 0.00 | 2.260 | 2.364 | 2.155 | -9.0 | -22.0 | -23.0 |
| sky130_fd_sc_hd__mux2i_1 | S | select | 4.026 | 4.183 | 3.681 | 0.169 | 4.035 | 0.05 | 4.653 | 4.829 | 4.476 | -13.5 | -13.4 | -17.8 |
| sky130_fd_sc_hd__fa_1 | A | data | 3.879 | 3.967 | 3.847 | n/a | 3.903 | 0.12 | 6.729 | 6.896 | 6.561 | -42.4 | -42.5 | -41.4 |
| sky130_fd_sc_hd__fa_1 | B | data | 3.711 | 3.839 | 3.590 | n/a | 3.741 | 0.16 | 6.026 | 6.181 | 5.872 | -38.4 | -37.9 | -38.9 |
| sky130_fd_sc_hd__fa_1 | CIN | data | 2.826 | 2.744 | 2.561 | n/a | 2.853 | 0.19 | 4.523 | 4.583 | 4.463 | -37.5 | -40.1 | -42.6 |
| sky130_fd_sc_hd__nor3_4 | A | data | 8.088 | 7.986 | 7.361 | 0.830 | 8.112 | 0.06 | 8.674 | 9.128 | 8.219 | -6.8 | -12.5 | -10.4 |
| sky130_fd_sc_hd__nor3_4 | B | data | 8.103 | 8.324 | 6.907 | 0.907 | 8.116 | 0.03 | 9.004 | 9.629 | 8.379 | -10.0 | -13.5 | -17.6 |
| sky130_fd_sc_hd__nor3_4 | C | data | 8.226 | 9.091 | 6.550 | 3.057 | 8.224 | 0.01 | 8.384 | 9.008 | 7.761 | -1.9 | +0.9 | -15.6 |
| sky130_fd_sc_hd__ebufn_4 | A | data | 2.056 | 2.004 | 1.811 | -0.000 | 2.056 | 0.00 | 2.487 | 2.601 | 2.373 | -17.3 | -23.0 | -23.7 |
| sky130_fd_sc_hd__ebufn_4 | TE_B | enable | 5.819 | 5.937 | 5.622 | n/a | 5.830 | 0.04 | 6.868 | 7.476 | 6.259 | -15.3 | -20.6 | -10.2 |
| sky130_fd_sc_hd__ebufn_4 | Z | three-state output | 6.021 | - | - | n/a | 6.221 | 0.66 | 5.204 | - | - | +15.7 | - | - |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | clock | 1.331 | 1.334 | 1.175 | 0.000 | 1.330 | 0.01 | 1.776 | 1.858 | 1.693 | -25.0 | -28.2 | -30.6 |
| sky130_fd_sc_hd__sdfxtp_1 | D | data | 1.331 | 1.431 | 1.123 | 0.398 | 1.331 | 0.01 | 1.696 | 1.776 | 1.616 | -21.5 | -19.4 | -30.5 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | scan | 1.274 | 1.291 | 1.167 | 0.126 | 1.280 | 0.06 | 1.811 | 1.899 | 1.722 | -29.6 | -32.0 | -32.2 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | scan | 2.643 | 2.739 | 2.415 | 0.146 | 2.647 | 0.03 | 3.387 | 3.583 | 3.192 | -22.0 | -23.6 | -24.3 |
| sky130_fd_sc_hd__inv_1 | A | data | 2.056 | 1.986 | 1.799 | n/a | 2.056 | 0.00 | 2.302 | 2.390 | 2.214 | -10.7 | -16.9 | -18.7 |
| sky130_fd_sc_hd__buf_1 | A | data | 1.641 | 1.772 | 1.482 | n/a | 1.640 | 0.01 | 2.103 | 2.191 | 2.015 | -22.0 | -19.1 | -26.4 |
| sky130_fd_sc_hd__nand2_1 | A | data | 2.056 | 1.826 | 1.806 | 0.594 | 2.055 | 0.01 | 2.315 | 2.375 | 2.254 | -11.2 | -23.1 | -19.9 |
| sky130_fd_sc_hd__nand2_1 | B | data | 2.000 | 1.972 | 1.831 | 0.205 | 2.005 | 0.05 | 2.324 | 2.428 | 2.220 | -13.9 | -18.8 | -17.5 |

The Miller part is missing for the pins below.

- sky130_fd_sc_hd__fa_1 A: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__fa_1 B: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__fa_1 CIN: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__ebufn_4 TE_B: no switching side state, so no Miller part.
- sky130_fd_sc_hd__ebufn_4 Z: no switching side state, so no Miller part.
- sky130_fd_sc_hd__inv_1 A: not separable by side state: every side state switches an output.
- sky130_fd_sc_hd__buf_1 A: not separable by side state: every side state switches an output.

## Side states

Each side state's settled values (ramp start to end of hold), edge values (over the ramp) and AC value are listed in the table below. The written values come from the edges after one preconditioning pulse on the pin. The first rise and fall are the settled values of that pulse, which starts from the operating point, and are given for comparison only (a clock pin of a cell with storage has no such pulse, as its loading pulse serves instead). The residual is the larger of the two holds' |i - i_DC| at their end, as a share of the edge's peak.

| cell | pin | side state | class | settled rise | settled fall | first rise | first fall | edge rise | edge fall | AC | AC ratio | hold (ns) | residual |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=0 B1=0 | held | 2.920 | 2.925 | 2.826 | 2.927 | 2.920 | 2.901 | 2.928 | 0.02 | 2 | 7.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=0 B1=1 | held | 3.588 | 3.589 | 3.643 | 3.589 | 3.567 | 3.572 | 3.628 | 0.22 | 2 | 1.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=1 B1=0 | switching | 4.050 | 4.050 | 4.050 | 4.050 | 3.769 | 3.579 | 4.053 | 0.02 | 2 | 7.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=1 B1=1 | held | 3.610 | 3.611 | 3.610 | 3.611 | 3.600 | 3.582 | 3.639 | 0.16 | 2 | 2.9e-05 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=0 B1=0 | held | 3.590 | 3.591 | 3.647 | 3.591 | 3.584 | 3.574 | 3.624 | 0.18 | 2 | 2.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=0 B1=1 | held | 3.590 | 3.590 | 3.643 | 3.590 | 3.583 | 3.574 | 3.623 | 0.19 | 2 | 1.4e-05 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=1 B1=0 | switching | 3.938 | 3.938 | 3.980 | 3.938 | 3.826 | 3.557 | 3.957 | 0.10 | 2 | 1.3e-04 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=1 B1=1 | held | 3.610 | 3.611 | 3.610 | 3.611 | 3.605 | 3.582 | 3.638 | 0.15 | 2 | 2.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=0 A2=0 | switching | 4.113 | 4.113 | 4.113 | 4.113 | 4.103 | 3.435 | 4.112 | 0.00 | 2 | 9.0e-06 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=0 A2=1 | switching | 4.113 | 4.113 | 4.113 | 4.113 | 4.103 | 3.279 | 4.110 | 0.01 | 2 | 5.4e-06 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=1 A2=0 | switching | 4.113 | 4.113 | 4.113 | 4.113 | 4.088 | 3.228 | 4.110 | 0.01 | 2 | 5.2e-06 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=1 A2=1 | held | 2.589 | 2.589 | 2.589 | 2.589 | 2.584 | 2.585 | 2.613 | 0.18 | 2 | 1.3e-05 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=0 S=0 | switching | 2.056 | 2.056 | 2.056 | 2.056 | 1.776 | 1.594 | 2.056 | 0.00 | 2 | 9.2e-06 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=0 S=1 | held | 1.435 | 1.437 | 1.388 | 1.438 | 1.427 | 1.355 | 1.460 | 0.23 | 2 | 1.9e-05 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=1 S=0 | switching | 2.056 | 2.056 | 2.056 | 2.056 | 1.805 | 1.585 | 2.056 | 0.00 | 2 | 1.3e-05 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=1 S=1 | held | 1.262 | 1.262 | 1.291 | 1.262 | 1.242 | 1.260 | 1.293 | 0.31 | 2 | 2.6e-05 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=0 S=0 | held | 1.435 | 1.437 | 1.388 | 1.438 | 1.427 | 1.356 | 1.460 | 0.23 | 2 | 1.9e-05 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=0 S=1 | switching | 2.056 | 2.056 | 2.056 | 2.056 | 1.776 | 1.594 | 2.056 | 0.00 | 2 | 9.0e-06 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=1 S=0 | held | 1.262 | 1.262 | 1.291 | 1.262 | 1.242 | 1.260 | 1.293 | 0.31 | 2 | 2.6e-05 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=1 S=1 | switching | 2.056 | 2.056 | 2.056 | 2.056 | 1.805 | 1.585 | 2.056 | 0.00 | 2 | 3.3e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=0 A1=0 | held | 3.852 | 3.852 | 3.880 | 3.852 | 3.844 | 3.698 | 3.868 | 0.08 | 2 | 1.9e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=0 A1=1 | switching | 4.026 | 4.026 | 4.047 | 4.026 | 3.933 | 3.687 | 4.035 | 0.05 | 2 | 6.1e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=1 A1=0 | switching | 3.829 | 3.829 | 3.856 | 3.829 | 3.820 | 3.660 | 3.863 | 0.18 | 2 | 3.9e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=1 A1=1 | held | 3.857 | 3.857 | 3.857 | 3.857 | 3.848 | 3.698 | 3.874 | 0.09 | 2 | 4.9e-05 |
| sky130_fd_sc_hd__fa_1 | A | B=0 CIN=0 | switching | 3.856 | 3.856 | 3.917 | 3.856 | 3.808 | 3.743 | 3.894 | 0.20 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__fa_1 | A | B=0 CIN=1 | switching | 3.868 | 3.867 | 3.915 | 3.867 | 3.816 | 3.748 | 3.895 | 0.14 | 2 | 1.0e-04 |
| sky130_fd_sc_hd__fa_1 | A | B=1 CIN=0 | switching | 3.879 | 3.879 | 3.899 | 3.879 | 3.827 | 3.756 | 3.903 | 0.12 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__fa_1 | A | B=1 CIN=1 | switching | 3.875 | 3.875 | 3.889 | 3.875 | 3.831 | 3.750 | 3.897 | 0.11 | 2 | 9.6e-05 |
| sky130_fd_sc_hd__fa_1 | B | A=0 CIN=0 | switching | 3.437 | 3.439 | 3.433 | 3.439 | 3.404 | 3.252 | 3.490 | 0.30 | 2 | 5.3e-05 |
| sky130_fd_sc_hd__fa_1 | B | A=0 CIN=1 | switching | 3.700 | 3.700 | 3.705 | 3.700 | 3.780 | 3.414 | 3.699 | 0.01 | 2 | 1.8e-04 |
| sky130_fd_sc_hd__fa_1 | B | A=1 CIN=0 | switching | 3.711 | 3.711 | 3.710 | 3.717 | 3.549 | 3.522 | 3.741 | 0.16 | 2 | 3.1e-04 |
| sky130_fd_sc_hd__fa_1 | B | A=1 CIN=1 | switching | 3.532 | 3.527 | 3.659 | 3.530 | 3.422 | 3.412 | 3.535 | 0.01 | 2 | 9.3e-05 |
| sky130_fd_sc_hd__fa_1 | CIN | A=0 B=0 | switching | 2.825 | 2.826 | 2.818 | 2.827 | 2.678 | 2.482 | 2.853 | 0.19 | 2 | 1.2e-04 |
| sky130_fd_sc_hd__fa_1 | CIN | A=0 B=1 | switching | 2.433 | 2.433 | 2.376 | 2.438 | 2.662 | 2.501 | 2.427 | 0.05 | 2 | 5.4e-05 |
| sky130_fd_sc_hd__fa_1 | CIN | A=1 B=0 | switching | 2.419 | 2.419 | 2.374 | 2.422 | 2.664 | 2.447 | 2.418 | 0.01 | 2 | 2.7e-04 |
| sky130_fd_sc_hd__fa_1 | CIN | A=1 B=1 | switching | 2.778 | 2.778 | 2.778 | 2.778 | 2.572 | 2.409 | 2.790 | 0.08 | 2 | 1.3e-04 |
| sky130_fd_sc_hd__nor3_4 | A | B=0 C=0 | switching | 8.088 | 8.088 | 8.088 | 8.088 | 7.986 | 7.162 | 8.112 | 0.06 | 2 | 8.0e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=0 C=1 | held | 7.259 | 7.259 | 7.259 | 7.259 | 7.250 | 7.201 | 7.282 | 0.06 | 2 | 1.5e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=1 C=0 | held | 7.200 | 7.199 | 7.200 | 7.199 | 7.184 | 7.143 | 7.271 | 0.20 | 2 | 7.4e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=1 C=1 | held | 7.197 | 7.197 | 7.197 | 7.197 | 7.185 | 7.141 | 7.272 | 0.21 | 2 | 6.2e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=0 C=0 | switching | 8.103 | 8.102 | 8.103 | 8.102 | 8.038 | 6.656 | 8.116 | 0.03 | 2 | 4.7e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=0 C=1 | held | 7.196 | 7.195 | 7.196 | 7.195 | 7.172 | 6.965 | 7.273 | 0.21 | 2 | 8.9e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=1 C=0 | held | 5.129 | 5.123 | 5.134 | 5.124 | 5.117 | 5.119 | 5.161 | 0.13 | 2 | 4.1e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=1 C=1 | held | 6.073 | 6.027 | 7.094 | 6.053 | 6.046 | 6.023 | 5.985 | 0.29 | 2 | 1.6e-04 |
| sky130_fd_sc_hd__nor3_4 | C | A=0 B=0 | switching | 8.226 | 8.225 | 8.226 | 8.225 | 8.209 | 6.393 | 8.224 | 0.01 | 2 | 1.5e-05 |
| sky130_fd_sc_hd__nor3_4 | C | A=0 B=1 | held | 5.162 | 5.161 | 5.162 | 5.161 | 5.153 | 5.156 | 5.203 | 0.16 | 2 | 1.3e-05 |
| sky130_fd_sc_hd__nor3_4 | C | A=1 B=0 | held | 5.169 | 5.163 | 5.172 | 5.164 | 5.156 | 5.159 | 5.249 | 0.31 | 2 | 3.2e-05 |
| sky130_fd_sc_hd__nor3_4 | C | A=1 B=1 | held | 5.162 | 5.161 | 5.162 | 5.161 | 5.154 | 5.157 | 5.203 | 0.16 | 2 | 1.4e-05 |
| sky130_fd_sc_hd__ebufn_4 | A | TE_B=0 | switching | 2.056 | 2.056 | 2.056 | 2.056 | 1.974 | 1.770 | 2.056 | 0.00 | 2 | 3.8e-05 |
| sky130_fd_sc_hd__ebufn_4 | A | TE_B=1 | held | 2.056 | 2.056 | 2.056 | 2.056 | 2.042 | 1.818 | 2.056 | 0.00 | 2 | 1.9e-05 |
| sky130_fd_sc_hd__ebufn_4 | TE_B | A=0 | held | 5.757 | 5.757 | 5.757 | 5.757 | 5.745 | 5.497 | 5.821 | 0.22 | 2 | 9.4e-05 |
| sky130_fd_sc_hd__ebufn_4 | TE_B | A=1 | held | 5.819 | 5.819 | 5.819 | 5.819 | 5.811 | 5.566 | 5.830 | 0.04 | 2 | 3.3e-05 |
| sky130_fd_sc_hd__ebufn_4 | Z | A=0 TE_B=1 | held | 5.125 | 5.126 | 5.125 | 5.126 | 4.909 | 4.637 | 5.254 | 0.50 | 2 | 5.3e-04 |
| sky130_fd_sc_hd__ebufn_4 | Z | A=1 TE_B=1 | held | 6.021 | 6.020 | 6.351 | 6.020 | 5.406 | 5.629 | 6.221 | 0.66 | 2 | 6.8e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=0 SCE=0 IQ=0 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 3.7e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=0 SCE=0 IQ=1 | switching | 1.331 | 1.331 | - | - | 1.319 | 1.171 | 1.330 | 0.01 | 2 | 1.6e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=0 SCE=1 IQ=0 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 4.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=0 SCE=1 IQ=1 | switching | 1.331 | 1.331 | - | - | 1.320 | 1.171 | 1.330 | 0.01 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=1 SCE=0 IQ=0 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 4.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=1 SCE=0 IQ=1 | switching | 1.331 | 1.331 | - | - | 1.319 | 1.171 | 1.330 | 0.01 | 2 | 1.0e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=1 SCE=1 IQ=0 | switching | 1.331 | 1.331 | - | - | 1.317 | 1.170 | 1.330 | 0.01 | 2 | 8.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=0 SCD=1 SCE=1 IQ=1 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 7.4e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=0 SCE=0 IQ=0 | switching | 1.331 | 1.331 | - | - | 1.317 | 1.170 | 1.330 | 0.01 | 2 | 8.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=0 SCE=0 IQ=1 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 7.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=0 SCE=1 IQ=0 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 4.1e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=0 SCE=1 IQ=1 | switching | 1.331 | 1.331 | - | - | 1.319 | 1.171 | 1.330 | 0.01 | 2 | 1.6e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=1 SCE=0 IQ=0 | switching | 1.331 | 1.331 | - | - | 1.317 | 1.170 | 1.330 | 0.01 | 2 | 8.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=1 SCE=0 IQ=1 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 7.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=1 SCE=1 IQ=0 | switching | 1.331 | 1.331 | - | - | 1.317 | 1.170 | 1.330 | 0.01 | 2 | 8.4e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | D=1 SCD=1 SCE=1 IQ=1 | held | 1.331 | 1.331 | - | - | 1.318 | 1.171 | 1.330 | 0.01 | 2 | 8.7e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=0 SCE=0 IQ=0 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.217 | 1.038 | 1.331 | 0.01 | 2 | 7.9e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=0 SCE=0 IQ=1 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.217 | 1.038 | 1.331 | 0.01 | 2 | 8.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=0 SCE=1 IQ=0 | held | 0.931 | 0.933 | 0.901 | 0.933 | 0.925 | 0.876 | 0.949 | 0.16 | 2 | 6.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=0 SCE=1 IQ=1 | held | 0.931 | 0.933 | 0.901 | 0.933 | 0.925 | 0.876 | 0.949 | 0.16 | 2 | 6.7e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=1 SCE=0 IQ=0 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.217 | 1.038 | 1.331 | 0.01 | 2 | 8.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=1 SCE=0 IQ=1 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.217 | 1.038 | 1.331 | 0.01 | 2 | 8.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=1 SCE=1 IQ=0 | held | 0.815 | 0.813 | 0.836 | 0.814 | 0.801 | 0.814 | 0.829 | 0.14 | 2 | 8.3e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=0 SCD=1 SCE=1 IQ=1 | held | 0.809 | 0.809 | 0.827 | 0.809 | 0.795 | 0.807 | 0.829 | 0.20 | 2 | 3.1e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=0 SCE=0 IQ=0 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.322 | 1.135 | 1.331 | 0.01 | 2 | 5.8e-06 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=0 SCE=0 IQ=1 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.322 | 1.135 | 1.331 | 0.01 | 2 | 5.9e-06 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=0 SCE=1 IQ=0 | held | 0.931 | 0.933 | 0.901 | 0.933 | 0.925 | 0.863 | 0.949 | 0.16 | 2 | 8.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=0 SCE=1 IQ=1 | held | 0.931 | 0.933 | 0.901 | 0.933 | 0.925 | 0.863 | 0.949 | 0.16 | 2 | 8.6e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=1 SCE=0 IQ=0 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.322 | 1.135 | 1.331 | 0.01 | 2 | 5.8e-06 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=1 SCE=0 IQ=1 | switching | 1.331 | 1.331 | 1.331 | 1.331 | 1.322 | 1.135 | 1.331 | 0.01 | 2 | 6.0e-06 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=1 SCE=1 IQ=0 | held | 0.815 | 0.813 | 0.836 | 0.814 | 0.801 | 0.814 | 0.829 | 0.14 | 2 | 8.1e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK=1 SCD=1 SCE=1 IQ=1 | held | 0.809 | 0.809 | 0.827 | 0.809 | 0.795 | 0.807 | 0.829 | 0.20 | 2 | 3.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=0 SCE=0 IQ=0 | held | 1.148 | 1.148 | 1.165 | 1.148 | 1.145 | 1.139 | 1.171 | 0.23 | 2 | 9.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=0 SCE=0 IQ=1 | held | 1.148 | 1.148 | 1.165 | 1.148 | 1.145 | 1.139 | 1.171 | 0.23 | 2 | 9.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=0 SCE=1 IQ=0 | switching | 1.274 | 1.274 | 1.287 | 1.274 | 1.222 | 1.150 | 1.280 | 0.06 | 2 | 1.5e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=0 SCE=1 IQ=1 | switching | 1.274 | 1.274 | 1.274 | 1.274 | 1.222 | 1.150 | 1.280 | 0.06 | 2 | 1.5e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=1 SCE=0 IQ=0 | held | 1.149 | 1.149 | 1.166 | 1.149 | 1.145 | 1.139 | 1.171 | 0.22 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=1 SCE=0 IQ=1 | held | 1.149 | 1.149 | 1.166 | 1.149 | 1.145 | 1.139 | 1.171 | 0.22 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=1 SCE=1 IQ=0 | switching | 1.274 | 1.274 | 1.287 | 1.274 | 1.226 | 1.147 | 1.280 | 0.06 | 2 | 1.6e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=0 D=1 SCE=1 IQ=1 | switching | 1.274 | 1.274 | 1.274 | 1.274 | 1.226 | 1.147 | 1.280 | 0.06 | 2 | 1.6e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=0 SCE=0 IQ=0 | held | 1.148 | 1.148 | 1.165 | 1.148 | 1.145 | 1.139 | 1.171 | 0.23 | 2 | 9.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=0 SCE=0 IQ=1 | held | 1.148 | 1.148 | 1.165 | 1.148 | 1.145 | 1.139 | 1.171 | 0.23 | 2 | 9.8e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=0 SCE=1 IQ=0 | switching | 1.274 | 1.274 | 1.287 | 1.274 | 1.253 | 1.165 | 1.280 | 0.06 | 2 | 1.2e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=0 SCE=1 IQ=1 | switching | 1.274 | 1.274 | 1.274 | 1.274 | 1.253 | 1.165 | 1.280 | 0.06 | 2 | 1.2e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=1 SCE=0 IQ=0 | held | 1.149 | 1.149 | 1.166 | 1.149 | 1.145 | 1.139 | 1.171 | 0.22 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=1 SCE=0 IQ=1 | held | 1.149 | 1.149 | 1.166 | 1.149 | 1.145 | 1.139 | 1.171 | 0.22 | 2 | 1.1e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=1 SCE=1 IQ=0 | switching | 1.274 | 1.274 | 1.287 | 1.274 | 1.253 | 1.156 | 1.280 | 0.06 | 2 | 1.3e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK=1 D=1 SCE=1 IQ=1 | switching | 1.274 | 1.274 | 1.274 | 1.274 | 1.253 | 1.156 | 1.280 | 0.06 | 2 | 1.3e-04 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=0 SCD=0 IQ=0 | held | 2.279 | 2.281 | 2.249 | 2.281 | 2.279 | 2.183 | 2.281 | 0.00 | 2 | 1.9e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=0 SCD=0 IQ=1 | held | 2.279 | 2.281 | 2.249 | 2.281 | 2.279 | 2.183 | 2.281 | 0.00 | 2 | 1.9e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=0 SCD=1 IQ=0 | switching | 2.643 | 2.643 | 2.643 | 2.643 | 2.521 | 2.429 | 2.647 | 0.03 | 2 | 5.7e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=0 SCD=1 IQ=1 | switching | 2.643 | 2.643 | 2.643 | 2.643 | 2.521 | 2.429 | 2.647 | 0.03 | 2 | 6.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=1 SCD=0 IQ=0 | switching | 2.163 | 2.163 | 2.131 | 2.163 | 2.408 | 2.149 | 2.165 | 0.02 | 2 | 3.4e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=1 SCD=0 IQ=1 | switching | 2.163 | 2.163 | 2.131 | 2.163 | 2.408 | 2.149 | 2.165 | 0.02 | 2 | 3.4e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=1 SCD=1 IQ=0 | held | 2.497 | 2.497 | 2.497 | 2.497 | 2.488 | 2.427 | 2.507 | 0.09 | 2 | 8.1e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=0 D=1 SCD=1 IQ=1 | held | 2.497 | 2.497 | 2.497 | 2.497 | 2.488 | 2.427 | 2.507 | 0.09 | 2 | 8.2e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=0 SCD=0 IQ=0 | held | 2.279 | 2.281 | 2.249 | 2.281 | 2.281 | 2.188 | 2.281 | 0.00 | 2 | 1.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=0 SCD=0 IQ=1 | held | 2.279 | 2.281 | 2.249 | 2.281 | 2.281 | 2.188 | 2.281 | 0.00 | 2 | 1.0e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=0 SCD=1 IQ=0 | switching | 2.643 | 2.643 | 2.643 | 2.643 | 2.618 | 2.477 | 2.647 | 0.03 | 2 | 8.4e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=0 SCD=1 IQ=1 | switching | 2.643 | 2.643 | 2.643 | 2.643 | 2.618 | 2.477 | 2.647 | 0.03 | 2 | 8.2e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=1 SCD=0 IQ=0 | switching | 2.163 | 2.163 | 2.131 | 2.163 | 2.328 | 2.148 | 2.165 | 0.02 | 2 | 3.5e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=1 SCD=0 IQ=1 | switching | 2.163 | 2.163 | 2.130 | 2.163 | 2.328 | 2.148 | 2.165 | 0.02 | 2 | 3.5e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=1 SCD=1 IQ=0 | held | 2.497 | 2.497 | 2.497 | 2.497 | 2.486 | 2.428 | 2.507 | 0.09 | 2 | 8.4e-05 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK=1 D=1 SCD=1 IQ=1 | held | 2.497 | 2.497 | 2.497 | 2.497 | 2.486 | 2.428 | 2.507 | 0.09 | 2 | 8.4e-05 |
| sky130_fd_sc_hd__inv_1 | A | - | switching | 2.056 | 2.056 | 2.056 | 2.056 | 2.021 | 1.791 | 2.056 | 0.00 | 2 | 1.5e-05 |
| sky130_fd_sc_hd__buf_1 | A | - | switching | 1.641 | 1.641 | 1.641 | 1.641 | 1.636 | 1.521 | 1.640 | 0.01 | 2 | 4.2e-05 |
| sky130_fd_sc_hd__nand2_1 | A | B=0 | held | 1.460 | 1.463 | 1.413 | 1.464 | 1.461 | 1.451 | 1.464 | 0.01 | 2 | 7.5e-05 |
| sky130_fd_sc_hd__nand2_1 | A | B=1 | switching | 2.056 | 2.056 | 2.056 | 2.056 | 1.827 | 1.786 | 2.055 | 0.01 | 2 | 2.4e-06 |
| sky130_fd_sc_hd__nand2_1 | B | A=0 | held | 1.795 | 1.795 | 1.823 | 1.795 | 1.792 | 1.787 | 1.812 | 0.17 | 2 | 2.5e-05 |
| sky130_fd_sc_hd__nand2_1 | B | A=1 | switching | 2.000 | 2.000 | 2.022 | 2.000 | 1.913 | 1.769 | 2.005 | 0.05 | 2 | 1.3e-04 |
## Hand model

The hand model (Performance Characterization, section Propagation Delay) gives each input pin's capacitance as the gate overlap (C_GSO + C_GDO) W plus the channel C_ox W L of every gate on it, from the device sweeps and the widths of the cell's own netlist, with the Miller effect ignored. Its measured counterpart is the largest settled value of a held side state (of a switching one where the pin has none). The measured channel part is that value less the predicted overlap. The kit's plain netlists carry no AD, AS, PD or PS, so their junctions are what the models give for that geometry. Errors are (model - measured) / measured, in %.

| cell | pin | model | overlap | model channel | measured | measured channel | Miller | shipped | error |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.665 | 0.972 | 3.693 | 3.611 | 2.639 | 0.439 | 4.443 | +29.2 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 4.665 | 0.972 | 3.693 | 3.611 | 2.639 | 0.327 | 4.830 | +29.2 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 4.665 | 0.972 | 3.693 | 2.589 | 1.618 | 1.523 | 4.413 | +80.2 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 2.333 | 0.486 | 1.847 | 1.437 | 0.951 | 0.619 | 2.207 | +62.3 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.333 | 0.486 | 1.847 | 1.437 | 0.951 | 0.619 | 2.260 | +62.3 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.665 | 0.972 | 3.693 | 3.857 | 2.885 | 0.169 | 4.653 | +21.0 |
| sky130_fd_sc_hd__fa_1 | A | 4.809 | 1.110 | 3.699 | 3.879 | 2.769 | n/a | 6.729 | +24.0 |
| sky130_fd_sc_hd__fa_1 | B | 4.809 | 1.110 | 3.699 | 3.711 | 2.600 | n/a | 6.026 | +29.6 |
| sky130_fd_sc_hd__fa_1 | CIN | 3.607 | 0.833 | 2.774 | 2.826 | 1.994 | n/a | 4.523 | +27.6 |
| sky130_fd_sc_hd__nor3_4 | A | 9.330 | 1.944 | 7.387 | 7.259 | 5.315 | 0.830 | 8.674 | +28.5 |
| sky130_fd_sc_hd__nor3_4 | B | 9.330 | 1.944 | 7.387 | 7.196 | 5.252 | 0.907 | 9.004 | +29.7 |
| sky130_fd_sc_hd__nor3_4 | C | 9.330 | 1.944 | 7.387 | 5.169 | 3.225 | 3.057 | 8.384 | +80.5 |
| sky130_fd_sc_hd__ebufn_4 | A | 2.333 | 0.486 | 1.847 | 2.056 | 1.570 | -0.000 | 2.487 | +13.4 |
| sky130_fd_sc_hd__ebufn_4 | TE_B | 7.401 | 1.091 | 6.310 | 5.819 | 4.728 | n/a | 6.868 | +27.2 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | 1.499 | 0.313 | 1.186 | 1.331 | 1.018 | 0.000 | 1.776 | +12.6 |
| sky130_fd_sc_hd__sdfxtp_1 | D | 1.499 | 0.313 | 1.186 | 0.933 | 0.620 | 0.398 | 1.696 | +60.7 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | 1.499 | 0.313 | 1.186 | 1.149 | 0.836 | 0.126 | 1.811 | +30.5 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | 2.998 | 0.626 | 2.372 | 2.497 | 1.871 | 0.146 | 3.387 | +20.1 |
| sky130_fd_sc_hd__inv_1 | A | 2.333 | 0.486 | 1.847 | 2.056 | 1.570 | n/a | 2.302 | +13.4 |
| sky130_fd_sc_hd__buf_1 | A | 1.853 | 0.387 | 1.465 | 1.641 | 1.253 | n/a | 2.103 | +12.9 |
| sky130_fd_sc_hd__nand2_1 | A | 2.333 | 0.486 | 1.847 | 1.463 | 0.977 | 0.594 | 2.315 | +59.5 |
| sky130_fd_sc_hd__nand2_1 | B | 2.333 | 0.486 | 1.847 | 1.795 | 1.309 | 0.205 | 2.324 | +29.9 |

Each output's intrinsic load, 2 C_GDO W + C_DB W of every device on it, is given below. The own cells' measured counterpart (the intercept of a delay against load line) is in the own cells' report.

| cell | output | intrinsic load |
|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | Y | 3.832 |
| sky130_fd_sc_hd__mux2i_1 | Y | 2.543 |
| sky130_fd_sc_hd__fa_1 | COUT | 1.272 |
| sky130_fd_sc_hd__fa_1 | SUM | 1.272 |
| sky130_fd_sc_hd__nor3_4 | Y | 10.243 |
| sky130_fd_sc_hd__ebufn_4 | Z | 5.086 |
| sky130_fd_sc_hd__sdfxtp_1 | Q | 1.272 |
| sky130_fd_sc_hd__inv_1 | Y | 1.272 |
| sky130_fd_sc_hd__buf_1 | X | 1.011 |
| sky130_fd_sc_hd__nand2_1 | Y | 1.898 |

The notes below apply to the models used.

- sky130_fd_sc_hd__sdfxtp_1: sky130_fd_pr__special_nfet_01v8 took the parameters of the swept device of its kind.

## Definitions of the edge capacitance

Each input pin's rise and fall capacitance by every definition measured is given below in fF, each the largest over the side states. The definitions are listed in the table below, and `slew` is the one written.

| definition | measured as |
|---|---|
| edge | charge over the whole ramp, over VDD |
| half | charge from the ramp's start to the pin's 50 % point, over VDD / 2 |
| slew | charge while the pin crosses the slew thresholds (20 % to 80 %), over that part of VDD |
| match | the capacitor that gives a wp_inv_1 reference driver, driven by the 0.1 ns ramp, the same 50 % delay |

The medians of |measured - shipped| / shipped over the kit's input pins are given below (bound 25 %).

| definition | rise median (%) | fall median (%) | pins |
|---|---|---|---|
| edge | 22.68 | 22.35 | 22 |
| half | 22.28 | 28.17 | 22 |
| slew | 20.43 | 20.74 | 22 |
| match | 23.17 | 28.54 | 22 |

The values of each pin are given below.

| cell | pin | edge rise | edge fall | half rise | half fall | slew rise | slew fall | match rise | match fall | shipped rise | shipped fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | 3.769 | 3.582 | 3.801 | 3.304 | 3.694 | 3.681 | 3.728 | 3.306 | 4.606 | 4.279 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 3.826 | 3.582 | 3.810 | 3.311 | 3.930 | 3.662 | 3.733 | 3.318 | 5.052 | 4.609 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 4.103 | 3.435 | 3.777 | 3.241 | 4.267 | 3.457 | 3.684 | 3.193 | 4.707 | 4.119 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 1.805 | 1.594 | 1.853 | 1.603 | 1.845 | 1.660 | 1.821 | 1.574 | 2.315 | 2.099 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 1.805 | 1.594 | 1.854 | 1.603 | 1.845 | 1.660 | 1.821 | 1.574 | 2.364 | 2.155 |
| sky130_fd_sc_hd__mux2i_1 | S | 3.933 | 3.698 | 3.830 | 3.278 | 4.183 | 3.681 | 3.741 | 3.233 | 4.829 | 4.476 |
| sky130_fd_sc_hd__fa_1 | A | 3.831 | 3.756 | 3.797 | 3.673 | 3.967 | 3.847 | 3.747 | 3.643 | 6.896 | 6.561 |
| sky130_fd_sc_hd__fa_1 | B | 3.780 | 3.522 | 3.614 | 3.580 | 3.839 | 3.590 | 3.543 | 3.538 | 6.181 | 5.872 |
| sky130_fd_sc_hd__fa_1 | CIN | 2.678 | 2.501 | 2.606 | 2.606 | 2.744 | 2.561 | 2.589 | 2.603 | 4.583 | 4.463 |
| sky130_fd_sc_hd__nor3_4 | A | 7.986 | 7.201 | 7.674 | 6.742 | 7.986 | 7.361 | 7.664 | 6.739 | 9.128 | 8.219 |
| sky130_fd_sc_hd__nor3_4 | B | 8.038 | 6.965 | 7.417 | 6.506 | 8.324 | 6.907 | 7.379 | 6.486 | 9.629 | 8.379 |
| sky130_fd_sc_hd__nor3_4 | C | 8.209 | 6.393 | 7.294 | 6.420 | 9.091 | 6.550 | 7.260 | 6.359 | 9.008 | 7.761 |
| sky130_fd_sc_hd__ebufn_4 | A | 2.042 | 1.818 | 1.910 | 1.632 | 2.004 | 1.811 | 1.892 | 1.626 | 2.601 | 2.373 |
| sky130_fd_sc_hd__ebufn_4 | TE_B | 5.811 | 5.566 | 6.649 | 4.333 | 5.937 | 5.622 | 6.583 | 4.337 | 7.476 | 6.259 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK | 1.320 | 1.171 | 1.228 | 1.060 | 1.334 | 1.175 | 1.206 | 1.062 | 1.858 | 1.693 |
| sky130_fd_sc_hd__sdfxtp_1 | D | 1.322 | 1.135 | 1.193 | 1.039 | 1.431 | 1.123 | 1.147 | 1.022 | 1.776 | 1.616 |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | 1.253 | 1.165 | 1.226 | 1.052 | 1.291 | 1.167 | 1.195 | 1.056 | 1.899 | 1.722 |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | 2.618 | 2.477 | 2.454 | 2.106 | 2.739 | 2.415 | 2.398 | 2.095 | 3.583 | 3.192 |
| sky130_fd_sc_hd__inv_1 | A | 2.021 | 1.791 | 1.908 | 1.631 | 1.986 | 1.799 | 1.884 | 1.623 | 2.390 | 2.214 |
| sky130_fd_sc_hd__buf_1 | A | 1.636 | 1.521 | 1.525 | 1.303 | 1.772 | 1.482 | 1.464 | 1.291 | 2.191 | 2.015 |
| sky130_fd_sc_hd__nand2_1 | A | 1.827 | 1.786 | 1.883 | 1.619 | 1.826 | 1.806 | 1.858 | 1.599 | 2.375 | 2.254 |
| sky130_fd_sc_hd__nand2_1 | B | 1.913 | 1.787 | 1.907 | 1.656 | 1.972 | 1.831 | 1.870 | 1.642 | 2.428 | 2.220 |

## Output limits

Each output's `max_capacitance` is given below. It is the load at which the transition first reaches `default_max_transition` along the load axis, the least over the output's tables and slews, and a direct run at that load must give a transition within 5 % of the limit. Where the transition stays within the limit over the whole grid, the largest grid load is written and the limit lies beyond it.

| cell | output | max_capacitance (fF) | set by | slew (ns) | direct run (ns) | note |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | Y | 128.184 | sky130_fd_sc_hd__a21oi_2 A1 to Y rise | - | - | limit beyond the grid, largest grid load written |
| sky130_fd_sc_hd__mux2i_1 | Y | 68.674 | sky130_fd_sc_hd__mux2i_1 A0 to Y when !A1&!S rise | - | - | limit beyond the grid, largest grid load written |
| sky130_fd_sc_hd__fa_1 | COUT | 141.980 | sky130_fd_sc_hd__fa_1 B to COUT when !A&CIN rise | 1.5 | 1.5 | interpolated |
| sky130_fd_sc_hd__fa_1 | SUM | 141.903 | sky130_fd_sc_hd__fa_1 CIN to SUM when A&B rise | 1.5 | 1.5 | interpolated |
| sky130_fd_sc_hd__nor3_4 | Y | 153.819 | sky130_fd_sc_hd__nor3_4 A to Y rise | - | - | limit beyond the grid, largest grid load written |
| sky130_fd_sc_hd__ebufn_4 | Z | 224.940 | sky130_fd_sc_hd__ebufn_4 A to Z rise | - | - | limit beyond the grid, largest grid load written |
| sky130_fd_sc_hd__sdfxtp_1 | Q | 142.385 | sky130_fd_sc_hd__sdfxtp_1 CLK to Q rise | 0.05313 | 1.5 | interpolated |
| sky130_fd_sc_hd__inv_1 | Y | 138.747 | sky130_fd_sc_hd__inv_1 A to Y rise | 1.5 | 1.476 | interpolated |
| sky130_fd_sc_hd__buf_1 | X | 113.039 | sky130_fd_sc_hd__buf_1 A to X rise | 1.5 | 1.5 | interpolated |
| sky130_fd_sc_hd__nand2_1 | Y | 138.428 | sky130_fd_sc_hd__nand2_1 B to Y rise | 1.5 | 1.482 | interpolated |

## Error histograms

The signed error of each pin class is counted below, for `capacitance`, `rise_capacitance` and `fall_capacitance`. PNG histograms are written to the reports folder of the run's build output (build/reports/ for a full run).

```
clock (1 pins, capacitance)
   -30 % to  -25 %  # 1
data (17 pins, capacitance)
   -50 % to  -40 %  # 1
   -40 % to  -30 %  ## 2
   -25 % to  -20 %  ## 2
   -20 % to  -15 %  ## 2
   -15 % to  -10 %  #### 4
   -10 % to   -5 %  ##### 5
    -5 % to   +0 %  # 1
enable (1 pins, capacitance)
   -20 % to  -15 %  # 1
scan (2 pins, capacitance)
   -30 % to  -25 %  # 1
   -25 % to  -20 %  # 1
select (1 pins, capacitance)
   -15 % to  -10 %  # 1
three-state output (1 pins, capacitance)
   +15 % to  +20 %  # 1
clock (1 pins, rise_capacitance)
   -30 % to  -25 %  # 1
data (17 pins, rise_capacitance)
   -50 % to  -40 %  ## 2
   -40 % to  -30 %  # 1
   -25 % to  -20 %  ##### 5
   -20 % to  -15 %  ##### 5
   -15 % to  -10 %  ## 2
   -10 % to   -5 %  # 1
    +0 % to   +5 %  # 1
enable (1 pins, rise_capacitance)
   -25 % to  -20 %  # 1
scan (2 pins, rise_capacitance)
   -40 % to  -30 %  # 1
   -25 % to  -20 %  # 1
select (1 pins, rise_capacitance)
   -15 % to  -10 %  # 1
clock (1 pins, fall_capacitance)
   -40 % to  -30 %  # 1
data (17 pins, fall_capacitance)
   -50 % to  -40 %  ## 2
   -40 % to  -30 %  ## 2
   -30 % to  -25 %  # 1
   -25 % to  -20 %  #### 4
   -20 % to  -15 %  ###### 6
   -15 % to  -10 %  ## 2
enable (1 pins, fall_capacitance)
   -15 % to  -10 %  # 1
scan (2 pins, fall_capacitance)
   -40 % to  -30 %  # 1
   -25 % to  -20 %  # 1
select (1 pins, fall_capacitance)
   -20 % to  -15 %  # 1
```
