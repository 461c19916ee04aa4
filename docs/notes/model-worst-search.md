# Model: the worst case's search

Seen. The check that no one bit changed in the worst case's sequences lowers its opening through
the model's own chain, run at every corner and boost code of the committed block figures
(benches/mismatch/figures, at the codes of tests/test_model_lane_worst.py) instead of at tt alone
with 0.5 mV allowed, failed at four of the twelve: one bit changed in the worst 0 lowered the
opening by 0.91 mV at tt, code 1 (bit -4), 0.48 mV at tt, code 3 (bit -1), 1.81 mV at ff, code 2
(bit -2) and 1.67 mV at ss, code 3 (bit -2) (the model, working tree of branch wt-b on b3d19aa,
2026-12-22: a scratch script on the model, and the new test run on the old search in a scratch
copy of the tree; the old check at tt, codes 0 and 3, passed within its 0.5 mV).

Cause. The local search (LaneModel._flip_search) ran at the opening's best phase, then at the new
best phase where that moved, four phases at most, each phase for itself. Each search lowered the
opening at its own phase only, so the best phase moved to a neighbour whose sequences were the
dynamic programme's (unsearched), and after four searches the best phase of the end had not been
searched: at ff, code 2, the search went 10.172, 10.188, 10.156, 10.203 UI and ended at 10.141 UI,
where changing bit -2 alone still raised the highest 0 by 1.8 mV (the search had changed bits -3
and -2 of the worst 0 at each of the four phases beside it).

Fix (vepod/model/lane.py, "Worst case"). A sequence that a search changes is run through the
chain at every phase (one run: a sequence is valid at every phase) and replaces each phase's
sequence where it lies further; the loop ends only when both sequences at the best phase are
outcomes of a search there, and a search ends only when a whole pass keeps no change (an error
after FLIP_PASSES passes or FLIP_SEARCHES searches, rather than an unsearched answer). On the
committed figures 2 to 6 searches settle each case, and a search 1 to 4 passes; the worst case
takes fewer whole-chain runs than before (134 to 387 a case against 565 at tt, code 1).

The worst case's height moved (model, the same run; at 64 phases a UI unless said):

| codes | before | after |
|---|---|---|
| tt, test's codes, code 1 / code 3 | 118.613 / 206.565 mV | 118.256 / 206.248 mV |
| ss, test's codes, code 3 | 160.763 mV | 159.055 mV |
| ff, test's codes, code 2 / code 3 | 202.789 / 203.975 mV | 202.597 / 203.646 mV |
| tt, ss, ff, the known answers' codes (model oracle), 64 a UI | 206.251, 161.520, 202.966 mV | 205.934, 159.817, 202.636 mV |
| the same, 256 a UI (the bathtub's) | 206.999, 163.409, 203.122 mV | 206.172, 159.929, 202.636 mV |

The other cases (codes 0 at every corner, tt and ss code 2, ss code 1, ff code 1) did not move.
The worst case only falls: the lane bench's bound on the transistors (docs/worst-patterns.md,
made before this change) is not weakened, but its patterns were the old search's and want a new
run of `make worst-patterns`. The check now runs at every corner and code, allowing FLIP_MIN_V
(1 uV: some bits after the sampled one move the 1 by up to 0.9 uV, which the search leaves).
