# Pin capacitance at tt_025C_1v80

Made by `weighpins run --corner tt_025C_1v80` at commit no commit. Values are in fF, from the project's own ngspice runs on the kit's plain SPICE netlists. Errors are (measured - shipped) / shipped, in %.

The bench figures are given below in the bench's own form.

```
capacitance_median_error_pct = 8.847
rise_capacitance_median_error_pct = 18.11
fall_capacitance_median_error_pct = 17.37
```

## Pins

The written values and the kit's shipped ones are listed in the table below.

| cell | pin | class | capacitance | rise | fall | Miller | shipped C | shipped rise | shipped fall | error C | error rise | error fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | data | 4.050 | 3.769 | 3.582 | 0.407 | 4.443 | 4.606 | 4.279 | -8.8 | -18.2 | -16.3 |
| sky130_fd_sc_hd__a21oi_2 | A2 | data | 3.980 | 3.866 | 3.582 | 0.334 | 4.830 | 5.052 | 4.609 | -17.6 | -23.5 | -22.3 |
| sky130_fd_sc_hd__a21oi_2 | B1 | data | 4.113 | 4.103 | 3.435 | 1.523 | 4.413 | 4.707 | 4.119 | -6.8 | -12.8 | -16.6 |
| sky130_fd_sc_hd__mux2i_1 | A0 | data | 2.056 | 1.805 | 1.594 | 0.618 | 2.207 | 2.315 | 2.099 | -6.8 | -22.0 | -24.1 |
| sky130_fd_sc_hd__mux2i_1 | A1 | data | 2.056 | 1.804 | 1.594 | 0.618 | 2.260 | 2.364 | 2.155 | -9.0 | -23.7 | -26.0 |
| sky130_fd_sc_hd__mux2i_1 | S | select | 4.047 | 3.955 | 3.698 | 0.167 | 4.653 | 4.829 | 4.476 | -13.0 | -18.1 | -17.4 |
| sky130_fd_sc_hd__nor3_4 | A | data | 8.088 | 7.986 | 7.201 | 0.830 | 8.674 | 9.128 | 8.219 | -6.8 | -12.5 | -12.4 |
| sky130_fd_sc_hd__nor3_4 | B | data | 8.103 | 8.038 | 6.965 | 0.907 | 9.004 | 9.629 | 8.379 | -10.0 | -16.5 | -16.9 |
| sky130_fd_sc_hd__nor3_4 | C | data | 8.226 | 8.209 | 6.393 | 3.053 | 8.384 | 9.008 | 7.761 | -1.9 | -8.9 | -17.6 |

## Side states

Each side state's settled values (ramp start to end of hold) and edge values (over the ramp) are listed in the table below. The residual is the larger of the two holds' |i - i_DC| at their end, as a share of the edge's peak.

