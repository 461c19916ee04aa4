# Test inputs of the measurement code (vepod/measure)

Written for tests/test_measure_*.py; none is taken from elsewhere.

| file | what it is |
|---|---|
| wrdata_rc.cir | ngspice deck: a 1 GHz clock (0 to 1 V, 100 ps edges, 400 ps high, first edge at 0.2 ns) through a 10 ps RC, written three ways |
| rc_paired.txt | its `wrdata` output, time and value pairs, no header |
| rc_paired_names.txt | the same with `set wr_vecnames` (header line) |
| rc_single_names.txt | the same with `set wr_vecnames` and `set wr_singlescale` (one time column) |
| prbs7.txt | one period of PRBS7 (x^7 + x^6 + 1, all-ones start), 127 bits on one line after a comment |
| bad_short_row.txt | a row with one pair missing |
| bad_nonnumeric.txt | a value `0.1x2` |
| bad_backwards.txt | a time axis that goes back (20 ps then 10 ps) |
| bad_columns.txt | five columns, which fit neither layout for two vectors |
| bad_nan.txt | a `nan` value |
| bad_pair_time.txt | the second pair's time column differs from the first |
| bad_empty.txt | no data at all |
| bad_header_only.txt | a header line and no rows |

The rc_*.txt files are remade by `ngspice -b wrdata_rc.cir` in this folder.
