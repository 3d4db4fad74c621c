# Pulse trains on the model

Made by `make model-train` (model/sweeps.py train): the real-number model (model/orca_keyer.sv) in Icarus, its parameters from the model bench at each corner (frequency per code, envelope transfer, rise from the transistor macro and its blocks, the drawn core extracted). Figures are the model's, not the transistors'.

Train: 1024 Gaussian control pulses (sigma 0.4 ns, CTLP 0.0 to 0.62 V and CTLN complementary), frames of 5.0 ns from 4.0 ns, centre = frame start + 1.2 ns + hop chip x 0.8 ns + PPM bit x 0.4 ns; hopping code 2 0 3 1 3 2 0 1 (repeated), data PRBS-9 (x^9 + x^5 + 1, seed 0x1FF); code 8; model step 1 ps, port written every 4 ps. The bursts read are those whose neighbours lie at least 3.6 ns (9 sigma) away (their count is in the table). Spectrum: the bursts' mean energy spectrum, the mean |FFT|^2 of 3.6 ns about each burst (zero-padded, about 2 MHz a bin), which is the envelope under the train's power spectral density: that PSD is lines, since the carrier runs on between bursts and the frames and the hopping code repeat (drawn in grey at the first corner, one Hann-windowed FFT of the whole train smoothed over 20 MHz); the ideal keyer has the control Gaussian itself as its envelope, at the model's on amplitude. Burst shape: the mean of each burst's envelope (orca.measure.envelope) normalised to its peak; its gap is the largest difference to the control Gaussian aligned on the peak.

| corner | carrier (GHz) | spectrum peak (GHz) | -10 dB BW (GHz) | ideal Gaussian envelope -10 dB BW (GHz) | burst peak (mV) | burst FWHM (ns, control 0.942) | delay (ps) | shape gap (% of peak) | bursts read |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.9493 | 3.9501 | 1.390 | 1.209 | 139.9 | 0.945 | 315 | 20.1 | 447 |
| ss_hot | 3.9485 | 3.9482 | 1.377 | 1.209 | 119.3 | 0.934 | 320 | 15.7 | 447 |
| ss_cold | 3.9500 | 3.9501 | 1.377 | 1.209 | 142.1 | 0.948 | 320 | 19.0 | 447 |
| ff_hot | 3.9409 | 3.9406 | 1.297 | 1.209 | 124.7 | 1.000 | 280 | 19.2 | 447 |
| ff_cold | 3.9407 | 3.9406 | 1.408 | 1.209 | 148.4 | 0.950 | 285 | 20.4 | 447 |
| ss_bcs | 4.0618 | 4.0627 | 1.440 | 1.209 | 109.4 | 0.928 | 250 | 19.5 | 447 |
| ff_wcs | 3.8358 | 3.8357 | 1.389 | 1.209 | 164.6 | 0.953 | 300 | 19.4 | 447 |

Plot: doc/plots/model_train.png (the bursts' spectrum at each corner, the ideal Gaussian envelope's and the train's PSD at tt; the mean burst shape against the control Gaussian).
