# Trim sweep on the model

Made by `make model-trim-sweep` (model/sweeps.py trim): the production trim procedure (orca/trim.py, the committed ratio table orca/trim_table.csv) run on the real-number model at each corner; each measurement is a model run in Icarus with the control held on at that code, its frequency fitted over 2 to 8 ns. The model's frequency per code comes from the model bench at that corner: codes 0, 8 and 15 simulated on the transistor macro (drawn core extracted), the others linear in capacitance between them, so the codes other than 0, 8 and 15 are the model's interpolation, not transistor figures. Untrimmed error (f8 - 4.00 GHz)/4.00 GHz, signed; trimmed error |f - 4.00 GHz|/4.00 GHz, limit 0.75%. Run at tt, ss_hot, ss_cold, ff_hot, ff_cold, ss_bcs, ff_wcs (ss_bcs and ff_wcs, where listed, are the configuration's crossings of passives against transistors), each at its corner's own temperature (the locked trim row trims at 27 C; the model has no temperature of its own). Check of the interpolation at tt, read by hand from one earlier run: the trim_sweep bench (transistors, core extracted, all 16 codes) read 4.1002 GHz at code 4 and 3.9847 GHz at code 7, against the model's 4.1003 and 3.9855 GHz.

| corner | untrimmed error (%) | code | trimmed error (%) | codes measured | met |
|---|---|---|---|---|---|
| tt | -1.265 | 7 | 0.361 | 7, 8 | yes |
| ss_hot | -1.274 | 7 | 0.295 | 7, 8 | yes |
| ss_cold | -1.226 | 7 | 0.240 | 7, 8 | yes |
| ff_hot | -1.491 | 6 | 0.146 | 6, 8 | yes |
| ff_cold | -1.486 | 6 | 0.164 | 6, 8 | yes |
| ss_bcs | +1.551 | 10 | 0.062 | 8, 10 | yes |
| ff_wcs | -4.106 | 4 | 0.213 | 4, 8 | yes |

Frequency at every code (GHz), the model at each corner:

| code | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| 0 | 4.2700 | 4.2996 | 4.3043 | 4.2239 | 4.2265 | 4.3629 | 4.1679 |
| 1 | 4.2256 | 4.2506 | 4.2549 | 4.1850 | 4.1873 | 4.3216 | 4.1216 |
| 2 | 4.1826 | 4.2033 | 4.2072 | 4.1473 | 4.1492 | 4.2815 | 4.0768 |
| 3 | 4.1408 | 4.1575 | 4.1610 | 4.1105 | 4.1121 | 4.2424 | 4.0335 |
| 4 | 4.1003 | 4.1132 | 4.1163 | 4.0747 | 4.0760 | 4.2044 | 3.9915 |
| 5 | 4.0610 | 4.0702 | 4.0730 | 4.0399 | 4.0409 | 4.1674 | 3.9508 |
| 6 | 4.0227 | 4.0286 | 4.0311 | 4.0059 | 4.0066 | 4.1314 | 3.9113 |
| 7 | 3.9856 | 3.9882 | 3.9904 | 3.9727 | 3.9731 | 4.0963 | 3.8730 |
| 8 | 3.9494 | 3.9490 | 3.9509 | 3.9404 | 3.9405 | 4.0620 | 3.8358 |
| 9 | 3.9151 | 3.9114 | 3.9132 | 3.9096 | 3.9097 | 4.0294 | 3.8004 |
| 10 | 3.8817 | 3.8749 | 3.8765 | 3.8796 | 3.8796 | 3.9975 | 3.7660 |
| 11 | 3.8491 | 3.8393 | 3.8408 | 3.8503 | 3.8501 | 3.9664 | 3.7325 |
| 12 | 3.8173 | 3.8047 | 3.8061 | 3.8216 | 3.8213 | 3.9360 | 3.6999 |
| 13 | 3.7863 | 3.7711 | 3.7724 | 3.7935 | 3.7932 | 3.9063 | 3.6681 |
| 14 | 3.7560 | 3.7383 | 3.7395 | 3.7661 | 3.7656 | 3.8772 | 3.6372 |
| 15 | 3.7264 | 3.7063 | 3.7074 | 3.7392 | 3.7387 | 3.8488 | 3.6070 |
