# Test cases

Inputs for the tests in `tests/`. All are small (each under 200 kB).

- `make_cases.py` writes every `gen_*.raw` and `bad_*.raw` file here:
  `python3 tests/cases/make_cases.py`. Each such file's Title line names the
  script. `tests/test_cases.py` checks that the script still writes the same
  content.
  - `gen_balance_plus.raw` (binary), `gen_balance_minus.raw` (ASCII): a
    differential pair at 2.4 GHz where lo_p is 183 deg ahead of lo_n with
    A_p = 1.02 A_n, and 177 deg ahead with A_p = 0.98 A_n: phase errors of +3.0
    and -3.0 deg, amplitude errors of +2.0 and -2.0 %. Uneven time steps, a
    start-up transient that ends at 1.5 ns, and a 2nd and 3rd harmonic.
  - `gen_harmonics.raw` (binary): a DC level and harmonics 1 to 5 of 2.4 GHz
    at unequal amplitudes and phases, after a start-up transient.
  - `gen_power.raw` (ASCII): `i(vvdd)` (negative: the source delivers) and
    `v(vdd)`, both with ripple at 2.4 and 4.8 GHz, after an inrush.
  - `gen_multi_binary.raw`, `gen_multi_ascii.raw`: three plots (transient,
    ac, transient) of exact values, for choosing a plot.
  - `bad_*.raw`: one fault each (cut off, garbled header, no "Variables:"
    section, unknown flag, non-numeric or non-finite value, index out of
    order, data beyond "No. Points:", empty file).
- `ngspice_lo.cir` is a deck of sources and resistors; ngspice 45 wrote
  `ngspice_lo.raw` (binary) and `ngspice_lo_ascii.raw` (ASCII) from it with
  `ngspice -b ngspice_lo.cir` in this directory. `tests/test_cases.py` runs the
  deck again and compares.
- `tank_stable.sp` and `tank_negative.sp` are circuit bodies for the stability
  tests (`tests/test_stability.py`), which build their decks with the benches'
  own code. The first is a 1 pF tank across 4.4 nH with 3 ohm in series and
  2 kohm across it, which rings at 2.40 GHz and decays at r/2L + 1/2RC,
  5.13 dB/ns. The second adds -700 ohm across the tank, which outweighs its
  loss, so the ring grows at 1.07 dB/ns and the conductance at the node is
  below zero from 2.05 GHz up, the tank's own frequency included.
