# Unseen points of the sky130_fd_sc_hd__a21oi_2 variability model

Written by `omber check unseen` from the model build/model/hd__tt_1v80.leakvar.tsv and the direct runs under build/checks/hd/extracted/tt_1v80/unseen. Each direct run is the variability script of one point that the model never held, made by the same generator on the combined library with the same seeds (sample k seeded with 1000 + k, 100 samples and the nominal sample 0), loading the same models and netlist as the grid run build/runs/hd/extracted/sky130_fd_sc_hd__a21oi_2/tt_1v80/variability. The direct runs share the model's seeds, so each figure below is the error of the interpolation, not a fresh draw of the Monte Carlo. A point passes where nominal and mean leakage lie within 5% or 1 pA of the direct run, whichever is larger, and sigma_log10 within 0.02 decades. The sampling standard error of each direct sigma (sigma / sqrt(2 (n - 1)), n = 100) is given beside it; because the seeds are shared, it is not part of the difference.

| point | dpoly (nm) | dactive (nm) | dL (nm) | dW (nm) | temperature (C) | what it tests |
|---|---|---|---|---|---|---|
| poly_first | -4.8 | 6 | -9.6 | -12 | 125 | first poly interval at the lowest temperature |
| last_interval | 4.1 | 16.9 | 8.2 | -33.8 | 150 | last interval of both axes; off both axes next to a grid corner |
| temp_131 | 1.3 | -8.4 | 2.6 | 16.8 | 131 | temperature the model does not hold |
| near_corner | -5.2 | -21.1 | -10.4 | 42.2 | 137.5 | off both axes next to a grid corner |
| inner_143 | -1.9 | 13.7 | -3.8 | -27.4 | 143 | temperature the model does not hold |
| inner_125 | 2.2 | -17.3 | 4.4 | 34.6 | 125 | off the grid |

