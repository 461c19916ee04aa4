"""The bench channel: package, 50 mm 40 ohm trace, package, with pad and ESD capacitance at each end.

The trace follows the loss law of M. A. Ahad, "Design of an Adaptive Cable Equalizer Using 0.5 um
CMOS Process", M.S. thesis, University of Tennessee, 2002, section 2.2:

    alpha = r / (2 Z0) + g Z0 / 2                  (equation 2.18)   [Np/m]
    alpha(w) = k1 sqrt(w) + k2 w                    (equation 2.24)   [Np/m], w in rad/s

The skin term comes from the skin resistance r_ac ~ (1 + j) sqrt(w) (equation 2.23), so the series
impedance per metre is r0 + jwL + (1 + j) 2 Z0 k1 sqrt(w): real part 2 Z0 k1 sqrt(w), and an equal
internal reactance, which keeps the line causal. The dielectric term is g = 2 k2 w / Z0 = w C tan_d;
its causal partner is a capacitance that falls with log(w) (a wide-band Debye law between two band
edges), written here as a distribution of series R-C relaxations.

Z0 and the delay per metre are met at the reference frequency f_ref (6.4 GHz, the Nyquist frequency
of 12.8 Gb/s): the constant L and C are reduced there by the internal inductance and by the
relaxation capacitance, so that Z(w_ref) / Y(w_ref) gives Z0 and sqrt(Z Y) / j w gives the delay.

The ladder that channel.sp holds is N LC pi sections of the trace. In each group of cell_every
sections one series branch also holds R0 (r0 and the skin law's tail below its cells) and a chain of
parallel R-L cells for K sqrt(jw) (K = 2 sqrt(2) Z0 k1), and one shunt also holds series R-C cells
beside C for the dielectric, each for the whole group. The cells' corners sit at equal steps of
log(w) over a band that ends at 60 GHz (nothing in the lane has content there), and their values are
a non-negative least-squares fit of the law's resistance and conductance from 1 MHz to 25 GHz, so
every element is positive. A pi ladder of section delay tau loses 1 / sqrt(1 - (w tau / 2)^2) more
than its elements' law, and lumping the cells adds a little more: the fit's targets are scaled by
that factor and then by the ratio of the line's attenuation to the ladder's, so that sections of
about 4 ps follow the line to 20 GHz. The file also holds channel_nbl, the lane's neighbours'
channel (the same law on a shorter ladder, NB_LADDER, which loads the package supplies as channel
does), and channel_nb, a cheaper channel on a lossless T line.

`python3 -m vepod.channel` writes benches/parts/channel.sp and prints the fit.
Units: SI throughout (m, s, ohm, H, F, S, Hz); w in rad/s; alpha in Np/m; losses in dB are
positive numbers (loss = -20 log10 |S21|).
"""
from __future__ import annotations

import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, nnls

C0 = 299_792_458.0          # m/s, speed of light in vacuum
DB_PER_NP = 20.0 / math.log(10.0)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL_SP = ROOT / "benches" / "parts" / "channel.sp"
# The transient-cost decks, one for each subcircuit, written beside channel.sp by main()
COST_DECKS = {"channel": ROOT / "benches" / "channel_prbs_cost.sp",
              "channel_nb": ROOT / "benches" / "channel_prbs_cost_nb.sp"}


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")


def _band(name, band):
    if (not isinstance(band, tuple) or len(band) != 2
            or not all(isinstance(b, (int, float)) and math.isfinite(b) and b > 0 for b in band)
            or band[0] >= band[1]):
        raise ValueError(f"{name} must be a tuple (f_lo, f_hi) with 0 < f_lo < f_hi, got {band!r}")


@dataclass(frozen=True)
class TraceParams:
    """The 50 mm trace. Lengths in m, z0 in ohm, tpd in s/m, frequencies in Hz, r0 in ohm/m.

    length     trace length (50 mm)
    z0         characteristic impedance at f_ref (40 ohm)
    tpd        delay per metre at f_ref (6.7 ps/mm; eps_eff = (C0 tpd)^2 = 4.03)
    f_ref      frequency where z0, tpd and the loss are met (6.4 GHz, Nyquist of 12.8 Gb/s)
    loss_db    loss of the trace alone, matched at z0 at both ends, at f_ref (7 dB)
    tan_delta  laminate loss tangent, which sets k2 (0.02, an FR4-class laminate of eps 4.03)
    r0         DC resistance per metre (50 um x 15 um copper: 22.9 ohm/m)
    f_diel     band of the dielectric's wide-band Debye law (tan_delta flat inside it)
    """
    length: float = 0.050
    z0: float = 40.0
    tpd: float = 6.7e-9
    f_ref: float = 6.4e9
    loss_db: float = 7.0
    tan_delta: float = 0.02
    r0: float = 22.9
    f_diel: tuple = (1.0e7, 3.0e11)

    def __post_init__(self):
        for n in ("length", "z0", "tpd", "f_ref", "loss_db", "r0"):
            _positive(n, getattr(self, n))
        if not isinstance(self.tan_delta, (int, float)) or not 0 <= self.tan_delta < 0.2:
            raise ValueError(f"tan_delta must be in [0, 0.2), got {self.tan_delta!r}")
        _band("f_diel", self.f_diel)
        if eps_eff(self.tpd) < 1.0:
            raise ValueError(f"tpd {self.tpd!r} s/m is faster than light")


@dataclass(frozen=True)
class LadderParams:
    """How the trace is cut into lumped sections (counts; bands in Hz).

    sections   number of LC pi sections over the trace length
    cell_every the loss cells of cell_every sections are lumped into one section of each group of
               that many (and the dielectric cells into one shunt): fewer nodes, the same law
    skin_band  band of the R-L cells' corner frequencies (equal steps of log f); its lower edge also
               sets the skin law's resistive tail below the band, which R0 holds
    skin_cells number of parallel R-L cells in a lossy series branch (before the fit drops any)
    diel_band  band of the series R-C cells' corner frequencies (equal steps of log f)
    diel_cells number of series R-C cells beside a lossy shunt C (before the fit drops any)
    fit_band   band over which the cells' resistance and conductance are fitted to the law
    fit_passes passes that rescale the fit's targets by the ratio of the line's attenuation to
               the ladder's (0: the pi ladder's analytic factor alone)
    """
    sections: int = 80
    cell_every: int = 4
    skin_band: tuple = (1.0e5, 6.0e10)
    skin_cells: int = 8
    diel_band: tuple = (1.0e7, 6.0e10)
    diel_cells: int = 4
    fit_band: tuple = (1.0e6, 25.0e9)
    fit_passes: int = 3

    def __post_init__(self):
        for n in ("sections", "cell_every", "skin_cells", "diel_cells"):
            v = getattr(self, n)
            if not isinstance(v, int) or isinstance(v, bool) or v < 1:
                raise ValueError(f"{n} must be a positive integer, got {v!r}")
        if not isinstance(self.fit_passes, int) or isinstance(self.fit_passes, bool) \
                or not 0 <= self.fit_passes <= 10:
            raise ValueError(f"fit_passes must be an integer from 0 to 10, got {self.fit_passes!r}")
        if self.sections % self.cell_every:
            raise ValueError(f"sections ({self.sections}) must be a multiple of cell_every "
                             f"({self.cell_every})")
        for n in ("skin_band", "diel_band", "fit_band"):
            _band(n, getattr(self, n))


