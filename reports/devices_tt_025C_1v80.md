# Devices at tt_025C_1v80

Made by `weighpins run` at commit 4639fca2b2d4. Each device is W = 1 um and L = 0.15 um with contacted diffusion on both sides (AD = AS = W x 0.29 um, PD = PS = 2 (W + 0.29 um)), as the own cells use it. PMOS values are magnitudes.

## 1. Parameters

The parameters of the three devices are listed in the table below.

| device | I_DSAT (uA/um) | lambda (1/V) | V_t (V) | k' (uA/V^2/um) | C_GDO (fF/um) | C_GSO (fF/um) | C_ox (fF/um^2) | C_DB (fF/um) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 379.1 | 0.145 | 0.770 | 715.3 | 0.250 | 0.250 | 6.765 | 0.492 |
| sky130_fd_pr__pfet_01v8 | 105.3 | 0.415 | 0.768 | 198.0 | 0.080 | 0.080 | 8.011 | 0.451 |
| sky130_fd_pr__pfet_01v8_hvt | 86.7 | 0.308 | 0.888 | 208.3 | 0.080 | 0.080 | 7.914 | 0.466 |

## 2. Method

The measurements and their definitions are given in the table below.

| parameter | sweep | definition |
|---|---|---|
| I_DSAT | I_D against V_DS at V_GS = VDD | intercept of a least-squares line over V_DS from VDD/2 to VDD |
| lambda | the same line | slope over intercept |
| V_t | I_D against V_GS at V_DS = 50 mV | tangent at the largest gm, taken to I_D = 0 |
| k' | I_DSAT and V_t | 2 I_DSAT / (VDD - V_t)^2 |
| C_GDO, C_GSO | AC on the gate at V_GS = V_DS = 0 | drain and source currents |
| C_ox | AC on the gate at V_GS = VDD, V_DS = 0 | (C_gg - C_GSO - C_GDO) / (W L) |
| C_DB | AC on the drain, V_DB from 0 to VDD, V_GS = 0 | charge over the swing, less the gate-drain part |

Capacitances are taken at 1 MHz as C = Im(i) / (2 pi f). V_t is taken at the low drain bias without a correction for it.
