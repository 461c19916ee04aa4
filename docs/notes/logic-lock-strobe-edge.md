# Logic: a lock at the edge of the strobe window leaves no eye for the searches

Seen: the logic's training on the loop model (vepod.model.loop) with the idealised block figures
of tests/cases/model/figures_ideal.json (a known-answer set, not a simulation; ZQ skipped, as its
ZQ table has no crossing), RTL under Verilator: with lock after 4 error-free words, bits 0 and 3
locked at strobe 16 while the model's error-free strobe window (both slicers, every PRBS7 phase)
was 16..31; bit 0 then failed at the lower probe (status reason 7, even slicer: its edge's
verification stepped past the run without an error-free code). In an earlier run of the same
figures bit 4 failed the same way.

Cause: the lock says nothing about the margin. Four error-free words are 32 bits a slicer, which
miss most patterns, and a strobe at the window's first code passes them; the vref and trim
searches are then run where the worst-case eye is closed or a code wide, and a long trial finds
no error-free code.

Fix: LOCK_WORDS 16 (256 bits: each slicer sees every phase of PRBS7, so a lock means the eye is
open at the lock codes), and a strobe centring sweep after the lock (step 0b in
rtl/vref_train_bit.sv: even strobe codes 0..30 at the lock's codes, short trials, both slicers;
the middle of the longest run is the strobe for the vref and trim searches). Same run: all 8 bits
trained, every trim within one code of the model's centre_trim, every strobe at the middle of the
model's window within the code range (the window ran to code 31, so it was cut: status bit 22),
256 mission words error-free on all 8 bits; 1317 word clocks from reset to done with ZQ skipped.
The centring costs about 100 word clocks.
