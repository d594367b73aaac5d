# Kit cell timing at tt_025C_1v80

Made by `make release` at commit cf14f5b3b4cf. Each kit cell table of the run is one arc and output edge, refined from the kit's own index grid. Every entry of a table is compared with the kit's shipped value at the same slew and load, and its error is |own - kit| / |kit|, because some of the kit's delays lie below zero at slow ramps and light loads. The centre error is the largest |simulated - interpolated| at a cell centre in the last check, as a share of half the sign-off bound, so a value above 1 is a miss. Beside each median error is the share of the same entries whose own value is below the kit's (own < kit, by sign), and an entry equal to the kit's is not counted as below.

## 1. Overall error

The median errors over all compared entries are given below, each with the share of its entries whose own value is below the kit's. The first row's median is the figure that signoff's `reference` check holds to 25 %.

| entries | count | median error (%) | below kit (%) |
|---|---|---|---|
| delays and transitions | 12062 | 12.3 | 79.0 |
| delays | 6031 | 14.8 | 81.8 |
| transitions | 6031 | 10.4 | 76.2 |

## 2. Error by arc type

The errors of each timing type are given below, delays and transitions apart, with the worst entry and the share of entries whose own value is below the kit's.

| timing type | entries | count | median error (%) | worst error (%) | below kit (%) |
|---|---|---|---|---|---|
| combinational | delays | 5933 | 14.6 | 8895.2 | 81.6 |
| combinational | transitions | 5933 | 10.4 | 66.8 | 76.3 |
| rising_edge | delays | 98 | 33.7 | 49.6 | 94.9 |
| rising_edge | transitions | 98 | 13.9 | 38.9 | 71.4 |

## 3. Tables

Each table of the run is listed below with the errors of its delay and transition entries and the share of each whose own value is below the kit's.

