# CTLE benches: "singular matrix" on a slicer latch node once the slicers are the load

Seen: benches/ctle_ac.sp with the slicers as its default load and the redesigned
circuits/rx/ctle.sp printed `Warning: singular matrix: check node n.xsl_o.nnorn_pfb#di` four times
at tt (gmin stepping then converged and the figures were plausible); scripts/runspice.py counts the
line as a failed run. ss and ff ran clean, as did benches/ctle_dc.sp at all three corners; trial
versions of the cell met the same warning now and then on other slicer or CTLE internal nodes
(#di, #t).

Cause: the direct Newton step of the operating point, from zero, on the slicer's SR latch, whose
nodes only leakage holds with the clock low (circuits/rx/slicer.sp, header, which gives this
remedy; docs/notes/slicer-op-convergence.md, docs/notes/vref-singular-thermal-node.md).

Fix: benches/ctle_ac.sp and benches/ctle_dc.sp set `.option noopiter`, which skips the direct step
and goes straight to gmin stepping: no warning at tt, ss or ff in either bench, and the figures
unchanged (benches/ctle_ac.sp at ss and ff with and without the option: every figure the same to
the printed digits but the output offsets, which stay under 0.00001 mV). The slicer-as-load trap of docs/notes/ctle-slicer-load.md (ff failing its operating
point) no longer occurs with the slicer as it stands, so the slicers are the default load.
