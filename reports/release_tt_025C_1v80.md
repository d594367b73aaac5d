# Release sign-off

Made by `make release` at commit cf14f5b3b4cf. Each configuration was run with `signoff run --release` on the complete libraries of `make lib` (`-D scope=lib`). A release needs SIGNOFF PASS on each and an empty `signoff/pending`.

## 1. Verdicts

The verdict of each configuration is given below.

| configuration | verdict | release run | checks not run |
|---|---|---|---|
| kit_cells | SIGNOFF PASS | yes | none |
| own_cells | SIGNOFF PASS | yes | none |

## 2. Figures

The figures of each run are given below.

| configuration | figure | value |
|---|---|---|
| kit_cells | kit_median_error_tt_025C_1v80_plain_pct | 12.28 |
| kit_cells | spec.ac_agreement | 0.6642 |
| kit_cells | spec.capacitance_median_error | 15.27 |
| kit_cells | spec.fall_capacitance_median_error | 20.74 |
| kit_cells | spec.rise_capacitance_median_error | 20.43 |
| own_cells | spec.ac_agreement | 0.1585 |
| own_cells | spec.fo4_delay_error | 0.663 |
| own_cells | spec.path_delay_error | 3.41 |

## 3. Items that did not pass

Every item whose status is not pass is listed below.

| configuration | check | item | status | text |
|---|---|---|---|---|
| kit_cells | goals |  | n/a | no [[goal]] has a bound |
| own_cells | reference |  | n/a | corner tt_025C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 25 C; no table was compared with the kit's |
| own_cells | goals |  | n/a | no [[goal]] has a bound |

## 4. Pending rows

`signoff/pending` holds 13 rows, so no release is made. They are listed below.

| key | reason |
|---|---|
| `unbuilt:arc/setup_rising` | sdfxtp_1 setup of D, SCD and SCE not built yet |
| `unbuilt:arc/hold_rising` | sdfxtp_1 hold of D, SCD and SCE not built yet |
| `unbuilt:arc/min_pulse_width` | sdfxtp_1 CLK pulse widths not built yet |
| `unbuilt:arc/three_state_enable` | ebufn_4 TE_B to Z enable arcs not built yet |
| `unbuilt:arc/three_state_disable` | ebufn_4 TE_B to Z disable arcs not built yet |
| `unbuilt:format/spef` | SPEF written and read by OpenSTA against ngspice not built yet |
| `unbuilt:format/sdf` | SDF written and read by OpenSTA not built yet |
| `unbuilt:wire/elmore` | Elmore and distributed RC wires not built yet |
| `unbuilt:corner/ss_100C_1v60` | comes after the tt library is complete |
| `unbuilt:corner/ff_n40C_1v95` | comes after the tt library is complete |
| `unbuilt:pool/scheduler` | --scheduler ADDRESS for an existing Dask cluster not built yet |
| `unbuilt:netlist/extracted` | extracted kit netlists with their 10 % bound not built yet |
| `unbuilt:kit/ihp-sg13g2` | IHP sg13g2_stdcell side by side, placed in a later release |

## 5. Libraries judged

The libraries read by each run are listed below with their SHA-256.

| configuration | file | sha256 |
|---|---|---|
| kit_cells | build/lib/tt_025C_1v80/kit_cells.lib | 3f38060742d59727 |
| kit_cells | build/sample/tt_025C_1v80/kit_cells.lib | 295c05f1426730e4 |
| kit_cells | liberty/tt_025C_1v80/kit_cells.lib | 295c05f1426730e4 |
| kit_cells | tests/faults/supply_current.patch | 7fedf55abfefd815 |
| own_cells | build/lib/tt_025C_1v80/own_cells.lib | 727cd5f4b3c2dc7b |
| own_cells | build/sample/tt_025C_1v80/own_cells.lib | 727cd5f4b3c2dc7b |
| own_cells | cells/wp_aoi21_1.spice | 9030dd6f9cfd9398 |
| own_cells | cells/wp_buf_1.spice | 720b2346ed0c2231 |
| own_cells | cells/wp_inv_1.spice | 73c43715e512ffaf |
| own_cells | cells/wp_nand2_1.spice | efdfe01ab2a9f20a |
| own_cells | cells/wp_nand3_1.spice | 53ef918577f018ae |
| own_cells | cells/wp_nor2_1.spice | db23870baf011047 |
| own_cells | liberty/tt_025C_1v80/own_cells.lib | 727cd5f4b3c2dc7b |
| own_cells | tests/faults/miller_factor.patch | d3d089611d735141 |
| own_cells | tests/faults/supply_current.patch | 7fedf55abfefd815 |