@dataclass(frozen=True)
class PackageParams:
    """One package, die pad to board ball (H, F, ohm). Lumped; the same at both ends.

    route_l, route_c, route_r   substrate route totals: 0.6 nH and 0.375 pF (40 ohm, 15 ps,
                                about 2.2 mm at eps_eff 4.03), 0.1 ohm
    route_sections              LC sections of the route (3: each 5 ps, cut-off near 64 GHz)
    ball_l, ball_c              solder ball, via and board pad: 0.15 nH and 0.10 pF (38.7 ohm)
    pad_c                       die pad and ESD capacitance at the die end (200 fF)
    """
    route_l: float = 0.6e-9
    route_c: float = 0.375e-12
    route_r: float = 0.1
    route_sections: int = 3
    ball_l: float = 0.15e-9
    ball_c: float = 0.10e-12
    pad_c: float = 200e-15

    def __post_init__(self):
        for n in ("route_l", "route_c", "route_r", "ball_l", "ball_c", "pad_c"):
            _positive(n, getattr(self, n))
        if not isinstance(self.route_sections, int) or self.route_sections < 1:
            raise ValueError(f"route_sections must be a positive integer, got {self.route_sections!r}")


# --- The law -------------------------------------------------------------------------------------

def eps_eff(tpd):
    """Effective permittivity of a line of delay tpd [s/m]: (C0 tpd)^2 (dimensionless)."""
    return (C0 * tpd) ** 2


def omega(f):
    """Angular frequency [rad/s] of f [Hz]."""
    return 2.0 * np.pi * np.asarray(f, dtype=float)


def alpha(w, k1, k2):
    """Attenuation [Np/m] at w [rad/s]: k1 sqrt(w) + k2 w (equation 2.24).

    k1 in Np/(m sqrt(rad/s)), k2 in Np s/(m rad)."""
    w = np.asarray(w, dtype=float)
    if np.any(w < 0):
        raise ValueError("alpha: w must be >= 0")
    return k1 * np.sqrt(w) + k2 * w


def k2_of(tan_delta, eps):
    """Dielectric coefficient k2 [Np s/(m rad)] of a laminate: sqrt(eps) tan_delta / (2 C0).

    From alpha_d = g Z0 / 2 (equation 2.18) with g = w C tan_delta and C = sqrt(eps)/(C0 Z0)."""
    return math.sqrt(eps) * tan_delta / (2.0 * C0)


def z_skin(w, k1, z0):
    """Skin impedance per metre [ohm/m]: (1 + j) 2 Z0 k1 sqrt(w) = 2 sqrt(2) Z0 k1 sqrt(jw).

    Its real part gives alpha_skin = k1 sqrt(w) through equation 2.18."""
    w = np.asarray(w, dtype=float)
    return (1.0 + 1.0j) * 2.0 * z0 * k1 * np.sqrt(w)


def y_diel(w, k2, z0, band):
    """Dielectric admittance per metre [S/m] beyond the constant C: the wide-band Debye law.

    jw dC ln((w2 + jw)/(w1 + jw)) / ln(w2/w1), with dC = 4 k2 ln(w2/w1) / (pi Z0), so that its
    real part is g = 2 k2 w / Z0 for w1 << w << w2 (equation 2.18's dielectric term)."""
    w = np.asarray(w, dtype=float)
    w1, w2 = 2 * np.pi * band[0], 2 * np.pi * band[1]
    lr = math.log(w2 / w1)
    dc = 4.0 * k2 * lr / (math.pi * z0)
    return 1j * w * dc * np.log((w2 + 1j * w) / (w1 + 1j * w)) / lr


def rlgc(w, k1, k2, tp: TraceParams):
    """Per-metre series impedance Z [ohm/m] and shunt admittance Y [S/m] of the analytic trace.

    Z = r0 + jw L + z_skin,  Y = jw C + y_diel, where L and C are the constant parts, set so that
    sqrt(Z/Y) = z0 and sqrt(ZY)/(jw) = tpd at f_ref (to first order in the losses)."""
    L, C = lc_const(k1, k2, tp)
    w = np.asarray(w, dtype=float)
    Z = tp.r0 + 1j * w * L + z_skin(w, k1, tp.z0)
    Y = 1j * w * C + y_diel(w, k2, tp.z0, tp.f_diel)
    return Z, Y


def lc_const(k1, k2, tp: TraceParams):
    """Constant L [H/m] and C [F/m] of the analytic trace: z0 tpd and tpd / z0, less the
    internal inductance and the relaxation capacitance that the losses add at f_ref."""
    wr = 2 * np.pi * tp.f_ref
    L = tp.z0 * tp.tpd - float(np.imag(z_skin(wr, k1, tp.z0))) / wr
    C = tp.tpd / tp.z0 - float(np.imag(y_diel(wr, k2, tp.z0, tp.f_diel))) / wr
    if L <= 0 or C <= 0:
        raise ValueError(f"losses too large for z0 and tpd: L = {L!r} H/m, C = {C!r} F/m")
    return L, C


def abcd_line(Z, Y, length):
    """ABCD matrix (..., 2, 2) of a uniform line of per-metre Z [ohm/m] and Y [S/m] and length [m]."""
    g = np.sqrt(Z * Y)
    zc = np.sqrt(Z / Y)
    gl = g * length
    ch, sh = np.cosh(gl), np.sinh(gl)
    return np.stack([np.stack([ch, zc * sh], -1), np.stack([sh / zc, ch], -1)], -2)


def s21_of_abcd(M, zref):
    """S21 between two ports of reference resistance zref [ohm] of an ABCD matrix (..., 2, 2)."""
    A, B, Cc, D = M[..., 0, 0], M[..., 0, 1], M[..., 1, 0], M[..., 1, 1]
    return 2.0 / (A + B / zref + Cc * zref + D)


