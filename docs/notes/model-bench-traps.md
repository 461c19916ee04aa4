# Model benches and code: three traps met while building the model's figures

1. Seen: benches/model_ctle.sp (tt, ss, ff, schematic, hand runs) wrote one file named `ctle_ac_c`
   and printed "Error: c.txt: no such variable" at each code; scripts/runspice.py failed the run.
   Cause: in `wrdata ctle_ac_c$c.txt hre him` inside `foreach c`, ngspice read `c.txt` after the
   file name as a vector to write. Fix: `wrdata ctle_ac_c{$c}.txt ...`, as the bench's echo lines
   already write `{$c}`.

2. Seen: benches/model_slicer.sp at ss (cm 0.427 V, schematic, hand run) printed
   slicer_clk_q_ps = -90.98, while tt and ff gave 40.5 and 32.3 ps. Cause: each trial starts from
   `uic` (every node at 0 V), and at ss the SR latch first settled with q high about 17 ps into
   the run, before the clock's first edge (100 ps); `meas ... when v(q)=... rise=1` took that
   crossing. Fix: `td=100p` on the q and qb measures (the first crossing after the clock source's
   edge): ss then gives 54.3 ps (tt and ff unchanged), near the 55.4 / 52.5 ps that
   benches/slicer_tran.sp gives at cm 0.40 / 0.55 V.

3. Seen: LoopModel.centre_trim on tests/cases/model/figures_tt_dev.json (model only) returned
   trims near 10,000 codes, the zeros' highest level at the slicer being 24 V. Cause: vepod/prbs.py
   returns PRBS7 as uint8, and |b_n - b_(n-1)| of two uint8 bits is 255 where it should be 1.
   Fix: the model's pattern windows are cast to int (vepod/model/loop.py); tests/test_model_dev.py
   trains all eight bits on that file, which this trap failed.

(benches/model_ctle.sp and model_slicer.sp, named above, were later removed: the blocks bench measures
the same figures with benches/ctle_ac.sp and ctle_dc.sp, and slicer_trim.sp and slicer_aperture.sp.)