| cell | arc | edge | sense | grid (slews x loads) | rounds | transients | centre error | written | delay entries | delay median (%) | delay below kit (%) | delay worst (%) | transition median (%) | transition below kit (%) | transition worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | `A1-Y` | rise | negative_unate | 8 x 7 | 1 | 106 | 0.76 | yes | 56 | 15.1 | 100.0 | 35.4 | 10.1 | 100.0 | 36.5 |
| sky130_fd_sc_hd__a21oi_2 | `A1-Y` | fall | negative_unate | 12 x 10 | 2 | 279 | 0.69 | yes | 120 | 7.2 | 31.7 | 23.4 | 5.5 | 45.8 | 27.5 |
| sky130_fd_sc_hd__a21oi_2 | `A2-Y` | rise | negative_unate | 8 x 7 | 1 | 105 | 0.61 | yes | 56 | 10.1 | 100.0 | 28.1 | 6.5 | 100.0 | 27.2 |
| sky130_fd_sc_hd__a21oi_2 | `A2-Y` | fall | negative_unate | 11 x 10 | 2 | 248 | 0.64 | yes | 110 | 5.2 | 52.7 | 35.1 | 5.4 | 51.8 | 27.2 |
| sky130_fd_sc_hd__a21oi_2 | `B1-Y@!A1&!A2` | rise | negative_unate | 11 x 10 | 2 | 242 | 0.61 | yes | 110 | 29.9 | 100.0 | 62.4 | 30.9 | 100.0 | 66.8 |
| sky130_fd_sc_hd__a21oi_2 | `B1-Y@!A1&!A2` | fall | negative_unate | 13 x 14 | 2 | 397 | 0.91 | yes | 182 | 5.9 | 62.6 | 8452.6 | 14.2 | 96.2 | 52.9 |
| sky130_fd_sc_hd__a21oi_2 | `B1-Y@!A1&A2` | rise | negative_unate | 11 x 8 | 1 | 188 | 0.98 | yes | 88 | 17.0 | 100.0 | 53.1 | 14.8 | 100.0 | 51.5 |
| sky130_fd_sc_hd__a21oi_2 | `B1-Y@!A1&A2` | fall | negative_unate | 13 x 14 | 2 | 397 | 0.94 | yes | 182 | 5.9 | 60.4 | 8895.2 | 14.6 | 96.2 | 52.9 |
| sky130_fd_sc_hd__a21oi_2 | `B1-Y@A1&!A2` | rise | negative_unate | 10 x 7 | 1 | 151 | 0.84 | yes | 70 | 5.8 | 100.0 | 20.7 | 8.1 | 100.0 | 26.8 |
| sky130_fd_sc_hd__a21oi_2 | `B1-Y@A1&!A2` | fall | negative_unate | 14 x 14 | 3 | 431 | 0.67 | yes | 196 | 6.4 | 53.1 | 6372.8 | 2.9 | 82.7 | 26.4 |
| sky130_fd_sc_hd__mux2i_1 | `A0-Y@!A1&!S` | rise | negative_unate | 9 x 7 | 1 | 126 | 0.85 | yes | 63 | 8.2 | 69.8 | 44.6 | 6.1 | 14.3 | 16.8 |
| sky130_fd_sc_hd__mux2i_1 | `A0-Y@!A1&!S` | fall | negative_unate | 12 x 10 | 2 | 276 | 0.66 | yes | 120 | 7.3 | 99.2 | 52.5 | 7.6 | 100.0 | 29.8 |
| sky130_fd_sc_hd__mux2i_1 | `A0-Y@A1&!S` | rise | negative_unate | 11 x 7 | 1 | 168 | 0.77 | yes | 77 | 4.2 | 51.9 | 18.1 | 6.3 | 62.3 | 23.9 |
| sky130_fd_sc_hd__mux2i_1 | `A0-Y@A1&!S` | fall | negative_unate | 13 x 12 | 2 | 343 | 0.80 | yes | 156 | 17.9 | 100.0 | 112.7 | 6.4 | 55.8 | 25.0 |
| sky130_fd_sc_hd__mux2i_1 | `A1-Y@!A0&S` | rise | negative_unate | 9 x 7 | 1 | 126 | 0.85 | yes | 63 | 12.0 | 98.4 | 48.1 | 3.0 | 23.8 | 14.3 |
| sky130_fd_sc_hd__mux2i_1 | `A1-Y@!A0&S` | fall | negative_unate | 12 x 10 | 2 | 276 | 0.66 | yes | 120 | 10.6 | 100.0 | 58.3 | 10.7 | 100.0 | 38.5 |
| sky130_fd_sc_hd__mux2i_1 | `A1-Y@A0&S` | rise | negative_unate | 11 x 7 | 1 | 168 | 0.77 | yes | 77 | 5.8 | 85.7 | 23.3 | 6.6 | 74.0 | 25.5 |
| sky130_fd_sc_hd__mux2i_1 | `A1-Y@A0&S` | fall | negative_unate | 13 x 12 | 2 | 343 | 0.80 | yes | 156 | 21.3 | 100.0 | 111.1 | 8.0 | 70.5 | 34.2 |
| sky130_fd_sc_hd__mux2i_1 | `S-Y@!A0&A1` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.91 | yes | 49 | 5.1 | 63.3 | 22.0 | 6.4 | 59.2 | 22.1 |
| sky130_fd_sc_hd__mux2i_1 | `S-Y@!A0&A1` | fall | negative_unate | 11 x 9 | 2 | 222 | 0.62 | yes | 99 | 12.7 | 100.0 | 51.6 | 10.0 | 100.0 | 34.5 |
| sky130_fd_sc_hd__mux2i_1 | `S-Y@A0&!A1` | rise | positive_unate | 8 x 7 | 1 | 106 | 0.38 | yes | 56 | 21.4 | 100.0 | 54.8 | 7.7 | 71.4 | 25.8 |
| sky130_fd_sc_hd__mux2i_1 | `S-Y@A0&!A1` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.65 | yes | 49 | 8.8 | 85.7 | 25.0 | 14.4 | 100.0 | 28.6 |
| sky130_fd_sc_hd__fa_1 | `A-COUT@!B&CIN` | rise | positive_unate | 9 x 7 | 1 | 127 | 0.59 | yes | 63 | 21.4 | 87.3 | 37.4 | 10.5 | 57.1 | 36.2 |
| sky130_fd_sc_hd__fa_1 | `A-COUT@!B&CIN` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.63 | yes | 49 | 26.7 | 100.0 | 40.1 | 20.9 | 100.0 | 35.6 |
| sky130_fd_sc_hd__fa_1 | `A-COUT@B&!CIN` | rise | positive_unate | 9 x 7 | 1 | 127 | 0.58 | yes | 63 | 21.7 | 87.3 | 37.8 | 10.5 | 55.6 | 36.0 |
| sky130_fd_sc_hd__fa_1 | `A-COUT@B&!CIN` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.64 | yes | 49 | 27.3 | 100.0 | 41.2 | 21.7 | 100.0 | 36.9 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@!B&!CIN` | rise | positive_unate | 9 x 7 | 1 | 128 | 0.60 | yes | 63 | 19.7 | 85.7 | 43.1 | 9.7 | 57.1 | 41.9 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@!B&!CIN` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.70 | yes | 49 | 21.8 | 100.0 | 30.6 | 21.4 | 100.0 | 31.2 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@!B&CIN` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.47 | yes | 49 | 22.3 | 100.0 | 34.5 | 9.8 | 57.1 | 36.9 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@!B&CIN` | fall | negative_unate | 7 x 7 | 0 | 85 | 0.78 | yes | 49 | 26.1 | 100.0 | 31.3 | 21.7 | 100.0 | 34.8 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@B&!CIN` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.47 | yes | 49 | 22.6 | 100.0 | 34.8 | 9.8 | 57.1 | 47.3 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@B&!CIN` | fall | negative_unate | 7 x 7 | 0 | 85 | 0.84 | yes | 49 | 31.5 | 100.0 | 40.1 | 12.0 | 100.0 | 37.6 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@B&CIN` | rise | positive_unate | 8 x 7 | 1 | 107 | 0.58 | yes | 56 | 13.7 | 76.8 | 26.2 | 9.8 | 57.1 | 32.8 |
| sky130_fd_sc_hd__fa_1 | `A-SUM@B&CIN` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.64 | yes | 49 | 37.2 | 100.0 | 50.5 | 33.4 | 100.0 | 49.6 |
| sky130_fd_sc_hd__fa_1 | `B-COUT@!A&CIN` | rise | positive_unate | 8 x 7 | 1 | 107 | 0.59 | yes | 56 | 22.1 | 87.5 | 38.9 | 10.5 | 57.1 | 37.8 |
| sky130_fd_sc_hd__fa_1 | `B-COUT@!A&CIN` | fall | positive_unate | 8 x 7 | 1 | 106 | 0.37 | yes | 56 | 21.3 | 100.0 | 31.7 | 20.6 | 100.0 | 35.8 |
| sky130_fd_sc_hd__fa_1 | `B-COUT@A&!CIN` | rise | positive_unate | 9 x 7 | 1 | 128 | 0.59 | yes | 63 | 17.7 | 85.7 | 34.2 | 10.5 | 57.1 | 42.3 |
| sky130_fd_sc_hd__fa_1 | `B-COUT@A&!CIN` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.64 | yes | 49 | 31.2 | 100.0 | 43.7 | 19.7 | 100.0 | 41.2 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@!A&!CIN` | rise | positive_unate | 9 x 7 | 1 | 128 | 0.63 | yes | 63 | 24.4 | 87.3 | 42.6 | 9.8 | 57.1 | 45.0 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@!A&!CIN` | fall | positive_unate | 8 x 7 | 1 | 105 | 0.30 | yes | 56 | 18.9 | 100.0 | 27.3 | 20.1 | 100.0 | 30.7 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@!A&CIN` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.67 | yes | 49 | 17.9 | 100.0 | 28.0 | 9.9 | 57.1 | 36.8 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@!A&CIN` | fall | negative_unate | 7 x 7 | 0 | 85 | 0.70 | yes | 49 | 26.9 | 100.0 | 32.9 | 21.2 | 100.0 | 34.3 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@A&!CIN` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.45 | yes | 49 | 26.5 | 100.0 | 34.3 | 9.9 | 57.1 | 46.0 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@A&!CIN` | fall | negative_unate | 7 x 7 | 0 | 85 | 0.85 | yes | 49 | 33.0 | 100.0 | 44.2 | 14.9 | 100.0 | 39.4 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@A&CIN` | rise | positive_unate | 8 x 7 | 1 | 107 | 0.58 | yes | 56 | 12.2 | 76.8 | 24.6 | 9.9 | 57.1 | 32.9 |
| sky130_fd_sc_hd__fa_1 | `B-SUM@A&CIN` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.66 | yes | 49 | 39.5 | 100.0 | 53.2 | 35.6 | 100.0 | 52.9 |
| sky130_fd_sc_hd__fa_1 | `CIN-COUT@!A&B` | rise | positive_unate | 9 x 7 | 1 | 128 | 0.68 | yes | 63 | 20.8 | 87.3 | 35.9 | 10.5 | 57.1 | 37.6 |
| sky130_fd_sc_hd__fa_1 | `CIN-COUT@!A&B` | fall | positive_unate | 8 x 7 | 1 | 106 | 0.44 | yes | 56 | 21.2 | 100.0 | 33.5 | 18.5 | 100.0 | 34.8 |
| sky130_fd_sc_hd__fa_1 | `CIN-COUT@A&!B` | rise | positive_unate | 9 x 7 | 1 | 128 | 0.61 | yes | 63 | 21.1 | 87.3 | 34.6 | 10.6 | 57.1 | 43.6 |
| sky130_fd_sc_hd__fa_1 | `CIN-COUT@A&!B` | fall | positive_unate | 8 x 7 | 1 | 105 | 0.89 | yes | 56 | 24.7 | 100.0 | 42.7 | 11.5 | 100.0 | 38.1 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@!A&!B` | rise | positive_unate | 9 x 7 | 1 | 127 | 0.65 | yes | 63 | 24.6 | 87.3 | 46.5 | 9.6 | 57.1 | 38.8 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@!A&!B` | fall | positive_unate | 8 x 7 | 1 | 105 | 0.56 | yes | 56 | 18.9 | 100.0 | 26.9 | 19.5 | 100.0 | 31.0 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@!A&B` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.66 | yes | 49 | 18.0 | 100.0 | 29.3 | 9.8 | 57.1 | 39.4 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@!A&B` | fall | negative_unate | 7 x 7 | 0 | 85 | 0.74 | yes | 49 | 26.7 | 100.0 | 30.5 | 21.2 | 100.0 | 34.9 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@A&!B` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.65 | yes | 49 | 21.1 | 100.0 | 33.5 | 9.9 | 57.1 | 35.6 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@A&!B` | fall | negative_unate | 7 x 7 | 0 | 85 | 0.78 | yes | 49 | 31.3 | 100.0 | 37.2 | 23.2 | 100.0 | 38.7 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@A&B` | rise | positive_unate | 9 x 7 | 1 | 127 | 0.57 | yes | 63 | 11.3 | 76.2 | 23.7 | 9.7 | 57.1 | 32.5 |
| sky130_fd_sc_hd__fa_1 | `CIN-SUM@A&B` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.87 | yes | 49 | 41.4 | 100.0 | 59.3 | 32.6 | 100.0 | 55.3 |
| sky130_fd_sc_hd__nor3_4 | `A-Y` | rise | negative_unate | 7 x 7 | 0 | 85 | 0.84 | yes | 49 | 22.1 | 100.0 | 39.0 | 21.7 | 100.0 | 41.4 |
| sky130_fd_sc_hd__nor3_4 | `A-Y` | fall | negative_unate | 12 x 10 | 2 | 272 | 0.70 | yes | 120 | 9.4 | 90.0 | 34.2 | 18.6 | 100.0 | 48.2 |
| sky130_fd_sc_hd__nor3_4 | `B-Y` | rise | negative_unate | 8 x 7 | 1 | 106 | 0.68 | yes | 56 | 20.2 | 100.0 | 39.8 | 17.8 | 100.0 | 41.5 |
| sky130_fd_sc_hd__nor3_4 | `B-Y` | fall | negative_unate | 13 x 10 | 2 | 293 | 0.92 | yes | 130 | 10.3 | 86.9 | 109.3 | 14.6 | 100.0 | 47.2 |
| sky130_fd_sc_hd__nor3_4 | `C-Y` | rise | negative_unate | 11 x 7 | 2 | 169 | 0.42 | yes | 77 | 18.6 | 100.0 | 42.7 | 22.2 | 100.0 | 43.0 |
| sky130_fd_sc_hd__nor3_4 | `C-Y` | fall | negative_unate | 13 x 13 | 2 | 371 | 0.72 | yes | 169 | 12.8 | 85.8 | 1466.3 | 14.6 | 100.0 | 49.1 |
| sky130_fd_sc_hd__ebufn_4 | `A-Z` | rise | positive_unate | 8 x 7 | 1 | 107 | 0.42 | yes | 56 | 14.7 | 100.0 | 20.3 | 12.8 | 57.1 | 26.6 |
| sky130_fd_sc_hd__ebufn_4 | `A-Z` | fall | positive_unate | 7 x 7 | 0 | 85 | 0.90 | yes | 49 | 4.8 | 83.7 | 12.6 | 10.3 | 61.2 | 15.5 |
| sky130_fd_sc_hd__sdfxtp_1 | `CLK-Q` | rise | non_unate | 7 x 7 | 0 | 85 | 0.76 | yes | 49 | 28.8 | 89.8 | 45.2 | 13.6 | 42.9 | 38.9 |
| sky130_fd_sc_hd__sdfxtp_1 | `CLK-Q` | fall | non_unate | 7 x 7 | 0 | 85 | 0.88 | yes | 49 | 37.9 | 100.0 | 49.6 | 15.8 | 100.0 | 38.0 |
| sky130_fd_sc_hd__inv_1 | `A-Y` | rise | negative_unate | 11 x 11 | 2 | 250 | 0.79 | yes | 121 | 19.8 | 6.6 | 35.1 | 12.9 | 26.4 | 29.9 |
| sky130_fd_sc_hd__inv_1 | `A-Y` | fall | negative_unate | 15 x 16 | 2 | 513 | 0.80 | yes | 240 | 10.3 | 100.0 | 298.0 | 6.0 | 94.2 | 42.5 |
| sky130_fd_sc_hd__buf_1 | `A-X` | rise | positive_unate | 9 x 7 | 1 | 128 | 0.84 | yes | 63 | 13.7 | 63.5 | 51.2 | 14.2 | 42.9 | 32.2 |
| sky130_fd_sc_hd__buf_1 | `A-X` | fall | positive_unate | 8 x 7 | 1 | 105 | 0.58 | yes | 56 | 6.8 | 100.0 | 24.8 | 11.0 | 100.0 | 37.6 |
| sky130_fd_sc_hd__nand2_1 | `A-Y` | rise | negative_unate | 11 x 10 | 1 | 223 | 0.91 | yes | 110 | 11.3 | 10.9 | 19.1 | 10.1 | 28.2 | 21.4 |
| sky130_fd_sc_hd__nand2_1 | `A-Y` | fall | negative_unate | 13 x 14 | 2 | 388 | 0.88 | yes | 182 | 5.1 | 54.9 | 182.6 | 4.3 | 51.1 | 27.9 |
| sky130_fd_sc_hd__nand2_1 | `B-Y` | rise | negative_unate | 11 x 10 | 2 | 233 | 0.60 | yes | 110 | 10.9 | 9.1 | 19.4 | 10.1 | 26.4 | 20.2 |
| sky130_fd_sc_hd__nand2_1 | `B-Y` | fall | negative_unate | 12 x 12 | 3 | 315 | 0.87 | yes | 144 | 5.7 | 72.2 | 119.3 | 4.2 | 54.2 | 27.8 |