def s21_trace(f, k1, k2, tp: TraceParams, zref=None):
    """Analytic S21 of the trace alone (continuous line) at f [Hz], ports of zref [ohm] (= z0)."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError("s21_trace: frequencies must be > 0 (the law's sqrt(w) has no DC limit)")
    Z, Y = rlgc(omega(f), k1, k2, tp)
    return s21_of_abcd(abcd_line(Z, Y, tp.length), tp.z0 if zref is None else zref)


def loss_db(s21):
    """Loss [dB, positive] of an S21."""
    return -20.0 * np.log10(np.abs(s21))


def fit_k1(tp: TraceParams):
    """k1 [Np/(m sqrt(rad/s))] and k2 for which the analytic trace, matched at z0, loses loss_db
    at f_ref. k2 comes from tan_delta; k1 takes the rest of the loss (skin and roughness)."""
    k2 = k2_of(tp.tan_delta, eps_eff(tp.tpd))
    wr = 2 * np.pi * tp.f_ref

    def err(k1):
        return float(loss_db(s21_trace(tp.f_ref, k1, k2, tp))) - tp.loss_db

    if err(0.0) >= 0:
        raise ValueError(f"dielectric and r0 alone already lose {err(0.0) + tp.loss_db:.2f} dB "
                         f"at {tp.f_ref:g} Hz, more than loss_db = {tp.loss_db}")
    hi = 4.0 * tp.loss_db / DB_PER_NP / tp.length / math.sqrt(wr)
    return brentq(err, 0.0, hi, xtol=1e-15, rtol=1e-12), k2


# --- The ladder ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Ladder:
    """Element values of the ladder [H, ohm, F].

    l, c         series L and shunt C of every section (the end shunts take c/2)
    r0, rs, ls   DC R and the parallel R-L cells (in series) of a lossy series branch
    rd, cd       the series R-C cells beside C of a lossy shunt
    sections     number of sections; every: one lossy series branch and one lossy shunt in each
                 group of `every` sections (values for the whole group); with every = 1 all are
                 lossy and the end shunts take half of the cells too
    """
    l: float
    c: float
    r0: float
    rs: tuple
    ls: tuple
    rd: tuple
    cd: tuple
    sections: int
    every: int

    def __post_init__(self):
        vals = [self.l, self.r0, self.c, *self.rs, *self.ls, *self.rd, *self.cd]
        if not all(math.isfinite(v) and v > 0 for v in vals):
            raise ValueError("ladder: every element must be finite and positive")

    @property
    def r_dc(self):
        """DC resistance [ohm] of the whole ladder."""
        return self.r0 * (self.sections // self.every)

    def lossy_series(self, i):
        """Whether section i (0 .. sections-1) holds the R0 and skin cells."""
        return i % self.every == self.every // 2

    def lossy_shunt(self, j):
        """Weight (0, 0.5 or 1) of the dielectric cells at shunt node j (0 .. sections)."""
        if self.every == 1:
            return 0.5 if j in (0, self.sections) else 1.0
        return 1.0 if 0 < j < self.sections and j % self.every == self.every // 2 else 0.0


def log_cells(band, n):
    """Centres [rad/s] and log-width of n equal bins of ln(w) over band [Hz] (midpoint rule)."""
    u1, u2 = math.log(2 * math.pi * band[0]), math.log(2 * math.pi * band[1])
    du = (u2 - u1) / n
    return np.exp(u1 + du * (np.arange(n) + 0.5)), du


def skin_tail(k1, z0, f_lo):
    """Resistance per metre [ohm/m] of the skin law's relaxation spectrum below f_lo [Hz].

    sqrt(s) = (1/pi) integral over ln x of s sqrt(x) / (s + x); the cells at corners x below
    w_lo = 2 pi f_lo are resistive at any frequency well above w_lo and sum to 2 K sqrt(w_lo) / pi,
    K = 2 sqrt(2) Z0 k1. The ladder's R0 holds it beside r0, so the law holds from just above f_lo,
    and DC sees r0 + tail."""
    K = 2.0 * math.sqrt(2.0) * z0 * k1
    return 2.0 * K * math.sqrt(2 * math.pi * f_lo) / math.pi


def pi_section_factor(f, tau):
    """sqrt(1 - (pi f tau)^2): the attenuation of a lossy LC pi ladder of section delay tau [s],
    against the continuous line of the same R, L, G, C, is 1 / this at f [Hz] (below cut-off).

    From cos(theta) = 1 + Z Y / 2 for one section: a small R and G move theta by
    -j w (R C + L G) / (2 sin(theta)), where the line has w tau in place of sin(theta) =
    w tau sqrt(1 - (w tau / 2)^2)."""
    u = math.pi * np.asarray(f, dtype=float) * tau
    if np.any(u >= 1):
        raise ValueError("pi_section_factor: f at or above the sections' cut-off 1/(pi tau)")
    return np.sqrt(1.0 - u * u)


def fit_skin_cells(w, r_target, r_dc, band, n):
    """Parallel R-L cells [ohm/m], [H/m] at n corners over band [Hz] whose series sum, beside a fixed
    r_dc [ohm/m], gives the resistance r_target [ohm/m] at w [rad/s] (arrays).

    A cell R || L with corner x = R/L has a real part R w^2 / (w^2 + x^2); the R are the
    non-negative least-squares solution of the relative error of the total resistance. Cells the
    fit leaves at zero are dropped, so every element is positive; their reactance is what the
    law's causal partner becomes in the ladder."""
    x, _ = log_cells(band, n)
    w = np.asarray(w, dtype=float)
    r_target = np.asarray(r_target, dtype=float)
    if np.any(~np.isfinite(r_target)) or np.any(r_target <= 0) or not r_dc > 0:
        raise ValueError("fit_skin_cells: the target resistance and r_dc must be finite and positive")
    total = r_target
    A = (w[:, None] ** 2 / (w[:, None] ** 2 + x[None, :] ** 2)) / total[:, None]
    R, _ = nnls(A, (r_target - r_dc) / total)
    keep = R > 1e-9 * max(float(np.max(R)), 1e-300)
    if not np.any(keep):
        raise ValueError("fit_skin_cells: the fit left no cell")
    return R[keep], R[keep] / x[keep]


def fit_diel_cells(w, g_target, band, n):
    """Series R-C cells [ohm m], [F/m] at n corners over band [Hz] whose parallel sum gives the
    conductance g_target [S/m] at w [rad/s] (arrays).

    A cell of C in series with R = 1/(x C) has a real part C x (w/x)^2 / (1 + (w/x)^2); the C are
    the non-negative least-squares solution of the relative error. Cells left at zero are dropped."""
    x, _ = log_cells(band, n)
    w = np.asarray(w, dtype=float)
    g_target = np.asarray(g_target, dtype=float)
    if np.any(g_target <= 0) or np.any(~np.isfinite(g_target)):
        raise ValueError("fit_diel_cells: the target conductance must be finite and positive")
    r = (w[:, None] / x[None, :]) ** 2
    B = (x[None, :] * r / (1 + r)) / g_target[:, None]
    C, _ = nnls(B, np.ones_like(g_target))
    keep = C > 1e-9 * max(float(np.max(C)), 1e-300)
    if not np.any(keep):
        raise ValueError("fit_diel_cells: the fit left no cell")
    return 1.0 / (x[keep] * C[keep]), C[keep]


