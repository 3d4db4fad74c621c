# Trim sweep on the model

Made by `make model-trim-sweep` (model/sweeps.py trim): the production trim procedure (orca/trim.py, the committed ratio table orca/trim_table.csv) run on the real-number model at each corner; each measurement is a model run in Icarus with the control held on at that code, its frequency fitted over 2 to 8 ns. The model's frequency per code comes from the model bench at that corner: codes 0, 8 and 15 simulated on the transistor macro (drawn core extracted), the others linear in capacitance between them, so the codes other than 0, 8 and 15 are the model's interpolation, not transistor figures. Untrimmed error (f8 - 4.00 GHz)/4.00 GHz, signed; trimmed error |f - 4.00 GHz|/4.00 GHz, limit 0.75%. Run at the five corners, each at its own temperature (the locked trim row trims at 27 C; the model has no temperature of its own); not at the crossings. Check of the interpolation at tt: the trim_sweep bench (transistors, core extracted, all 16 codes) read 4.1002 GHz at code 4 and 3.9847 GHz at code 7, against the model's 4.1003 and 3.9855 GHz.

| corner | untrimmed error (%) | code | trimmed error (%) | codes measured | met |
|---|---|---|---|---|---|
| tt | -1.266 | 7 | 0.362 | 7, 8 | yes |
| ss_hot | -1.275 | 7 | 0.296 | 7, 8 | yes |
| ss_cold | -1.227 | 7 | 0.241 | 7, 8 | yes |
| ff_hot | -1.492 | 6 | 0.146 | 6, 8 | yes |
| ff_cold | -1.487 | 6 | 0.163 | 6, 8 | yes |

Frequency at every code (GHz), the model at each corner:

| code | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | 4.2699 | 4.2996 | 4.3043 | 4.2238 | 4.2265 |
| 1 | 4.2255 | 4.2506 | 4.2549 | 4.1850 | 4.1873 |
| 2 | 4.1825 | 4.2032 | 4.2071 | 4.1472 | 4.1492 |
| 3 | 4.1408 | 4.1574 | 4.1609 | 4.1105 | 4.1121 |
| 4 | 4.1003 | 4.1131 | 4.1162 | 4.0747 | 4.0760 |
| 5 | 4.0609 | 4.0702 | 4.0730 | 4.0398 | 4.0408 |
| 6 | 4.0227 | 4.0285 | 4.0310 | 4.0058 | 4.0065 |
| 7 | 3.9855 | 3.9882 | 3.9904 | 3.9727 | 3.9731 |
| 8 | 3.9494 | 3.9490 | 3.9509 | 3.9403 | 3.9405 |
| 9 | 3.9150 | 3.9114 | 3.9132 | 3.9096 | 3.9097 |
| 10 | 3.8816 | 3.8748 | 3.8765 | 3.8796 | 3.8795 |
| 11 | 3.8490 | 3.8393 | 3.8408 | 3.8503 | 3.8501 |
| 12 | 3.8172 | 3.8047 | 3.8061 | 3.8216 | 3.8213 |
| 13 | 3.7862 | 3.7710 | 3.7723 | 3.7935 | 3.7932 |
| 14 | 3.7560 | 3.7382 | 3.7394 | 3.7661 | 3.7656 |
| 15 | 3.7264 | 3.7063 | 3.7074 | 3.7392 | 3.7387 |
