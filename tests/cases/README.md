# Test inputs written by the project

Generated once by the short numpy snippet recorded in tests/test_measure.py's
docstring (the same expressions as `_known_carrier`): a 3.97 GHz, 100 mV carrier
sampled every 1 ps over 6 ns (`carrier_3p97ghz.wrdata`), the same file cut inside
a line (`truncated.wrdata`) and with a line that is not numbers (`garbled.wrdata`),
and an empty file (`empty.wrdata`). The other cases are made in the tests.

`pex_fingers.spice`: written by hand for tests/test_pex_merge.py, in the form of
Magic's extraction (one instance a finger, channel nets in either order): a
three-finger nmos, a one-finger nmos of another length, a two-finger pmos, an rppd,
a MIM and a wiring capacitance.

`values_small.csv`, `values_garbled.csv`: written by hand for
tests/test_datasheet_table.py, in the form of a sign-off run's spec/values.csv: a few
rows at a few corners with unequal values (a missed keying count, two mismatch samples
of which one misses), and a value that is not a number.

`model_params_example.txt`: a parameter file of the real-number model
(model/orca_keyer.sv) written by hand for tests/test_model.py, not from a simulation:
f(code) = 4.20 GHz - code x 20 MHz, a three-point envelope table (2, 40 and 125 mV
at CTLP - CTLN = -0.62, 0 and +0.62 V), tau 100 ps. `model_params_garbled.txt` (a
word where a frequency stands), `model_params_no_tau.txt` (its tau_s line left out)
and `model_params_unordered.txt` (envelope points out of order) are copies of it that
the model must refuse.
