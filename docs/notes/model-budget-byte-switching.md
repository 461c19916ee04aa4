# Model: the bounce budget missed the byte's worst switching

Seen (hand runs of the lane bench at tt before this change, transistor schematic). With all
seven neighbours sending DQ's own bits, or all sending them inverted, the lane still made 0
errors of 256, but its CTLE-output eye lost 0.11 to 0.12 UI
of width against quiet rails (its crossings spread by 12.6 to 13.4 ps), while the model's budget,
computed on the bench's own neighbour phases alone, allowed 8.3 ps (0.106 UI).

Cause. The budget took the bounce of one switching pattern, the neighbours' pseudo-random PRBS7
phases, where about half of the lines move against the others and their currents partly cancel in
the package's supply. When all eight lines move together, the supplies' currents add.

Fix (vepod/model/settings.py, link.py, lane.py). The neighbours' pattern is a setting of the
model's run: their own phases, all in phase with DQ, all inverted (NEIGHBOUR_PATTERNS). The budget
takes each term (dv1, dv0, dt) as the largest over the three and names the pattern that set it;
the blocks bench prints each pattern's terms and the pattern of each (model_budget_*). The lane
bench runs, inside signoff, the pattern that sets the timing term at its corner.

Figures (model only: the committed block figures of each corner, benches/mismatch/figures, at the
lane's codes of the CI run of 1811b5e, by a scratch script on the model):

| corner | own phases: dv1, dv0, dt | in phase | inverted | sets dt |
|---|---|---|---|---|
| tt | 5.00, 9.25 mV, 7.94 ps | 9.13, 14.18 mV, 13.33 ps | 13.33, 11.66 mV, 14.38 ps | inverted |
| ss | 7.10, 8.79 mV, 12.06 ps | 11.90, 13.02 mV, 16.78 ps | 13.67, 11.91 mV, 16.07 ps | in phase |
| ff | 13.38, 21.88 mV, 2.33 ps | 21.36, 28.85 mV, 5.92 ps | 25.84, 24.67 mV, 5.57 ps | in phase |

At tt the model's timing term on the two patterns, 13.3 and 14.4 ps, covers the transistors'
12.6 to 13.4 ps. The model's same-bits eye with bounce, for the three patterns: tt 217.6 / 219.0 /
222.7 mV and 0.877 / 0.822 / 0.834 UI; ss 181.9 / 181.0 / 179.8 mV and 0.832 / 0.793 / 0.827 UI;
ff 222.8 / 215.7 / 215.5 mV and 0.933 / 0.919 / 0.927 UI.

The lane's runs on the patterns at tt are in docs/notes/lane-neighbour-patterns.md.
