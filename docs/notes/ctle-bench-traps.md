# CTLE benches: ngspice control-language traps met while writing them

- `wrdata f.txt -i(vd) -i(vd2)` writes one column: the list is read as the expression
  `-i(vd) - i(vd2)`. Write vectors with no minus sign in front (`i(vd) i(vd2)`) and negate later.
- Vectors made after `op` are gone after `ac` (each analysis opens a new plot): `$&vcm` then fails
  with "no such variable". Copy them to shell variables right after the op (`set vcm_s = $&vcm`).
- `echo name = {$&x*1e3}` prints the text, not a number: compute with `let` first, then echo.
- `echo ctle_boost_code$c_db` reads a variable named `c_db`; `ctle_boost_code{$c}_db` gives
  ctle_boost_code0_db.
- A `.param` line in the deck after `.include header.spice` overrides the header's value, so
  `scripts/runspice.py -D name=value` has no effect on a parameter the deck sets itself.
- `meas ac ... when hdb=gdc-3` found no crossing at the boosting codes below 100 GHz (the gain
  there stays above its DC value): the output pole is measured from the output impedance instead.