def z_cells(w, R, L):
    """Impedance [ohm] of parallel R-L cells in series, at w [rad/s] (arrays R, L)."""
    s = 1j * np.asarray(w, dtype=float)[..., None]
    return np.sum(R * s * L / (R + s * L), axis=-1)


def y_cells(w, R, C):
    """Admittance [S] of series R-C cells in parallel, at w [rad/s] (arrays R, C)."""
    s = 1j * np.asarray(w, dtype=float)[..., None]
    return np.sum(s * C / (1 + s * R * C), axis=-1)


def ladder_of(k1, k2, tp: TraceParams, lp: LadderParams):
    """The ladder's element values for the trace (see Ladder).

    R0 holds r0 and the skin law's tail below skin_band (skin_tail). The R-L cells are fitted to the
    line's series resistance and the R-C cells to its conductance over fit_band, each target scaled
    by pi_section_factor (a pi ladder loses 1 / that factor more than its elements' law), and then,
    fit_passes times, by the ratio of the line's attenuation to the ladder's own (ABCD, image
    attenuation), which also takes in the lumping of cell_every sections. L and C per metre are
    reduced by the cells' reactance at f_ref, as in lc_const, so z0 and tpd hold at f_ref."""
    wr = 2 * np.pi * tp.f_ref
    d = tp.length / lp.sections
    g = d * lp.cell_every                      # length whose loss one lossy branch carries
    tau = tp.tpd * d
    f = np.geomspace(lp.fit_band[0], lp.fit_band[1], 200)
    w = omega(f)
    r_dc = tp.r0 + skin_tail(k1, tp.z0, lp.skin_band[0])
    Z, Y = rlgc(w, k1, k2, tp)
    a_line = np.real(np.sqrt(Z * Y)) * tp.length          # attenuation of the line [Np]
    r_law = tp.r0 + np.real(z_skin(w, k1, tp.z0))
    g_law = np.real(y_diel(w, k2, tp.z0, tp.f_diel))
    scale = pi_section_factor(f, tau)
    for p in range(lp.fit_passes + 1):
        Rs, Ls = fit_skin_cells(w, r_law * scale, r_dc, lp.skin_band, lp.skin_cells)
        Rd, Cd = fit_diel_cells(w, g_law * scale, lp.diel_band, lp.diel_cells)
        L = tp.z0 * tp.tpd - float(np.imag(z_cells(wr, Rs, Ls))) / wr
        C = tp.tpd / tp.z0 - float(np.imag(y_cells(wr, Rd, Cd))) / wr
        if L <= 0 or C <= 0:
            raise ValueError("ladder: the loss cells leave no positive L or C")
        lad = Ladder(l=L * d, c=C * d, r0=r_dc * g, rs=tuple(Rs * g), ls=tuple(Ls * g),
                     rd=tuple(Rd / g), cd=tuple(Cd * g), sections=lp.sections, every=lp.cell_every)
        if p < lp.fit_passes:
            scale = scale * a_line / image_attenuation(f, lad)
    return lad


def image_attenuation(f, lad):
    """Image attenuation [Np] of the ladder at f [Hz]: Re acosh(sqrt(A D)) of its ABCD."""
    M = abcd_ladder(f, lad)
    return np.real(np.arccosh(np.sqrt(M[..., 0, 0] * M[..., 1, 1])))


def trace_nodes(lad):
    """Number of nodes of channel_trace as the writer lays it out, ports included: N + 1 section
    nodes, and in each lossy group the series branch's L-R0 node and one node a skin cell, and one
    node a dielectric cell."""
    groups = lad.sections // lad.every
    return lad.sections + 1 + groups * (1 + len(lad.rs) + len(lad.rd))


