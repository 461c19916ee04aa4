# Lane: the ordinary PRBS7 lane at tt with each of the neighbours' patterns

The lane bench (benches/lane/lane.py) now sends the seven neighbours in one of three patterns
(their own PRBS7 phases, DQ's own sent bits, DQ's bits inverted; NEIGHBOUR_PATTERNS) and, inside
signoff, runs the one that the model finds worst for the run's stream (LaneModel.worst_neighbours:
the pattern that sets its bounce budget's timing term), currently "inverted" at tt. The sign-off
at tt therefore runs only that one; these runs by hand give all three side by side.

Runs: the transistor schematic (ngspice, the lane's whole transistor deck, no layout), at commit
33e58b6 on 2026-12-21, PRBS7 from the RTL, 344 bits simulated, 256 compared after a 16-bit
preamble, each run single-threaded in its own folder:

    benches/lane/lane.py --corner tt --codes 15,16,3,74,-1,-1,19 \
        --figures tests/cases/model/figures_tt.json --neighbours NAME --run build/runs/nb-NAME-tt

for NAME = phases, in_phase and inverted. The model's figures are the same run's (lane.py's model
figures: the model of tests/cases/model/figures_tt.json on the same sent stream, its neighbours
sending the same pattern).

| figure | phases | in_phase | inverted |
|---|---|---|---|
| neighbour_pattern | 0 | 1 | 2 |
| bit errors (of 256 compared) | 0 | 0 | 0 |
| aggressors | 7 | 7 | 7 |
| ctle_eye_mv (transistors) | 217.1 | 218.0 | 221.2 |
| ctle_eye_ui (transistors) | 0.881 | 0.814 | 0.826 |
| model's same-bits eye, mV | 217.6 | 219.0 | 222.7 |
| model's same-bits eye, UI | 0.877 | 0.822 | 0.834 |
| eye_height_err_pct | 0.23 | 0.46 | 0.68 |
| eye_width_err_pct | 0.52 | 1.06 | 0.97 |
| bounce_tx_vssq_mv: transistors / model | 95.8 / 92.1 | 143.1 / 159.2 | 149.0 / 192.2 |
| bounce_tx_vddq_mv: transistors / model | 91.0 / 87.2 | 135.7 / 157.4 | 142.6 / 182.6 |
| bounce_rx_vddq_mv: transistors / model | 20.4 / 19.6 | 28.8 / 27.9 | 28.9 / 28.1 |
| vref_pp_mv: transistors / model | 40.4 / 39.1 | 54.8 / 53.3 | 55.8 / 54.3 |
| margin_e_one / e_zero / o_one / o_zero, mV (transistors) | 105.0 / 101.8 / 105.9 / 101.0 | 102.4 / 103.5 / 103.3 / 102.7 | 106.1 / 102.5 / 106.8 / 102.1 |
| even_odd_skew_ps | 0.49 | 0.49 | 0.49 |
| lane_cpu_s (ngspice) | 540.7 | 527.1 | 534.0 |

The bench prints no crossing spread (the shift of the CTLE output's threshold crossings against
quiet rails, the model's budget term dt); the eye width above is the lane's own measure of the
same loss. The transistor step never fell back (lane_step_fell_back = 0 in all three).

What it shows:
- No pattern makes a bit error at tt. The eye's height barely moves (217 to 221 mV); its width
  drops from 0.881 UI with the neighbours' own phases to 0.814 UI in phase and 0.826 UI inverted,
  0.055 to 0.067 UI (4.3 to 5.2 ps) of the byte's common switching.
- The model's same-bits eye follows the transistors within 0.7 % in height and 1.1 % in width for
  every pattern, and orders the widths the same way (phases widest, in_phase narrowest).
- The model's transmit-side bounce runs above the transistors' when all eight lines move together
  (159 against 143 mV in phase, 192 against 149 mV inverted on vssq_tx), while it agrees within
  4 mV with the neighbours' own phases; the receive side and vref agree within 1.5 mV throughout.
  The model's transmit rails bounce more than the transistors' most of all for "inverted", the
  pattern that the sign-off runs at tt.
- A run costs about 530 ngspice CPU seconds (9 minutes) on this machine, whatever the pattern.
