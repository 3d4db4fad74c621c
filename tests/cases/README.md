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
