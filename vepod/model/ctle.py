"""The CTLE: its measured small-signal response and its large-signal DC transfer.

The CTLE's input is the far pad against vref, u_in(t) = v_pad(t) - v_ref(t) [V]; its output is
outp - outn [V]. The model is a Hammerstein model, a static curve followed by a linear filter:

    y(t) = H_n * g(u_in - u_off),   H_n(f) = H(f) / H(0)      (unit DC gain)             [V]

H(f) is the AC response at the boost code (pad to outp - outn, the slicers as load) from the
figures, interpolated onto the model's grid: |H| in dB and its unwrapped phase, linearly in f;
below the table's first frequency H is that point's real value (the DC gain), above its last the
grid's taper (vepod/model/grid.py) takes it down. g is the DC transfer vout(vin) of the same code
(vin = inp - vref) when the figures hold one, clamped at the sweep's ends; else the line
g(u) = H(0) (u - u_in_offset). u_off is an offset added for a bit other than the lane's (its
input pair's mismatch, vepod/model/receiver.py); 0 for bit 0, whose offset is in g and in
ctle_in_offset_v already.

Why this order (docs/notes/model-ctle-compression.md): the stage compresses its DC levels (at
code 3, tt, a pad 0.21 V above vref gives 0.15 V, not 0.22 V), while the boosted edges of the
transistor lane's CTLE output still overshoot those levels (to 0.25 V): the degeneration's
capacitor carries the edges past the limit that the tails set at DC. A curve after the filter (a
Wiener model, ctle_form "wiener" in vepod/model/link.py) clips the edges as well; a curve before it
compresses the levels and lets the filter boost the compressed steps. Against benches/ctle_tran.sp
(the block's own transient, PRBS7 through a one-pole stand-in) both give its eye heights within
2.5 % at tt, ss and ff, and the linear stage (ctle_form "linear") 15 % too high; against the
lane's CTLE-output waveform at tt the Hammerstein form is the closer (30 mV rms against 43 mV).

The boost's two sides. The stage gives a falling edge's boosted excursion less than the filter
does: driven by the model's own far pad (benches/blocks/blocks.py, sim_ctle_runs), the transistor
CTLE's 0 after a 1 sat 10 to 17 mV above the Hammerstein form's at tt, code 3, its 1s within 0.5
to 4.5 mV, and the long runs' levels within 0.6 mV (docs/notes/model-ctle-boost-sides.md). So the
boost's excursion, the output less what code 0's filter gives on the same g,

    y = y_0 + c(y - y_0),   y_0 = H_n,0 * g(u_in - u_off)
    c(x) = (1 - cut_fall) x for x < 0,   (1 - cut_rise) x for x >= 0                       [V]

with H_n,0 code 0's unit-DC response and cut_fall, cut_rise the figures' ctle_cut_fall and
ctle_cut_rise at the code (code 0's are 0: its own excursion is the reference). H_n - H_n,0 has no
DC gain, so every settled level stays g's, and the small-signal response about a level is H_n
on the side of each swing's excursion scaled. Figures without the cuts give the plain form.
"""
from __future__ import annotations

import dataclasses

import numpy as np

from .figures import BlockFigures


def _code(boost):
    if isinstance(boost, bool) or not isinstance(boost, (int, np.integer)) or not 0 <= boost <= 3:
        raise ValueError(f"boost code must be an integer 0..3, got {boost!r}")
    return int(boost)


def h_of(fg: BlockFigures, boost, f) -> np.ndarray:
    """H(f) [V/V] of the boost code at f [Hz] (rising, from 0), interpolated as the module says."""
    c = _code(boost)
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or np.any(np.diff(f) <= 0) or f[0] < 0:
        raise ValueError("f must rise from 0 or more")
    ft = fg.array("ctle_f_hz")
    h = fg.ctle_h[c]
    if np.any(h == 0):
        raise ValueError(f"CTLE response of code {c} holds a zero")
    mag = 20 * np.log10(np.abs(h))
    ph = np.unwrap(np.angle(h))
    h0 = h[0].real
    # the phase is referred to the DC gain's sign (a negative DC gain would be pi)
    m = np.interp(f, ft, mag, left=mag[0], right=mag[-1])
    p = np.interp(f, ft, ph, left=ph[0], right=ph[-1])
    out = 10 ** (m / 20) * np.exp(1j * p)
    low = f < ft[0]
    out[low] = h0 * (1 + 0j)
    return out


def dc_gain(fg: BlockFigures, boost) -> float:
    """H(0) [V/V]: the AC response's first point, real part."""
    return float(fg.ctle_h[_code(boost)][0].real)


@dataclasses.dataclass(frozen=True)
class Curve:
    """The static curve g: vin [V] rising and vout [V] (a DC sweep), or None for the line."""
    vin: np.ndarray
    vout: np.ndarray

    def __call__(self, u) -> np.ndarray:
        return np.interp(u, self.vin, self.vout)

    def inverse(self, y) -> np.ndarray:
        """u with g(u) = y, for a curve that rises; raises where it does not."""
        if np.any(np.diff(self.vout) <= 0):
            raise ValueError("the CTLE's DC transfer does not rise strictly: no inverse")
        return np.interp(y, self.vout, self.vin)


def cut(x, fall, rise) -> np.ndarray:
    """c(x) of the module's text "The boost's two sides": the boost's excursion x [V] over code 0's
    response, its negative part scaled by 1 - fall and its positive part by 1 - rise."""
    x = np.asarray(x, dtype=float)
    return np.where(x < 0, (1.0 - fall) * x, (1.0 - rise) * x)


def curve(fg: BlockFigures, boost, linear=False) -> Curve:
    """g for the boost code: the DC sweep when given (and linear is False), else the line through
    the input offset with slope H(0), over +-1 V."""
    c = _code(boost)
    if fg.has_ctle_dc and not linear:
        return Curve(vin=fg.array("ctle_dc_vin_v"), vout=np.array(fg.ctle_dc_vout_v[c], float))
    h0 = dc_gain(fg, c)
    off = fg.ctle_in_offset_v[c]
    vin = np.array([-1.0, 1.0])
    return Curve(vin=vin, vout=h0 * (vin - off))
