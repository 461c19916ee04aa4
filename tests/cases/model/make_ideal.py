"""Writes figures_ideal.json: an idealised block set with known answers, for tests/test_model_*.py.

Not a simulation: every figure is chosen so that the model's answer can be worked out by hand.
VDDQ 0.7 V; every ZQ code gives 40 ohm each way and 60 ohm of ODT; the tx's edges are 10 ps
20-80 % with no delay; the CTLE is flat at 0 dB (H = 1 from 1 MHz to 200 GHz, no DC sweep, no
offset); the slicer's trip point is 10 mV a trim code (-640 .. +630 mV, codes -64 .. +63), sampling at its clock
edge; vref is (70 + code)/200 of VDDQ, codes 0..127 (the 7-bit DAC's law); the strobe delay is 100 ps + 3 ps a code, no skew; the
ZQ sense voltages follow the 40 ohm legs (six in parallel: 240 ohm a leg).
Run: python3 tests/cases/model/make_ideal.py
"""
import json
import pathlib

import numpy as np

VDD = 0.7
f = np.geomspace(1e6, 200e9, 60)
ts = np.linspace(-60e-12, 150e-12, 106)
step = np.clip((ts + 8e-12) / 16e-12, 0, 1)
ron = [40.0] * 32
fig = dict(
    corner="tt", vdd=VDD, temp=25.0, rscale=1.0, cscale=1.0,
    ron_pu_ohm=ron, ron_pd_ohm=ron, odt_ohm=[60.0] * 32,
    tx_delay_s=0.0, tx_delay_fall_s=0.0, tx_rise_2080_s=10e-12, tx_fall_2080_s=10e-12,
    tx_load="an ideal 40 ohm line into 60 ohm (a known-answer case, not a simulation)",
    tx_step_t_s=list(ts), tx_step_v=list(step), tx_delay_run_rise_s=[], tx_delay_run_fall_s=[],
    ctle_f_hz=list(f), ctle_h_re=[[1.0] * f.size] * 4, ctle_h_im=[[0.0] * f.size] * 4,
    ctle_dc_gain_db=[0.0] * 4, ctle_boost_db=[0.0] * 4, ctle_out_cm_v=0.45,
    ctle_in_offset_v=[0.0] * 4, ctle_cin_f=1e-18, ctle_dc_vin_v=[], ctle_dc_vout_v=[],
    slicer_trip_v=[0.010 * (k - 64) for k in range(128)], slicer_aperture_s=0.0,
    slicer_clk_q_s=40e-12,
    vref_frac=[(70 + k) / 200 for k in range(128)],
    strobe_delay_s=[100e-12 + 3e-12 * k for k in range(32)], strobe_skew_s=0.0,
    strobe_dqs_pp_v=0.2, strobe_input="vref",
    zq_vmid_v=VDD / 2, zq_vsense_pu_v=[VDD * 240 / (240 + 240)] * 32, zq_u_ref=15,
    zq_vsense_pd_v=[VDD / 2] * 32,
    estimated={"all": "an idealised known-answer case written by make_ideal.py, not a simulation"},
    sources={"all": "tests/cases/model/make_ideal.py"})
out = pathlib.Path(__file__).with_name("figures_ideal.json")
out.write_text(json.dumps(fig, indent=1) + "\n")
print(f"wrote {out}")
