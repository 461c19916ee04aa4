# Mismatch bench: each sample's CTLE transfer at its own vref

## What was wrong

The mismatch bench trains the logic on a model of each sample (vepod/mismatch.py, SampleLoop)
whose CTLE static curve was that sample's DC transfer measured at one vref, the DAC's code 70
(benches/mismatch/mismatch.py, step 2), and moved along u = pad - vref for every other code. A
sample with a large CTLE offset trains far from code 70, and there its transistor transfer is not
the code-70 curve moved. From run mm3-tt (main's tree, by hand, 2026-12-21, finished 17:58 UTC;
transistors: ctle_pre/ctle_pre.txt at code 70 against ctle_post/ctle_post.txt at each sample's
trained vref), the transfer at the trained vref less the code-70 curve at the same u, in mV:

| sample (trained vref against code 70's) | u = -0.2 V | -0.1 V | 0 | +0.1 V | +0.2 V |
|---|---|---|---|---|---|
| seed 3 (+63 mV) | +14.9 | +4.3 | +1.1 | -0.5 | -12.0 |
| seed 10 (+53 mV) | +10.3 | +2.3 | +0.3 | -0.7 | -9.9 |
| seed 17 (+46 mV) | +10.2 | +2.6 | +0.2 | -0.6 | -7.3 |
| seed 2 (+35 mV) | +13.0 | +6.1 | +0.1 | -1.6 | -9.8 |
| seed 4 (+21 mV) | +0.4 | +0.1 | +0.1 | 0.0 | -0.6 |

Those samples had the largest residuals and the largest gaps between the transistors' eye centre
and the sample model's (the table of figures below).

## How the curve changes with vref, and the codes chosen

Scans by hand (2026-12-21, 18:02 to 18:14 UTC, transistors; build/runs/vrefscan, scratch scripts
not kept in the tree, on the bench's own decks dac_run and ctle_run): every sample's CTLE, the
mismatch-free one and seeds 1 to 20, at tt, ss and ff, on the figures' grid (-400 .. +400 mV in
2 mV steps): first at 17 vref codes (0 to 60 every 10, 70 to 100 every 5, 110, 120, 127), each
sample's DAC run at every code at tt and ff; then at every 5th code from 0 to 125 and at 127.

- The transfer at code c less the code-70 one, the largest in magnitude over the samples, is +117 /
  +105 / +115 mV at u = -0.2 V at code 0 (tt / ss / ff), +34 / +24 / +41 mV at code 100 and -76 /
  -67 / -84 mV at u = +0.2 V at code 127; at code 60, up to 9.5 / 7.2 / 14.6 mV over u = +-0.2 V. It
  is largest below code 40 and at the ends of u.
- The DAC at 17 codes from 0 to 127 lay within 0.003 mV (tt, ff) of the figures' vref plus the
  sample's shift at code 70; at ss one sample's DAC at code 20 met "singular matrix" (seed 9). So
  the added sweeps hold inn at the figures' vref plus that shift, with no DAC deck.
- Linear interpolation between measured codes, against the measured curves at the codes between
  (every 5), the largest error over u = +-0.2 V and the 21 CTLEs, mV (tt / ss / ff):

  | measured codes | linear in vref at each u | linear in vref at each pad voltage |
  |---|---|---|
  | every 20 (0 .. 120, 127) | 6.35 / 4.27 / 7.50 | 2.89 / 2.20 / 3.14 |
  | every 10 (0 .. 120, 127) | 1.67 / 1.06 / 2.07 | **0.92 / 0.66 / 0.98** |

  At each pad voltage is the better at every corner, over all codes, in every window of u tried
  (+-50, 100, 200 and 300 mV), and it is exact for a curve that only moves along u, the former
  model's case.

The bench now sweeps 14 codes (every 10 from 0 to 120, and 127), so the model holds a curve at
every code the logic can set, and the curve at code c between measured codes a and b is
y_c(u) = (1 - w) y_a(u + x_c - x_a) + w y_b(u + x_c - x_b), w = (x_c - x_a)/(x_b - x_a), x the
figures' vref at each code (vepod/mismatch.py vref_interp). The mismatch-free circuit's model is
built the same way from its own sweeps.

## The fix

- benches/mismatch/mismatch.py, step 2: the sweep before training at the 13 other codes of
  CTLE_CODES, one deck of all samples a code. SampleRx (and its JSON, which train_case.py and
  retrain.py read) holds the codes and one transfer a code; retrain.py refuses a saved model of
  one code. sample_figures builds a SampleModel whose curve(code) is the sample's transfer at that
  code; SampleLoop, model_pad and the bench's trim cover take it at the code they evaluate.
- Step 6 prints the check: each point's model curve at its trained code against its transistors'
  transfer from the post-training sweep at the same pad voltages, over u = +-200 mV
  (ctle_model_err_trained_mv, largest ctle_model_err_trained_max_mv), and the same for the
  code-70 curve moved along u (ctle_reset_curve_err_trained_max_mv).
- Tests (tests/test_mismatch.py, test_mismatch_retrain.py): a known answer of the interpolation
  (gains 0.5 and 0.7 at 0.40 and 0.50 V give 0.55 u - 3.75 mV at 0.425 V), its exact cases, the
  curve between measured codes in SampleModel, model_pad and SampleLoop, and garbled, missing or
  one-code models refused.

## Figures before and after

Before: runs mm3-tt, mm3-ss, mm3-ff (main's tree, by hand, finished 17:58 UTC, more than one core
each: CPU time above wall time). After: this change (commit e19e6f2), `taskset -c N .venv/bin/python
benches/mismatch/mismatch.py --corner C --run build/runs/mm-C`, 2026-12-21, started 18:18:35 UTC
side by side, one core each, finished 18:32 to 18:34 UTC. Trip points, eyes and CTLE sweeps:
transistor schematic (no layout); the training and the models' eye centres: the sample models on the
committed block figures. Residual: trip point less the transistors' eye centre at the slicer's
input; gap: the transistors' eye centre less the sample model's at the same codes.

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| slicer_offset_mv (row: at most 12 mV) | 12.14 / **8.41** | 9.35 / **9.10** | 16.43 / **10.67** |
| worst slicer | seed 3 odd / seed 20 odd | seed 4 even / seed 13 even | seed 3 odd / seed 2 even |
| residual_mean_mv | -2.82 / -3.14 | -2.71 / -2.72 | -4.98 / -4.45 |
| residual_sigma_mv | 3.51 / 2.25 | 4.86 / 3.97 | 3.87 / 2.54 |
| residual_within_12mv_count, of 40 | 39 / 40 | 40 / 40 | 38 / 40 |
| eye_centre_model_gap_worst_mv | 12.68 / 8.98 (seed 2 both) | 6.69 (seed 3) / 7.09 (seed 12) | 14.98 / 9.92 (seed 2 both) |
| seed 3, residual / gap, even, odd | -8.9 / 10.3, -12.1 / 10.3 | -5.7 / 6.7, -6.5 / 6.6 | -15.2 / 14.4, -16.4 / 14.3 |
| ... after | -4.7 / 3.3, -6.1 / 3.4 | -3.8 / 0.8, -4.0 / 1.1 | -6.9 / 5.4, -5.6 / 5.3 |
| seed 10, before; after (worse slicer) | -8.3 / 7.7; -5.9 / 2.9 | -5.8 / 3.2; -4.4 / 0.5 | -11.0 / 9.6; -7.2 / 4.7 |
| seed 17, before; after (worse slicer) | -7.5 / 8.0; -6.8 / 3.5 | -4.0 / 4.3; -3.1 / 0.2 | -11.3 / 11.3; -6.9 / 5.4 |
| mismatch-free circuit, residual (mV, its bits) | -3.2 to -3.4 / -1.4 to -3.6 | -2.7 to -3.4 / -3.0 to -4.2 | -3.6 to -3.7 / -3.6 to -3.7 |
| mismatch-free circuit, gap (mV) | 2.9 to 3.0 / 2.5 to 2.6 | 0.9 to 1.4 / 1.2 to 1.6 | 3.9 to 4.0 / 3.8 |
| ctle_model_err_trained_max_mv (worst seed) | - / 0.22 (13) | - / 0.15 (7) | - / 0.15 (4) |
| ctle_reset_curve_err_trained_max_mv | - / 16.5 | - / 21.2 | - / 16.5 |
| train_failed_bits | 0 / 0 | 0 / 0 | 0 / 0 |
| mismatch_cpu_s | 952.8 / 918.5 | 905.8 / 831.8 | 908.4 / 812.3 |

Every model curve lay within 0.22 mV of its transistors' at the trained code, over u = +-200 mV,
where the code-70 curve moved lay up to 16.5 to 21.2 mV off. The seeds that trained far from code
70 lost most of their gap: that of seeds 3, 10 and 17 now lies near the mismatch-free circuit's
(the model's transmit side, the note "Mismatch bench: the residual against the eye each slicer
sees"): 2.9 to 3.5 mV against its 2.5 to 2.6 at tt, 0.2 to 1.1 against 1.2 to 1.6 at ss, 4.7 to
5.5 against 3.8 at ff.

## Cost

The 13 added decks: mismatch_ctle_codes_cpu_s 43.8 / 52.6 / 52.2 CPU s at tt / ss / ff (about
4 s a deck), some 5 % of the bench. mismatch_cpu_s above moved by more than that, down, with the
machine's load (the far pad's deck alone: 489.1 / 475.5 / 474.9 CPU s before, 418.0 / 385.6 /
378.3 after); the wall times (922.8 / 835.7 / 815.8 s after, 615.4 / 595.2 / 601.3 before) are
of one core against more than one. The model: 14 curves a sample in SampleRx's JSON (groups.json
grows from 0.29 to 4.1 MB at tt), and one interpolation of 401 points at each vref code a bit
first uses.

## What it leaves

- Gaps of 5 to 10 mV remain on samples whose curve is now within 0.2 mV at their trained code
  (seed 2: 8.9 mV at tt, 9.9 mV at ff; seed 12 at ss 7.1 mV, seed 20 at tt 5.5 mV), so their
  cause is not the DC transfer. The model keeps the figures' CTLE filter shape H(f)/H(0) for
  every sample (seed 2's output common mode is 64 mV below the mismatch-free one's at tt); that
  was not measured.
- The slicers' trim-0 trips and the trim's scale are still taken at the common mode at code 70;
  between code 70 and a trained vref the common mode at u = 0 moved by up to 3.5 mV in mm3-tt.
- Between codes 0 and 40 the interpolation was checked only at the codes every 5; the mismatch
  samples trained at codes 50 to 99 in these runs.
- Not run: the bench inside signoff or CI (signoff/pending's slicer_offset entry stays as it is:
  no signoff run judged this change), retrain.py on the new runs, the logic bench (it trains on
  the loop model, which this change does not touch), the lane bench.
