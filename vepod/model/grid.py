"""The model's time and frequency grids, and linear responses on them.

Every waveform of the model lives on one uniform time grid t_i = i dt (dt = ui / 64, as the lane's
eye is folded, i = 0 .. n - 1; the far pad's slow tail alone on ui / 2, vepod/model/lane.py). A
linear block is a transfer function H(f), evaluated on the grid f_k = k / (N dt), k = 0 .. N/2,
of an FFT N points long (N at least twice n and a power of two, so that the period N dt outlasts
the run and the block's own memory). Its step response is

    s(t_i) = sum over m <= i of h(t_m) dt,   h(t_m) = (1/dt) IFFT(H)_m      [unit: H's]

and a waveform x(t) that starts in its DC state gives

    y(t) = H(0) x(0) + integral of h(t - tau) (x(tau) - x(0)) dtau               (apply)

a linear convolution done by FFT on the padded grid (x - x(0) is zero before 0 and in the padding),
so nothing wraps into the run while h lasts less than (N - n) dt. A waveform repeated forever with
the FFT's period (a cyclic pattern, N its samples of one period) gives the periodic convolution,
its steady state in closed form (cyclic). Above f_roll the transfer functions are tapered to zero
at the grid's Nyquist frequency by a raised cosine (no signal of the lane has content there: its
fastest edges are about 12 ps 20-80 %; on a coarser grid f_roll is three quarters of Nyquist).
"""
from __future__ import annotations

import dataclasses
import numbers

import numpy as np
from scipy import fft as sfft

SAMPLES_PER_UI = 64


