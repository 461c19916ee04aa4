# channel: ngspice 45 has no `pwl file=`

Seen: `V1 in 0 pwl file="w.pwl"` (and `pwl(file="w.pwl")`, `pwl file=w.pwl`) stops ngspice 45 with
"Error on line 2" or a fatal error; the deck never runs. An XSPICE filesource reading a file with
unit suffixes (`1n`) warned "some error occured during reading the data values" and produced times
and values off by the suffix.

Cause: ngspice 45's PWL source takes its points inline only; filesource parses plain numbers only.

Fix: vepod/pwl.py writes either the inline text `pwl(t v ...)` with `+` continuation lines, for a
V or I source, or a two-column file of plain numbers (`%.12e`) for an XSPICE filesource
(`A1 %vd([n 0]) src` with `.model src filesource (file="..." ...)`), which is a bench source only.