| point | state | nominal, direct (pW) | nominal, model | mean, direct (pW) | mean, model | sigma_log10, direct | standard error | sigma_log10, model | difference | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| poly_first | !A1&!A2&!B1 | 136.16 | -0.10% | 155.16 | -0.10% | 0.1497 | 0.0106 | 0.1496 | -0.0001 | pass |
| poly_first | !A1&!A2&B1 | 799.57 | +1.95% | 841.58 | +1.94% | 0.0972 | 0.0069 | 0.0971 | -0.0001 | pass |
| poly_first | !A1&A2&!B1 | 213.54 | -0.13% | 244.72 | -0.13% | 0.1372 | 0.0098 | 0.1372 | -0.0000 | pass |
| poly_first | !A1&A2&B1 | 799.56 | +1.95% | 841.57 | +1.94% | 0.0972 | 0.0069 | 0.0971 | -0.0001 | pass |
| poly_first | A1&!A2&!B1 | 204.35 | -0.10% | 241.18 | -0.11% | 0.1247 | 0.0089 | 0.1246 | -0.0001 | pass |
| poly_first | A1&!A2&B1 | 799.56 | +1.95% | 841.57 | +1.94% | 0.0972 | 0.0069 | 0.0971 | -0.0001 | pass |
| poly_first | A1&A2&!B1 | 1005.6 | +1.65% | 1041.8 | +1.64% | 0.0532 | 0.0038 | 0.0531 | -0.0001 | pass |
| poly_first | A1&A2&B1 | 141.06 | +0.15% | 143.84 | +0.16% | 0.0313 | 0.0022 | 0.0316 | +0.0003 | pass |
| last_interval | !A1&!A2&!B1 | 407.54 | -0.19% | 444.27 | -0.20% | 0.1116 | 0.0079 | 0.1115 | -0.0001 | pass |
| last_interval | !A1&!A2&B1 | 353.06 | +1.39% | 368.22 | +1.39% | 0.0821 | 0.0058 | 0.0820 | -0.0001 | pass |
| last_interval | !A1&A2&!B1 | 541.12 | -0.25% | 604.21 | -0.26% | 0.1156 | 0.0082 | 0.1155 | -0.0001 | pass |
| last_interval | !A1&A2&B1 | 353.06 | +1.39% | 368.22 | +1.39% | 0.0821 | 0.0058 | 0.0820 | -0.0001 | pass |
| last_interval | A1&!A2&!B1 | 587.09 | -0.18% | 662.63 | -0.19% | 0.0941 | 0.0067 | 0.0940 | -0.0001 | pass |
| last_interval | A1&!A2&B1 | 353.06 | +1.39% | 368.22 | +1.39% | 0.0821 | 0.0058 | 0.0820 | -0.0001 | pass |
| last_interval | A1&A2&!B1 | 886.42 | +1.18% | 903.57 | +1.18% | 0.0298 | 0.0021 | 0.0299 | +0.0001 | pass |
| last_interval | A1&A2&B1 | 236.97 | +0.62% | 241.5 | +0.61% | 0.0471 | 0.0033 | 0.0468 | -0.0003 | pass |
| temp_131 | !A1&!A2&!B1 | 166.23 | +0.12% | 187.37 | +0.11% | 0.1385 | 0.0098 | 0.1384 | -0.0001 | pass |
| temp_131 | !A1&!A2&B1 | 180.87 | +2.43% | 189.94 | +2.41% | 0.0911 | 0.0065 | 0.0908 | -0.0003 | pass |
| temp_131 | !A1&A2&!B1 | 244.18 | -0.03% | 279.34 | -0.04% | 0.1336 | 0.0095 | 0.1334 | -0.0002 | pass |
| temp_131 | !A1&A2&B1 | 180.87 | +2.43% | 189.94 | +2.41% | 0.0911 | 0.0065 | 0.0908 | -0.0003 | pass |
| temp_131 | A1&!A2&!B1 | 243.51 | +0.17% | 285.25 | +0.15% | 0.1177 | 0.0084 | 0.1175 | -0.0002 | pass |
| temp_131 | A1&!A2&B1 | 180.87 | +2.43% | 189.94 | +2.41% | 0.0911 | 0.0065 | 0.0908 | -0.0003 | pass |
| temp_131 | A1&A2&!B1 | 354.05 | +2.09% | 363.78 | +2.09% | 0.0406 | 0.0029 | 0.0406 | +0.0000 | pass |
| temp_131 | A1&A2&B1 | 96.149 | +1.05% | 97.893 | +1.05% | 0.0421 | 0.0030 | 0.0416 | -0.0005 | pass |
| near_corner | !A1&!A2&!B1 | 298.35 | -0.01% | 333.32 | -0.01% | 0.1370 | 0.0097 | 0.1370 | -0.0000 | pass |
| near_corner | !A1&!A2&B1 | 2296.6 | +1.53% | 2406.5 | +1.52% | 0.0930 | 0.0066 | 0.0929 | -0.0001 | pass |
| near_corner | !A1&A2&!B1 | 456.31 | -0.02% | 513.39 | -0.02% | 0.1277 | 0.0091 | 0.1276 | -0.0000 | pass |
| near_corner | !A1&A2&B1 | 2296.6 | +1.53% | 2406.4 | +1.52% | 0.0930 | 0.0066 | 0.0929 | -0.0001 | pass |
| near_corner | A1&!A2&!B1 | 444.2 | -0.01% | 513.11 | -0.01% | 0.1143 | 0.0081 | 0.1143 | -0.0000 | pass |
| near_corner | A1&!A2&B1 | 2296.6 | +1.53% | 2406.4 | +1.52% | 0.0930 | 0.0066 | 0.0929 | -0.0001 | pass |
| near_corner | A1&A2&!B1 | 2766.2 | +1.29% | 2858 | +1.29% | 0.0509 | 0.0036 | 0.0508 | -0.0001 | pass |
| near_corner | A1&A2&B1 | 343.93 | +0.13% | 350.48 | +0.13% | 0.0304 | 0.0022 | 0.0306 | +0.0002 | pass |
| inner_143 | !A1&!A2&!B1 | 290.16 | +0.39% | 318.8 | +0.41% | 0.1195 | 0.0085 | 0.1196 | +0.0001 | pass |
| inner_143 | !A1&!A2&B1 | 806.53 | +3.00% | 844.71 | +2.98% | 0.0909 | 0.0065 | 0.0907 | -0.0002 | pass |
| inner_143 | !A1&A2&!B1 | 401.39 | +0.34% | 450.11 | +0.33% | 0.1202 | 0.0085 | 0.1201 | -0.0001 | pass |
| inner_143 | !A1&A2&B1 | 806.52 | +3.00% | 844.7 | +2.98% | 0.0909 | 0.0065 | 0.0907 | -0.0002 | pass |
| inner_143 | A1&!A2&!B1 | 423.02 | +0.45% | 481.77 | +0.45% | 0.1008 | 0.0072 | 0.1008 | +0.0000 | pass |
| inner_143 | A1&!A2&B1 | 806.52 | +3.00% | 844.7 | +2.98% | 0.0909 | 0.0065 | 0.0907 | -0.0002 | pass |
| inner_143 | A1&A2&!B1 | 1325.5 | +2.76% | 1364 | +2.75% | 0.0446 | 0.0032 | 0.0445 | -0.0001 | pass |
| inner_143 | A1&A2&B1 | 306.25 | +0.55% | 311.12 | +0.57% | 0.0347 | 0.0025 | 0.0348 | +0.0001 | pass |
| inner_125 | !A1&!A2&!B1 | 124.13 | -0.12% | 141.85 | -0.13% | 0.1480 | 0.0105 | 0.1480 | -0.0001 | pass |
| inner_125 | !A1&!A2&B1 | 104.2 | +1.39% | 109.52 | +1.39% | 0.0909 | 0.0065 | 0.0908 | -0.0001 | pass |
| inner_125 | !A1&A2&!B1 | 187.72 | -0.15% | 216.97 | -0.15% | 0.1398 | 0.0099 | 0.1398 | -0.0000 | pass |
| inner_125 | !A1&A2&B1 | 104.2 | +1.39% | 109.52 | +1.39% | 0.0909 | 0.0065 | 0.0908 | -0.0001 | pass |
| inner_125 | A1&!A2&!B1 | 182.76 | -0.12% | 217.16 | -0.12% | 0.1257 | 0.0089 | 0.1256 | -0.0001 | pass |
| inner_125 | A1&!A2&B1 | 104.2 | +1.39% | 109.52 | +1.39% | 0.0909 | 0.0065 | 0.0908 | -0.0001 | pass |
| inner_125 | A1&A2&!B1 | 209.63 | +1.28% | 215.4 | +1.28% | 0.0399 | 0.0028 | 0.0399 | +0.0000 | pass |
| inner_125 | A1&A2&B1 | 59.062 | +0.39% | 60.171 | +0.39% | 0.0432 | 0.0031 | 0.0430 | -0.0002 | pass |