| cell | pin | side state | class | settled rise | settled fall | edge rise | edge fall | hold (ns) | residual |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=0 B1=0 | held | 2.826 | 2.927 | 2.909 | 2.903 | 2 | 1.8e-04 |
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=0 B1=1 | held | 3.643 | 3.589 | 3.622 | 3.572 | 2 | 1.4e-05 |
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=1 B1=0 | switching | 4.050 | 4.050 | 3.769 | 3.579 | 2 | 7.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | A1 | A2=1 B1=1 | held | 3.610 | 3.611 | 3.600 | 3.582 | 2 | 2.9e-05 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=0 B1=0 | held | 3.647 | 3.591 | 3.640 | 3.574 | 2 | 2.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=0 B1=1 | held | 3.643 | 3.590 | 3.636 | 3.574 | 2 | 1.4e-05 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=1 B1=0 | switching | 3.980 | 3.938 | 3.866 | 3.557 | 2 | 1.3e-04 |
| sky130_fd_sc_hd__a21oi_2 | A2 | A1=1 B1=1 | held | 3.610 | 3.611 | 3.605 | 3.582 | 2 | 2.5e-05 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=0 A2=0 | switching | 4.113 | 4.113 | 4.103 | 3.435 | 2 | 8.8e-06 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=0 A2=1 | switching | 4.113 | 4.113 | 4.103 | 3.279 | 2 | 5.4e-06 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=1 A2=0 | switching | 4.113 | 4.113 | 4.087 | 3.228 | 2 | 5.7e-06 |
| sky130_fd_sc_hd__a21oi_2 | B1 | A1=1 A2=1 | held | 2.589 | 2.589 | 2.584 | 2.585 | 2 | 1.3e-05 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=0 S=0 | switching | 2.056 | 2.056 | 1.776 | 1.594 | 2 | 9.2e-06 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=0 S=1 | held | 1.388 | 1.438 | 1.421 | 1.356 | 2 | 1.0e-04 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=1 S=0 | switching | 2.056 | 2.056 | 1.805 | 1.585 | 2 | 1.2e-05 |
| sky130_fd_sc_hd__mux2i_1 | A0 | A1=1 S=1 | held | 1.291 | 1.262 | 1.270 | 1.260 | 2 | 2.6e-05 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=0 S=0 | held | 1.388 | 1.438 | 1.421 | 1.356 | 2 | 1.0e-04 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=0 S=1 | switching | 2.056 | 2.056 | 1.776 | 1.594 | 2 | 9.0e-06 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=1 S=0 | held | 1.291 | 1.262 | 1.270 | 1.260 | 2 | 2.6e-05 |
| sky130_fd_sc_hd__mux2i_1 | A1 | A0=1 S=1 | switching | 2.056 | 2.056 | 1.804 | 1.585 | 2 | 3.7e-06 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=0 A1=0 | held | 3.880 | 3.852 | 3.873 | 3.698 | 2 | 1.8e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=0 A1=1 | switching | 4.047 | 4.026 | 3.955 | 3.687 | 2 | 6.0e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=1 A1=0 | switching | 3.856 | 3.829 | 3.847 | 3.660 | 2 | 3.8e-05 |
| sky130_fd_sc_hd__mux2i_1 | S | A0=1 A1=1 | held | 3.857 | 3.857 | 3.848 | 3.698 | 2 | 4.8e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=0 C=0 | switching | 8.088 | 8.088 | 7.986 | 7.162 | 2 | 8.0e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=0 C=1 | held | 7.259 | 7.259 | 7.250 | 7.201 | 2 | 1.5e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=1 C=0 | held | 7.200 | 7.199 | 7.184 | 7.143 | 2 | 7.5e-05 |
| sky130_fd_sc_hd__nor3_4 | A | B=1 C=1 | held | 7.197 | 7.197 | 7.185 | 7.141 | 2 | 6.2e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=0 C=0 | switching | 8.103 | 8.102 | 8.038 | 6.656 | 2 | 4.7e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=0 C=1 | held | 7.196 | 7.195 | 7.172 | 6.965 | 2 | 8.9e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=1 C=0 | held | 5.134 | 5.124 | 5.120 | 5.120 | 2 | 6.2e-05 |
| sky130_fd_sc_hd__nor3_4 | B | A=1 C=1 | held | 7.094 | 6.053 | 6.827 | 6.049 | 2 | 2.9e-04 |
| sky130_fd_sc_hd__nor3_4 | C | A=0 B=0 | switching | 8.226 | 8.225 | 8.209 | 6.393 | 2 | 1.5e-05 |
| sky130_fd_sc_hd__nor3_4 | C | A=0 B=1 | held | 5.162 | 5.161 | 5.153 | 5.156 | 2 | 1.3e-05 |
| sky130_fd_sc_hd__nor3_4 | C | A=1 B=0 | held | 5.172 | 5.164 | 5.159 | 5.160 | 2 | 4.3e-05 |
| sky130_fd_sc_hd__nor3_4 | C | A=1 B=1 | held | 5.162 | 5.161 | 5.154 | 5.157 | 2 | 1.4e-05 |

## Error histograms

The signed error of each pin class is counted below, for `capacitance`, `rise_capacitance` and `fall_capacitance`.

```
data (8 pins, capacitance)
   -20 % to  -15 %  # 1
   -15 % to  -10 %  # 1
   -10 % to   -5 %  ##### 5
    -5 % to   +0 %  # 1
select (1 pins, capacitance)
   -15 % to  -10 %  # 1
data (8 pins, rise_capacitance)
   -25 % to  -20 %  ### 3
   -20 % to  -15 %  ## 2
   -15 % to  -10 %  ## 2
   -10 % to   -5 %  # 1
select (1 pins, rise_capacitance)
   -20 % to  -15 %  # 1
data (8 pins, fall_capacitance)
   -30 % to  -25 %  # 1
   -25 % to  -20 %  ## 2
   -20 % to  -15 %  #### 4
   -15 % to  -10 %  # 1
select (1 pins, fall_capacitance)
   -20 % to  -15 %  # 1
```