def _abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def _abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def abcd_ladder(f, lad: Ladder):
    """ABCD (..., 2, 2) of the lumped ladder at f [Hz], element for element as the netlist:
    shunt node 0, then for each section i its series branch and shunt node i + 1."""
    w = omega(f)
    zl = 1j * w * lad.l
    zc = lad.r0 + z_cells(w, np.array(lad.rs), np.array(lad.ls))
    yc = 1j * w * lad.c
    yd = y_cells(w, np.array(lad.rd), np.array(lad.cd))
    m = lad.every
    group = np.broadcast_to(np.eye(2, dtype=complex), np.shape(w) + (2, 2)).copy()
    for i in range(m):
        z = zl + (zc if lad.lossy_series(i) else 0)
        group = group @ _abcd_series(z) @ _abcd_shunt(yc + lad.lossy_shunt(i + 1) * yd)
    first = _abcd_shunt(yc / 2 + lad.lossy_shunt(0) * yd)
    # the last node is a half shunt: take back half of the full one the last group ended with
    last = _abcd_shunt(-(yc / 2 + (lad.lossy_shunt(m) - lad.lossy_shunt(lad.sections)) * yd))
    return first @ _matpow(group, lad.sections // m) @ last


def _matpow(M, n):
    out = np.broadcast_to(np.eye(2, dtype=complex), M.shape).copy()
    base = M.copy()
    while n:
        if n & 1:
            out = out @ base
        base = base @ base
        n >>= 1
    return out


def abcd_package(f, pk: PackageParams, die_first=True):
    """ABCD of one package at f [Hz], from die pad to ball (die_first) or ball to die pad.
    The pad capacitance is not included (channel adds it at a and b)."""
    w = omega(f)
    n = pk.route_sections
    zr = pk.route_r / n + 1j * w * pk.route_l / n
    yr = 1j * w * pk.route_c / n
    route = _matpow(_abcd_shunt(yr / 2) @ _abcd_series(zr) @ _abcd_shunt(yr / 2), n)
    ball = _abcd_series(1j * w * pk.ball_l) @ _abcd_shunt(1j * w * pk.ball_c)
    if die_first:
        return route @ ball
    return _flip(route @ ball)


def _flip(M):
    """ABCD of a reciprocal two-port seen from its other end."""
    out = M.copy()
    out[..., 0, 0], out[..., 1, 1] = M[..., 1, 1], M[..., 0, 0]
    return out


def abcd_channel(f, lad: Ladder, pk: PackageParams):
    """ABCD of the whole channel at f [Hz]: pad C, package, ladder, package, pad C (a to b)."""
    w = omega(f)
    pad = _abcd_shunt(1j * w * pk.pad_c)
    return pad @ abcd_package(f, pk, True) @ abcd_ladder(f, lad) @ abcd_package(f, pk, False) @ pad


def group_delay(f, s21):
    """Group delay [s] of S21 on the grid f [Hz]: -d(unwrapped phase)/dw, by central differences."""
    ph = np.unwrap(np.angle(s21))
    return -np.gradient(ph, omega(f))


# --- ngspice results and the pulse response -----------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, ncols=None):
    """Columns of an ngspice `wrdata` file written with `set wr_vecnames` and `set wr_singlescale`.

    Returns (names, data): the header's names and a float array (rows, columns). Raises
    FileNotFoundError for a missing file and ValueError for an empty, short, ragged or non-numeric
    one, or one whose column count is not ncols (when given)."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"ngspice result {p} is missing: the run did not write it")
    lines = [l for l in p.read_text(errors="replace").splitlines() if l.strip()]
    if len(lines) < 3:
        raise ValueError(f"ngspice result {p} is empty or short ({len(lines)} lines)")
    names = lines[0].split()
    if _is_number(names[0]):
        raise ValueError(f"ngspice result {p} has no header line (set wr_vecnames)")
    rows = []
    for i, l in enumerate(lines[1:], start=2):
        parts = l.split()
        if len(parts) != len(names):
            raise ValueError(f"ngspice result {p} line {i}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise ValueError(f"ngspice result {p} line {i}: not numbers: {l.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"ngspice result {p} holds NaN or inf")
    if ncols is not None and data.shape[1] != ncols:
        raise ValueError(f"ngspice result {p} has {data.shape[1]} columns, expected {ncols}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"ngspice result {p}: its scale (first column) does not increase")
    return names, data


def read_ac(path, nvec):
    """Frequency [Hz] and nvec complex vectors from an ngspice AC `wrdata` (re, im per vector).

    The grid must be uniform and start at 0 Hz (as an IFFT needs); else ValueError."""
    names, d = read_wrdata(path, ncols=1 + 2 * nvec)
    f = d[:, 0]
    if f[0] != 0.0:
        raise ValueError(f"AC result {path} does not start at 0 Hz (f[0] = {f[0]:g})")
    df = np.diff(f)
    if np.max(np.abs(df - df[0])) > 1e-6 * df[0]:
        raise ValueError(f"AC result {path} is not on a uniform frequency grid")
    vecs = [d[:, 1 + 2 * i] + 1j * d[:, 2 + 2 * i] for i in range(nvec)]
    return f, vecs


def pulse_response(f, h, x, dt, t_end):
    """Time response [V] to an input of spectrum x [V s] through a transfer function h, both on the
    uniform grid f [Hz] from 0; returns (t [s], y) from 0 to t_end at step dt [s].

    y(t) = integral of h x exp(j 2 pi f t) df over all f (h x Hermitian), by an inverse real FFT
    whose spectrum is zero above f[-1]; dt must not exceed 1 / (2 f[-1]) and the period 1/df must
    exceed t_end."""
    f = np.asarray(f, dtype=float)
    hx = np.asarray(h) * np.asarray(x)
    if f.ndim != 1 or hx.shape != f.shape or f.size < 4 or f[0] != 0:
        raise ValueError("pulse_response: f must be a uniform grid from 0 Hz with h, x of its shape")
    df = f[1] - f[0]
    if df <= 0 or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise ValueError("pulse_response: f is not uniform")
    if dt <= 0 or dt > 1 / (2 * f[-1]) * (1 + 1e-9):
        raise ValueError(f"pulse_response: dt {dt:g} s must be in (0, 1/(2 f_max)]")
    nt = int(round(1.0 / (df * dt)))
    if nt * dt <= t_end:
        raise ValueError("pulse_response: the period 1/df must exceed t_end")
    spec = np.zeros(nt // 2 + 1, dtype=complex)
    spec[:f.size] = hx
    spec[0] = spec[0].real
    y = np.fft.irfft(spec, n=nt) * nt * df
    t = np.arange(nt) * dt
    keep = t <= t_end + dt / 2
    return t[keep], y[keep]


# --- The SPICE writer ----------------------------------------------------------------------------

def _v(x):
    return f"{x:.6g}"


def _hz(f):
    """A frequency [Hz] as text with its prefix: 100 kHz, 25 GHz."""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f/scale:g} {unit}"
    return f"{f:g} Hz"



def trace_subckts(prefix, lad: Ladder):
    """Netlist lines of a ladder's trace: its series branches, shunts and the trace itself, as
    the subcircuits <prefix>_ser, <prefix>_ser_loss, <prefix>_sh, <prefix>_sh_loss and
    <prefix>_trace p n (the DQ channel's prefix is channel)."""
    L = []
    L.append("* A plain section's series branch, p to n: L alone.")
    L.append(f".subckt {prefix}_ser p n")
    L.append(f"Ls p n {_v(lad.l)}")
    L.append(f".ends {prefix}_ser")
    L.append("")
    L.append(f"* A lossy section's series branch, p to n: L, R0 and the skin cells of {lad.every} sections")
    L.append("* (R0 holds r0 and the skin law's tail below its band).")
    L.append(f".subckt {prefix}_ser_loss p n")
    L.append(f"Ls p s0 {_v(lad.l)}")
    L.append(f"R0 s0 s1 {_v(lad.r0)}")
    k = len(lad.rs)
    for i, (r, l) in enumerate(zip(lad.rs, lad.ls)):
        q = "n" if i == k - 1 else f"s{i+2}"
        L.append(f"Rsk{i} s{i+1} {q} {_v(r)}")
        L.append(f"Lsk{i} s{i+1} {q} {_v(l)}")
    L.append(f".ends {prefix}_ser_loss")
    L.append("")
    L.append("* A plain shunt, p to 0: C; h = 1 for a full shunt, 0.5 at the ends.")
    L.append(f".subckt {prefix}_sh p h=1")
    L.append(f"C0 p 0 {{{_v(lad.c)}*h}}")
    L.append(f".ends {prefix}_sh")
    L.append("")
    L.append(f"* A lossy shunt, p to 0: C and the dielectric cells of {lad.every} sections (w weights the cells).")
    L.append(f".subckt {prefix}_sh_loss p h=1 w=1")
    L.append(f"C0 p 0 {{{_v(lad.c)}*h}}")
    for i, (r, c) in enumerate(zip(lad.rd, lad.cd)):
        L.append(f"Rd{i} p d{i} {{{_v(r)}/w}}")
        L.append(f"Cd{i} d{i} 0 {{{_v(c)}*w}}")
    L.append(f".ends {prefix}_sh_loss")
    L.append("")
    N = lad.sections
    L.append(f"* The 50 mm trace alone, p to n: {N} sections, one lossy branch and shunt in {lad.every}.")
    L.append(f".subckt {prefix}_trace p n")
    tn = ["p"] + [f"t{i}" for i in range(1, N)] + ["n"]

    def shunt(j):
        h = "0.5" if j in (0, N) else "1"
        wgt = lad.lossy_shunt(j)
        if wgt:
            return f"Xh{j} {tn[j]} {prefix}_sh_loss h={h} w={wgt:g}"
        return f"Xh{j} {tn[j]} {prefix}_sh h={h}"

    L.append(shunt(0))
    for i in range(N):
        kind = f"{prefix}_ser_loss" if lad.lossy_series(i) else f"{prefix}_ser"
        L.append(f"Xs{i} {tn[i]} {tn[i+1]} {kind}")
        L.append(shunt(i + 1))
    L.append(f".ends {prefix}_trace")
    L.append("")
    return L


# The neighbours' lumped channel (channel_nbl): the same law on 60 sections, the loss of 4 in one
# with 6 skin and 3 dielectric cells (tests/test_channel.py compares its supply loading with
# channel's; docs/notes/lane-cost.md)
NB_LADDER = LadderParams(sections=60, cell_every=4, skin_cells=6, diel_cells=3)


def ladder_equations(lad):
    """The equations a trace of this ladder adds to ngspice's matrix: its nodes (ports included)
    and one branch current for each inductor (one a section, one a skin cell of each group)."""
    return trace_nodes(lad) + lad.sections + (lad.sections // lad.every) * len(lad.rs)


def spice_text(tp: TraceParams, lp: LadderParams, pk: PackageParams, with_nb=True,
               nb_lp: LadderParams = NB_LADDER):
    """The text of benches/parts/channel.sp (see its header)."""
    k1, k2 = fit_k1(tp)
    lad = ladder_of(k1, k2, tp, lp)
    nbl = ladder_of(k1, k2, tp, nb_lp)
    f = np.array([tp.f_ref])
    il_tr = float(loss_db(s21_of_abcd(abcd_ladder(f, lad), tp.z0))[0])
    il_an = float(loss_db(s21_trace(f, k1, k2, tp))[0])
    il_ch = float(loss_db(s21_of_abcd(abcd_channel(f, lad, pk), tp.z0))[0])
    wr = 2 * np.pi * tp.f_ref
    a_s = k1 * math.sqrt(wr) * tp.length * DB_PER_NP
    a_d = k2 * wr * tp.length * DB_PER_NP
    td = tp.tpd * tp.length
    pk_td = math.sqrt(pk.route_l * pk.route_c) + math.sqrt(pk.ball_l * pk.ball_c)
    nodes = trace_nodes(lad)
    H = []
    h = H.append
    h("* channel: the bench's DQ channel, die pad a to die pad b (a bench part, not IP)")
    h("* GENERATED by `python3 -m vepod.channel` from vepod/channel.py: edit that, not this file.")
    h("*")
    h("* Ports: a (near die pad), b (far die pad); reference node 0.")
    h("* Holds:  a -- 200 fF pad+ESD -- package -- 50 mm 40 ohm trace -- package -- 200 fF -- b")
    h("* Also: channel_trace p n (the trace alone), channel_pkg die ball (one package), channel_nbl a b,")
    h("*  the neighbours' lumped channel (a shorter ladder of the same law), and channel_nb a b, a")
    h("*  cheaper channel on a lossless T line (see their own comments at the end).")
    h("* Bench part: its resistors and capacitors are NOT scaled by {rscale} or {cscale}: the channel")
    h("* is the bench's, not the IP's, and is the same at every corner. No T, LTRA, TXL or CPL.")
    h("*")
    h("* Trace (subckt channel_trace p n): loss alpha(w) = k1 sqrt(w) + k2 w [Np/m] (M. A. Ahad,")
    h("*  \"Design of an Adaptive Cable Equalizer Using 0.5 um CMOS Process\", M.S. thesis, University")
    h("*  of Tennessee, 2002, section 2.2, equation 2.24), via alpha = r/(2 Z0) + g Z0/2 (eq. 2.18).")
    h(f"*  length {tp.length*1e3:g} mm, Z0 {tp.z0:g} ohm and delay {tp.tpd*1e9:g} ps/mm at "
      f"{tp.f_ref/1e9:g} GHz (eps_eff = {eps_eff(tp.tpd):.3f}), {td*1e12:.1f} ps in all.")
    h(f"*  Fitted: the trace alone, matched at {tp.z0:g} ohm, loses {tp.loss_db:g} dB at "
      f"{tp.f_ref/1e9:g} GHz:")
    h(f"*   k2 = {k2:.5g} Np s/(m rad) from tan_delta = {tp.tan_delta:g} (an FR4-class laminate, which")
    h(f"*        eps_eff {eps_eff(tp.tpd):.2f} implies): {a_d:.2f} dB at {tp.f_ref/1e9:g} GHz, dielectric;")
    h(f"*   k1 = {k1:.5g} Np/(m sqrt(rad/s)), the rest: {a_s:.2f} dB, skin and copper roughness of a")
    h(f"*        50 um wide, 15 um thick trace (r0 = {tp.r0:g} ohm/m at DC); a 40 ohm trace that narrow")
    h(f"*        is conductor-dominated, so the skin term takes the larger share ({a_s/a_d:.1f}:1). The")
    h(f"*        two terms would be equal at {(k1/k2)**2/(2*math.pi)/1e9:.0f} GHz.")
    h(f"*  Check (vepod/channel.py, ABCD at {tp.f_ref/1e9:g} GHz): analytic line {il_an:.3f} dB, "
      f"this ladder {il_tr:.3f} dB,")
    h(f"*   whole channel a to b between {tp.z0:g} ohm ports {il_ch:.3f} dB. ngspice's AC of this file")
    h("*   agrees with these within 0.05 dB to 20 GHz (tests/test_channel.py, which prints its figures).")
    h(f"*  Ladder: {lp.sections} LC pi sections of {tp.length/lp.sections*1e3:.4g} mm "
      f"({td/lp.sections*1e12:.2f} ps each, LC cut-off {1/(math.pi*td/lp.sections)/1e9:.0f} GHz);")
    h(f"*   one section in {lp.cell_every} carries the loss of {lp.cell_every} "
      f"({tp.loss_db/(lp.sections//lp.cell_every):.2f} dB at {tp.f_ref/1e9:g} GHz), as do one shunt in {lp.cell_every}.")
    h(f"*   Lossy series branch: L, R0 ({lad.r0:.4g} ohm: r0 and the skin law's tail below "
      f"{_hz(lp.skin_band[0])}) and {len(lad.rs)} R-L cells")
    h(f"*   (R || L) in series, corners {_hz(lp.skin_band[0])} to {_hz(lp.skin_band[1])}, fitted to "
      f"the law's resistance from {_hz(lp.fit_band[0])} to {_hz(lp.fit_band[1])}.")
    h(f"*   Lossy shunt: C with {len(lad.rd)} series R-C cells beside it, corners "
      f"{_hz(lp.diel_band[0])} to {_hz(lp.diel_band[1])}, fitted to the")
    h(f"*   conductance of the wide-band Debye law ({_hz(tp.f_diel[0])} to {_hz(tp.f_diel[1])}). "
      "Both targets are scaled for the pi ladder's")
    h(f"*   excess loss and for the lumping ({lp.fit_passes} passes against the line's attenuation; "
      "vepod/channel.py, ladder_of).")
    lr = min(l / r for l, r in zip(lad.ls, lad.rs))
    rc = min(r * c for r, c in zip(lad.rd, lad.cd))
    h(f"*   {nodes} nodes in the trace. Its fastest internal modes: LC cut-off "
      f"{1/(math.pi*td/lp.sections)/1e9:.0f} GHz, shortest R-L time")
    h(f"*   constant {lr*1e12:.1f} ps, shortest R-C {rc*1e12:.1f} ps.")
    fa = np.linspace(0.1e9, 20e9, 400)
    s_an = s21_trace(fa, k1, k2, tp)
    s_la = s21_of_abcd(abcd_ladder(fa, lad), tp.z0)
    d_il = float(np.max(np.abs(loss_db(s_la) - loss_db(s_an))))
    d_gd = float(np.max(np.abs(group_delay(fa, s_la) - group_delay(fa, s_an))))
    gd_an = group_delay(fa, s_an)
    il20 = float(loss_db(s21_trace(20e9, k1, k2, tp)))
    h(f"*   Accuracy against the analytic line, 0.1 to 20 GHz: loss within {d_il:.2f} dB "
      f"({d_il/il20*100:.1f} % of the")
    h(f"*   {il20:.1f} dB at 20 GHz), group delay within "
      f"{d_gd*1e12:.1f} ps. Group delay of the line: {np.interp(1e9, fa, gd_an)*1e12:.0f} ps at 1 GHz,")
    h(f"*   {np.interp(tp.f_ref, fa, gd_an)*1e12:.0f} ps at {tp.f_ref/1e9:g} GHz, "
      f"{np.interp(20e9, fa, gd_an)*1e12:.0f} ps at 20 GHz (phase delay {td*1e12:.0f} ps at {tp.f_ref/1e9:g} GHz).")
    h("*   The causal partners of the losses (internal inductance, the dielectric's falling C) are")
    h("*   taken out of L and C at 6.4 GHz, so the line is a little slower below it, faster above.")
    h("* Package (subckt channel_pkg die ball), the same at both ends: substrate route "
      f"{pk.route_l*1e9:g} nH / {pk.route_c*1e12:g} pF")
    h(f"*  in {pk.route_sections} LC sections ({math.sqrt(pk.route_l/pk.route_c):.0f} ohm, "
      f"{math.sqrt(pk.route_l*pk.route_c)*1e12:.0f} ps, about "
      f"{math.sqrt(pk.route_l*pk.route_c)/tp.tpd*1e3:.1f} mm of a 40 ohm route) with "
      f"{pk.route_r:g} ohm, then ball, via and board pad")
    h(f"*  {pk.ball_l*1e9:g} nH / {pk.ball_c*1e12:g} pF ({math.sqrt(pk.ball_l/pk.ball_c):.1f} ohm): "
      "a short flip-chip BGA path, lumped because it is short")
    h(f"*  ({pk_td*1e12:.0f} ps for each package); its loss is its {pk.route_r:g} ohm alone.")
    h(f"* Pad: {pk.pad_c*1e15:g} fF from a to 0 and from b to 0 (pad and ESD).")
    h("* Cost, at a 1 ps maximum step, tt, ngspice 45 on one thread (run by hand; CPU times vary with the")
    h("*  shared machine's load). benches/channel_prbs_cost.sp (one channel alone, PRBS7 of 300 bits, 24.5 ns):")
    h("*  25416 time points, as many as a resistor in its place, 608 equations, 3.6 to 3.7 CPU s; the")
    h("*  former ladder (132 sections, cells to 300 GHz, 1183 equations) took the same 25416 points and")
    h("*  8.1 to 9.6 s. channel_nb (benches/channel_prbs_cost_nb.sp): 34015 points, its T line adding")
    h("*  breakpoints, 0.35 s. benches/channel_cost.sp: 0.18 CPU s per ns (the former ladder 0.3 to 0.5).")
    h("*  The lane's deck (benches/lane/lane.py, tt, its first 4 ns): 11876 points and 319 CPU s with")
    h("*  this channel for DQ and DQS and channel_nb for the 7 neighbours (former ladder: 12077, 334 s;")
    h("*  channel_nb for all nine: 14969, 392 s); this channel for all nine: 4548 points and 184 s.")
    h("*  So the neighbours' T lines, not the ladders, set most of the lane's time points.")
    h("* Figures: vepod/channel.py (ABCD of this netlist) and tests/test_channel.py (ngspice AC and")
    h("*  transient of this file at tt); schematic values, no layout exists.")
    L = ["", ".subckt channel_pkg die ball"]
    n = pk.route_sections
    nets = ["die"] + [f"r{i}" for i in range(1, n)] + ["m"]
    for i in range(n):
        p, q = nets[i], nets[i + 1]
        L.append(f"Cr{i}a {p} 0 {_v(pk.route_c/n/2)}")
        L.append(f"Rr{i} {p} x{i} {_v(pk.route_r/n)}")
        L.append(f"Lr{i} x{i} {q} {_v(pk.route_l/n)}")
        L.append(f"Cr{i}b {q} 0 {_v(pk.route_c/n/2)}")
    L.append(f"Lball m ball {_v(pk.ball_l)}")
    L.append(f"Cball ball 0 {_v(pk.ball_c)}")
    L.append(".ends channel_pkg")
    L.append("")
    L += trace_subckts("channel", lad)
    L.append(".subckt channel a b")
    L.append(f"Cpad_a a 0 {_v(pk.pad_c)}")
    L.append("Xpkg_a a ba channel_pkg")
    L.append("Xtrace ba bb channel_trace")
    L.append("Xpkg_b b bb channel_pkg")
    L.append(f"Cpad_b b 0 {_v(pk.pad_c)}")
    L.append(".ends channel")
    fn = np.linspace(0.1e9, 20e9, 400)
    s_nb = s21_of_abcd(abcd_ladder(fn, nbl), tp.z0)
    d_nb = float(np.max(np.abs(loss_db(s_nb) - loss_db(s21_trace(fn, k1, k2, tp)))))
    il_nb = float(loss_db(s21_of_abcd(abcd_ladder(np.array([tp.f_ref]), nbl), tp.z0))[0])
    tau_nb = td / nb_lp.sections
    L.append("")
    L.append("* channel_nbl: the neighbours' lumped channel (the lane's 7 neighbour bits; DQ and DQS")
    L.append("* use channel). The same pads and packages; the trace is a ladder of the same law with")
    L.append(f"* {nb_lp.sections} sections ({tau_nb*1e12:.2f} ps each, LC cut-off "
             f"{1/(math.pi*tau_nb)/1e9:.0f} GHz), the loss of {nb_lp.cell_every} in one, with "
             f"{len(nbl.rs)} skin and {len(nbl.rd)} dielectric")
    L.append(f"* cells (vepod/channel.py, NB_LADDER): {ladder_equations(nbl)} equations in its trace "
             f"against {ladder_equations(lad)} in channel's. It loses")
    L.append(f"* {il_nb:.2f} dB at {tp.f_ref/1e9:g} GHz (channel's trace {il_tr:.2f} dB) and follows "
             f"the line within {d_nb:.2f} dB to 20 GHz; the same")
    L.append("* DC resistance. No T line: no breakpoints. Its supply loading against channel's (a 40")
    L.append("* ohm bench driver through both package supplies into 60 ohm ODT, PRBS7):")
    L.append("* tests/test_channel.py, which prints the figures.")
    L.append(".subckt channel_nbl a b")
    L.append(f"Cpad_a a 0 {_v(pk.pad_c)}")
    L.append("Xpkg_a a ba channel_pkg")
    L.append("Xtrace ba bb channel_nbl_trace")
    L.append("Xpkg_b b bb channel_pkg")
    L.append(f"Cpad_b b 0 {_v(pk.pad_c)}")
    L.append(".ends channel_nbl")
    L.append("")
    L += trace_subckts("channel_nbl", nbl)
    if with_nb:
        rdc = lad.r_dc
        L.append("")
        L.append("* channel_nb: the neighbours' cheaper channel (7 neighbour bits only; DQ and DQS use")
        L.append("* channel). Same pads and packages; the trace is a lossless T line of the same 40 ohm and")
        L.append(f"* {td*1e12:.0f} ps, with the trace's DC resistance ({rdc:.3f} ohm) as two series halves, so its")
        L.append("* DC levels and supply currents are the lossy channel's. A T element is allowed here alone.")
        L.append(".subckt channel_nb a b")
        L.append(f"Cpad_a a 0 {_v(pk.pad_c)}")
        L.append("Xpkg_a a ba channel_pkg")
        L.append(f"Rdc_a ba ta {_v(rdc/2)}")
        L.append(f"Tline ta 0 tb 0 z0={_v(tp.z0)} td={_v(td)}")
        L.append(f"Rdc_b tb bb {_v(rdc/2)}")
        L.append("Xpkg_b b bb channel_pkg")
        L.append(f"Cpad_b b 0 {_v(pk.pad_c)}")
        L.append(".ends channel_nb")
    return "\n".join(H + L) + "\n"


@dataclass(frozen=True)
class CostBench:
    """The transient-cost deck's stimulus and load (s, V, ohm; counts).

    bits PRBS7 bits (vepod/prbs.py, its default seed), ui the bit time, edge its 20-80 % edge,
    t0 the start of bit 0, tail the time simulated after the last bit, swing the source's 0 V to
    swing V, r_src the source resistance, r_term and v_term the far end's termination and rail."""
    bits: int = 300
    ui: float = 78.125e-12
    edge: float = 15e-12
    t0: float = 100e-12
    tail: float = 1e-9
    swing: float = 0.7
    r_src: float = 40.0
    r_term: float = 60.0
    v_term: float = 0.7
    step: float = 1e-12


def cost_deck_text(subckt, cb: CostBench = CostBench()):
    """The text of the transient-cost deck for `subckt` (channel or channel_nb): a plain ngspice
    deck for scripts/runspice.py that prints the count of time points and the far pad's levels, and
    writes the equation count, iterations and CPU time (`rusage`, 'Total analysis time') into the
    run's log."""
    from vepod import prbs, pwl      # the project's PRBS7 and PWL writers
    if subckt not in COST_DECKS:
        raise ValueError(f"cost_deck_text: no deck for {subckt!r}")
    bits = [int(b) for b in prbs.prbs7(cb.bits)]
    t, v = pwl.bits_to_pwl(bits, cb.ui, cb.t0, cb.edge, 0.0, cb.swing, initial=1)
    t_stop = cb.t0 + cb.bits * cb.ui + cb.tail
    name = COST_DECKS[subckt].stem
    other = "channel_nb" if subckt == "channel" else "channel"
    return f"""{name}: time points and CPU time of one {subckt} alone in a PRBS transient
* GENERATED by `python3 -m vepod.channel` from vepod/channel.py (cost_deck_text): edit that.
* A {cb.r_src:g} ohm source, 0 to {cb.swing:g} V, sends PRBS7 ({cb.bits} bits, vepod/prbs.py) at \
{1/cb.ui/1e9:g} Gb/s with
* {cb.edge*1e12:g} ps 20-80 % edges (vepod/pwl.py) through one {subckt} into {cb.r_term:g} ohm to a \
{cb.v_term:g} V rail,
* {t_stop*1e9:.4g} ns at a {cb.step*1e12:g} ps maximum step (the lane's step). The same deck with {other} is
* benches/{COST_DECKS[other].name}. Prints timepoints (accepted time points) and the far pad's
* levels; the CPU time is ngspice's 'Total analysis time' from `rusage`, in the run's log.
* Run: python3 scripts/runspice.py benches/{COST_DECKS[subckt].name} --corner tt
.include header.spice
.include benches/parts/channel.sp
Vs src 0 {pwl.inline(t, v)}
Rs src a {cb.r_src:g}
X1 a b {subckt}
Rt b vt {cb.r_term:g}
Vt vt 0 {cb.v_term:g}
.control
tran {cb.step:g} {t_stop:.6g}
rusage equations traniter tranpoints rejected trantime time
let timepoints = length(time)
meas tran vb_max max v(b) from=2n to={t_stop:.6g}
meas tran vb_min min v(b) from=2n to={t_stop:.6g}
echo timepoints = $&timepoints
echo vb_max = $&vb_max
echo vb_min = $&vb_min
echo bench_end = 1
.endc
.end
"""


def main(argv=None):
    tp, lp, pk = TraceParams(), LadderParams(), PackageParams()
    k1, k2 = fit_k1(tp)
    text = spice_text(tp, lp, pk)
    CHANNEL_SP.parent.mkdir(parents=True, exist_ok=True)
    CHANNEL_SP.write_text(text)
    for sub, path in COST_DECKS.items():
        path.write_text(cost_deck_text(sub))
        print(f"wrote {path.relative_to(ROOT)}")
    print(f"k1 = {k1:.6g}")
    print(f"k2 = {k2:.6g}")
    print(f"eps_eff = {eps_eff(tp.tpd):.4f}")
    print(f"wrote {CHANNEL_SP.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