## Anchored points

`omber leakage` answers with the anchor's figures at the grid centre, moved by the model's change from the grid centre to the point. At the grid centre that change is nil, so the anchored points test the anchor's interpolation in temperature there. Each is a direct run of the anchor script on the leakage corner at a temperature that the anchor build/model/hd__tt_1v80.anchor.tsv never held, under build/checks/hd/extracted/tt_1v80/unseen, loading the same models and netlist with the same seeds (sample k seeded with 1000 + k) and sample count (100) as the anchor run build/runs/hd/extracted/sky130_fd_sc_hd__a21oi_2/tt_1v80/anchor. The bounds are those of the raw points. Off the grid centre the anchored level rests on the assumption that the leakage corner changes with CD as the combined library does. No direct run can test that there, because the leakage corner's micro-binned cards fail under CD offsets (Design review findings, V1): +1 nm of lint doubles one pull-up's current, and +6.07 nm is a BSIM4 fatal error.

| point | temperature (C) | anchor interval (C) | position in the interval |
|---|---|---|---|
| anchored_131 | 131 | 125 to 137.5 | 48.0% |
| anchored_143 | 143 | 137.5 to 150 | 44.0% |

| point | state | nominal, direct (pW) | nominal, model | mean, direct (pW) | mean, model | sigma_log10, direct | standard error | sigma_log10, model | difference | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| anchored_131 | !A1&!A2&!B1 | 274.73 | +0.29% | 299.03 | +0.29% | 0.1035 | 0.0074 | 0.1035 | -0.0001 | pass |
| anchored_131 | !A1&!A2&B1 | 5926.6 | -0.14% | 6204.5 | -0.11% | 0.1063 | 0.0076 | 0.1065 | +0.0002 | pass |
| anchored_131 | !A1&A2&!B1 | 439.16 | +0.16% | 493.42 | +0.15% | 0.0927 | 0.0066 | 0.0926 | -0.0001 | pass |
| anchored_131 | !A1&A2&B1 | 5926.2 | -0.14% | 6204.1 | -0.11% | 0.1063 | 0.0076 | 0.1065 | +0.0002 | pass |
| anchored_131 | A1&!A2&!B1 | 412.19 | +0.29% | 452.9 | +0.27% | 0.0886 | 0.0063 | 0.0885 | -0.0001 | pass |
| anchored_131 | A1&!A2&B1 | 5926.2 | -0.14% | 6204.1 | -0.11% | 0.1063 | 0.0076 | 0.1065 | +0.0002 | pass |
| anchored_131 | A1&A2&!B1 | 8171.3 | -0.13% | 8575 | -0.10% | 0.0755 | 0.0054 | 0.0757 | +0.0001 | pass |
| anchored_131 | A1&A2&B1 | 1821.2 | -0.16% | 1942.9 | -0.13% | 0.0828 | 0.0059 | 0.0829 | +0.0001 | pass |
| anchored_143 | !A1&!A2&!B1 | 463.57 | +0.30% | 498.85 | +0.31% | 0.0924 | 0.0066 | 0.0924 | -0.0000 | pass |
| anchored_143 | !A1&!A2&B1 | 10584 | -0.12% | 10984 | -0.09% | 0.0959 | 0.0068 | 0.0961 | +0.0002 | pass |
| anchored_143 | !A1&A2&!B1 | 703.68 | +0.19% | 782.77 | +0.19% | 0.0868 | 0.0062 | 0.0868 | -0.0001 | pass |
| anchored_143 | !A1&A2&B1 | 10583 | -0.12% | 10983 | -0.09% | 0.0959 | 0.0068 | 0.0961 | +0.0002 | pass |
| anchored_143 | A1&!A2&!B1 | 685.24 | +0.33% | 744.6 | +0.32% | 0.0803 | 0.0057 | 0.0802 | -0.0001 | pass |
| anchored_143 | A1&!A2&B1 | 10583 | -0.12% | 10983 | -0.09% | 0.0959 | 0.0068 | 0.0961 | +0.0002 | pass |
| anchored_143 | A1&A2&!B1 | 14883 | -0.11% | 15434 | -0.08% | 0.0683 | 0.0049 | 0.0684 | +0.0001 | pass |
| anchored_143 | A1&A2&B1 | 3552.4 | -0.15% | 3731.2 | -0.12% | 0.0748 | 0.0053 | 0.0749 | +0.0001 | pass |

16 of 16 anchored rows pass. Worst nominal +0.33% (anchored_143, A1&!A2&!B1), worst mean +0.32% (anchored_143, A1&!A2&!B1), worst sigma difference 0.0002 decades (anchored_131, !A1&!A2&B1).

## Summary

64 of 64 rows pass over 6 raw and 2 anchored points (48 of 48 raw rows, 16 of 16 anchored rows). Worst nominal +3.00% (inner_143, !A1&!A2&B1), worst mean +2.98% (inner_143, !A1&!A2&B1), worst sigma difference -0.0005 decades (temp_131, A1&A2&B1).