@dataclasses.dataclass(frozen=True)
class Grid:
    """dt [s], n samples of a run; N (nfft) the FFT length of the responses; f_roll [Hz]."""
    dt: float
    n: int
    nfft: int
    f_roll: float = 150e9

    def __post_init__(self):
        if isinstance(self.dt, bool) or not isinstance(self.dt, numbers.Real) or not self.dt > 0:
            raise ValueError(f"dt must be positive, got {self.dt!r}")
        for name in ("n", "nfft"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, numbers.Integral) or v < 16:
                raise ValueError(f"{name} must be an integer of at least 16, got {v!r}")
        if self.nfft < 2 * self.n:
            raise ValueError(f"nfft ({self.nfft}) must be at least twice n ({self.n})")
        if not 0 < self.f_roll < 0.5 / self.dt:
            raise ValueError(f"f_roll {self.f_roll!r} must lie below the Nyquist frequency")

    @classmethod
    def for_run(cls, ui, t_stop, memory=20e-9, per_ui=SAMPLES_PER_UI):
        """The grid for a run to t_stop [s] at ui/per_ui (64 but for a slow waveform's long
        run), its FFT long enough for t_stop + memory; f_roll is 150 GHz, or three quarters of
        the Nyquist frequency where that lies lower."""
        if isinstance(per_ui, bool) or not isinstance(per_ui, numbers.Integral) or per_ui < 2:
            raise ValueError(f"per_ui must be an integer of 2 or more, got {per_ui!r}")
        dt = ui / per_ui
        n = int(np.ceil(t_stop / dt)) + 1
        nfft = 1 << int(np.ceil(np.log2(max(2 * n, (t_stop + memory) / dt))))
        return cls(dt=dt, n=n, nfft=nfft, f_roll=min(150e9, 0.375 / dt))

    @property
    def t(self) -> np.ndarray:
        return np.arange(self.n) * self.dt

    @property
    def f(self) -> np.ndarray:
        """The response grid [Hz], 0 .. 1/(2 dt)."""
        return np.arange(self.nfft // 2 + 1) / (self.nfft * self.dt)

    @property
    def taper(self) -> np.ndarray:
        """1 below f_roll, a raised cosine to 0 at the Nyquist frequency."""
        f = self.f
        fn = 0.5 / self.dt
        w = np.ones_like(f)
        hi = f > self.f_roll
        w[hi] = 0.5 * (1 + np.cos(np.pi * (f[hi] - self.f_roll) / (fn - self.f_roll)))
        return w


@dataclasses.dataclass(frozen=True)
class Response:
    """A linear block on a grid: H(0) (real) and H tapered on grid.f, the rFFT (length nfft) of
    h dt, ready for apply()."""
    grid: Grid
    h0: float
    spec: np.ndarray

    def step(self) -> np.ndarray:
        """The step response s(t_i) [H's unit] on the run's n samples."""
        return np.cumsum(sfft.irfft(self.spec, n=self.grid.nfft))[: self.grid.n]

    def impulse(self) -> np.ndarray:
        """h(t_i) dt on the run's n samples."""
        return sfft.irfft(self.spec, n=self.grid.nfft)[: self.grid.n]


def response(grid: Grid, H) -> Response:
    """The Response of H, given as an array on grid.f (complex); H(0) must be real."""
    H = np.asarray(H, dtype=complex)
    if H.shape != grid.f.shape:
        raise ValueError(f"H must be given on the grid's {grid.f.size} frequencies, has {H.shape}")
    if not np.all(np.isfinite(H)):
        raise ValueError("H holds NaN or inf")
    h0 = float(H[0].real)
    Hs = H * grid.taper
    Hs[0] = h0
    Hs[-1] = Hs[-1].real
    return Response(grid=grid, h0=h0, spec=Hs)


def apply(r: Response, x) -> np.ndarray:
    """y = H(0) x(0) + h * (x - x(0)) on the run's grid (x given on its n samples, in its DC state
    at 0)."""
    x = np.asarray(x, dtype=float)
    g = r.grid
    if x.shape != (g.n,):
        raise ValueError(f"x must hold the grid's {g.n} samples, holds {x.shape}")
    return r.h0 * x[0] + sfft.irfft(sfft.rfft(x - x[0], n=g.nfft) * r.spec, n=g.nfft)[: g.n]


def apply_sum(pairs, n) -> np.ndarray:
    """sum over (Response, x) of apply(r, x), with one inverse FFT."""
    acc = None
    dc = 0.0
    g = None
    for r, x in pairs:
        x = np.asarray(x, dtype=float)
        g = r.grid
        if x.shape != (n,) or g.n != n:
            raise ValueError("apply_sum: every x must hold the grid's samples")
        term = sfft.rfft(x - x[0], n=g.nfft) * r.spec
        acc = term if acc is None else acc + term
        dc += r.h0 * x[0]
    if acc is None:
        raise ValueError("apply_sum: nothing to apply")
    return dc + sfft.irfft(acc, n=g.nfft)[:n]


def cyclic(r: Response, x) -> np.ndarray:
    """y of a waveform x repeated forever with the grid's FFT period (x given on its nfft
    samples: one period): the periodic convolution h * x, H(0) on x's mean included."""
    x = np.asarray(x, dtype=float)
    g = r.grid
    if x.shape != (g.nfft,):
        raise ValueError(f"x must hold one period of the grid's {g.nfft} samples, holds {x.shape}")
    return sfft.irfft(sfft.rfft(x) * r.spec, n=g.nfft)


def spectrum(g: Grid, x):
    """(x(0), rFFT of x - x(0) on the padded grid): a waveform ready for combine()."""
    x = np.asarray(x, dtype=float)
    if x.shape != (g.n,):
        raise ValueError(f"x must hold the grid's {g.n} samples, holds {x.shape}")
    return float(x[0]), sfft.rfft(x - x[0], n=g.nfft)


def combine(g: Grid, terms) -> np.ndarray:
    """sum over (Response, (x0, X)) of H(0) x0 + h * (x - x0), with one inverse FFT."""
    acc = np.zeros(g.nfft // 2 + 1, dtype=complex)
    dc = 0.0
    for r, (x0, X) in terms:
        acc += r.spec * X
        dc += r.h0 * x0
    return dc + sfft.irfft(acc, n=g.nfft)[: g.n]
