# Power gates of the written library

Written by `cutab verify build/new_cells.lib --corner tt_025C_1v80 --kit $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --pending signoff/pending --grids grids --build build --quiet --summary reports/power_gates.md` at commit 012d4bac7d6398b99039fc1b03a0bab35dd229e5 (with uncommitted changes) on 2026-12-23 15:43 UTC, from build/new_cells.lib as the build of that commit left it. build/reports/verify.txt of the same run has every figure.

## Kit comparison

Relative error of our internal power against the kit's event energy (the arc plus the related pin's input-pin value for the input edge of the event) at the kit's grid points, one for each input edge that makes the output edge, per cell and output direction. The bound on the median is 40%.

The offset is the median of our energy less the kit's event energy.

| cell | output | direction | events | median | worst | offset | result |
|---|---|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd__a21oi_2 | Y | fall | 147 | 5.5% | 9116% | -2.03 fJ | pass |
| sky130_fd_sc_hd__a21oi_2 | Y | rise | 147 | 14.1% | 38% | -5.26 fJ | pass |
| sky130_fd_sc_hd__fa_1 | COUT | fall | - | - | - | - | left out, on the pending list |
| sky130_fd_sc_hd__fa_1 | COUT | rise | - | - | - | - | left out, on the pending list |
| sky130_fd_sc_hd__fa_1 | SUM | fall | - | - | - | - | left out, on the pending list |
| sky130_fd_sc_hd__fa_1 | SUM | rise | - | - | - | - | left out, on the pending list |
| sky130_fd_sc_hd__inv_8 | Y | fall | 49 | 1.2% | 59% | -0.68 fJ | pass |
| sky130_fd_sc_hd__inv_8 | Y | rise | 49 | 13.6% | 25% | -11.27 fJ | pass |
| sky130_fd_sc_hd__mux2i_1 | Y | fall | - | - | - | - | left out, on the pending list |
| sky130_fd_sc_hd__mux2i_1 | Y | rise | 196 | 18.3% | 52% | -3.07 fJ | pass |
| sky130_fd_sc_hd__xor2_1 | X | fall | - | - | - | - | left out, on the pending list |
| sky130_fd_sc_hd__xor2_1 | X | rise | 196 | 35.7% | 59% | -8.79 fJ | pass |

sky130_fd_sc_hd__a21oi_2 Y fall:

```
       0-10%     89 ##################################################
      10-20%     10 ######
      20-30%      5 ###
      30-40%      0 
      40-50%      2 #
      50-60%      6 ###
      60-70%      3 ##
      70-80%      2 #
      80-90%      0 
     90-100%      1 #
      >=100%     29 ################
```

sky130_fd_sc_hd__a21oi_2 Y rise:

```
       0-10%     56 ##################################################
      10-20%     49 ############################################
      20-30%     25 ######################
      30-40%     17 ###############
      40-50%      0 
      50-60%      0 
      60-70%      0 
      70-80%      0 
      80-90%      0 
     90-100%      0 
      >=100%      0 
```

sky130_fd_sc_hd__inv_8 Y fall:

```
       0-10%     44 ############################################
      10-20%      2 ##
      20-30%      0 
      30-40%      1 #
      40-50%      0 
      50-60%      2 ##
      60-70%      0 
      70-80%      0 
      80-90%      0 
     90-100%      0 
      >=100%      0 
```

sky130_fd_sc_hd__inv_8 Y rise:

```
       0-10%     21 #####################
      10-20%     15 ###############
      20-30%     13 #############
      30-40%      0 
      40-50%      0 
      50-60%      0 
      60-70%      0 
      70-80%      0 
      80-90%      0 
     90-100%      0 
      >=100%      0 
```

sky130_fd_sc_hd__mux2i_1 Y rise:

```
       0-10%     64 ##################################################
      10-20%     42 #################################
      20-30%     53 #########################################
      30-40%     16 ############
      40-50%     14 ###########
      50-60%      7 #####
      60-70%      0 
      70-80%      0 
      80-90%      0 
     90-100%      0 
      >=100%      0 
```

sky130_fd_sc_hd__xor2_1 X rise:

```
       0-10%     28 ############################
      10-20%     28 ############################
      20-30%     28 ############################
      30-40%     28 ############################
      40-50%     34 ##################################
      50-60%     50 ##################################################
      60-70%      0 
      70-80%      0 
      80-90%      0 
     90-100%      0 
      >=100%      0 
```

## Held-out points

Seed 20261222, 12 points a table, each the mean over the table's side states, against the table. The bound is 5% or 2 fJ, whichever is larger.

| table | points | in the last intervals | worst share of the bound | its error |
|---|---:|---:|---:|---:|
| sky130_fd_sc_hd__a21oi_2/Y/A1/-/rise_power | 12 | 7 | 0.096 | 0.192 fJ (1.12%) |
| sky130_fd_sc_hd__a21oi_2/Y/A1/-/fall_power | 12 | 6 | 0.022 | 0.043 fJ (0.27%) |
| sky130_fd_sc_hd__a21oi_2/Y/A2/-/rise_power | 12 | 7 | 0.079 | 0.158 fJ (0.71%) |
| sky130_fd_sc_hd__a21oi_2/Y/A2/-/fall_power | 12 | 5 | 0.017 | 0.035 fJ (0.22%) |
| sky130_fd_sc_hd__a21oi_2/Y/B1/-/rise_power | 12 | 6 | 0.026 | 0.052 fJ (0.22%) |
| sky130_fd_sc_hd__a21oi_2/Y/B1/-/fall_power | 12 | 6 | 0.020 | 0.053 fJ (0.10%) |
| sky130_fd_sc_hd__inv_8/Y/A/-/rise_power | 12 | 6 | 0.047 | 0.148 fJ (0.23%) |
| sky130_fd_sc_hd__inv_8/Y/A/-/fall_power | 12 | 4 | 0.026 | 0.052 fJ (0.17%) |
| sky130_fd_sc_hd__mux2i_1/Y/A0/-/rise_power | 12 | 7 | 0.017 | 0.034 fJ (0.13%) |
| sky130_fd_sc_hd__mux2i_1/Y/A1/-/rise_power | 12 | 6 | 0.013 | 0.025 fJ (0.15%) |
| sky130_fd_sc_hd__mux2i_1/Y/S/-/rise_power | 12 | 6 | 0.020 | 0.040 fJ (0.24%) |
| sky130_fd_sc_hd__xor2_1/X/A/-/rise_power | 12 | 7 | 0.008 | 0.017 fJ (0.13%) |
| sky130_fd_sc_hd__xor2_1/X/B/-/rise_power | 12 | 8 | 0.016 | 0.033 fJ (0.42%) |

Problems: none.
