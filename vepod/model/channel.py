"""The channel: pad, package, trace, package, pad, cascaded: ABCD matrices and scikit-rf networks.

The trace is the lumped ladder that benches/parts/channel.sp holds (kind = "ladder", the default:
the netlist that the lane, the tx decks and the mismatch bench's far pad simulate), element for
element as vepod/channel.py writes it, or the RLGC law that the ladder is fitted to (kind =
"rlgc"; M. A. Ahad, "Design of an Adaptive Cable Equalizer Using 0.5 um CMOS Process", M.S. thesis,
University of Tennessee, 2002, section 2.2):

    alpha(w) = k1 sqrt(w) + k2 w            (equation 2.24)   [Np/m], w in rad/s

with the per-metre Z = r0 + jwL + (1 + j) 2 Z0 k1 sqrt(w) and Y = jwC + y_diel(w) of
vepod.channel.rlgc (k1, k2 from vepod.channel.fit_k1, TraceParams and PackageParams as there),
written as R(f), L(f), G(f), C(f) for skrf.media.DistributedCircuit:

    R = Re Z,  L = Im Z / w,  G = Re Y,  C = Im Y / w

kind = "ideal" is a lossless line of Z0 and the trace's delay with no pads or packages (a
known-answer case for the tests). The packages are vepod.channel.abcd_package (3 LC route
sections, ball and via), the pads a shunt C of pad_c at each die end.

The model takes the ladder because the law's line is not the netlist: driven from the transistor
tx's own Thevenin source (its pad voltage plus R_s times its pad current), the far pad of the
ladder's ABCD lies within 0.2 mV of the transistor far pad's lowest 1 and 2.7 mV of its highest 0
at the sampling instants at tt (1.2 mV rms over the eye's window), the law's line 0.9 and 4.1 mV
(2.8 mV rms; the note "Model: the far pad's channel, the tx's edges and the start", step 4):
the ladder's group delay departs from the line's by up to 10 ps at 20 GHz (channel.sp's header),
and its DC resistance holds the skin law's tail below 100 kHz (1.533 ohm pad to pad against
1.346).

abcd() multiplies the parts' ABCD matrices (vepod/channel.py's functions); networks() gives the
same parts as scikit-rf networks (S-parameters at port impedance Z0), whose conversion overflows
above the ladder's LC cut-off (76 GHz), where the ABCD products stay finite.

A driven channel (`Link`): a Thevenin source v_s behind R_s at port 1 (the near pad) with a shunt
C_near beside it (the near pad's capacitance beyond the source's own: the idle receive half of a
slice that transmits), and at port 2 (the far pad) a termination R_t to a rail v_t in parallel with
C_load. Each pad may also hold a branch: a capacitance behind a series resistance (Cb_load behind
Rb_load at the far pad, Cb_near behind Rb_near at the near one), the legs that a slice holds off on
its pad, whose drains sit behind their fingers' series resistors (the blocks bench's pad fit:
benches/blocks/blocks.py, pad_branch_fit). With the cascade's ABCD [[A, B], [C, D]] (v1 = A v2 +
B i2, i1 = C v2 + D i2, i2 out of port 2 into the far pad's load),

    Y_L = 1/R_t + jw C_load + jw Cb_load / (1 + jw Rb_load Cb_load)
    Y_N = jw C_near + jw Cb_near / (1 + jw Rb_near Cb_near)

the far load gives
i2 = Y_L v2 - v_t / R_t and the source v_s = v1 + R_s (i1 + Y_N v1), so with k = 1 + R_s Y_N:

    delta   = k (A + B Y_L) + R_s (C + D Y_L)
    v_far   = (v_s + (k B + R_s D) v_t / R_t) / delta                (H_far, H_far_t)
    v_near  = (A + B Y_L) v_far - B v_t / R_t
            = ((A + B Y_L) v_s + R_s v_t / R_t) / delta              (H_near, H_near_t)

the last line by AD - BC = 1 (every part is reciprocal): the v_t term's numerator is
(A + B Y_L)(k B + R_s D) - B delta = R_s (AD - BC) = R_s. Written so, H_near_t holds no difference
of two large terms, which above the ladder's cut-off (|A| to 1e90 at 150 GHz) would leave only
rounding. C_near = Cb_near = 0 (k = 1) is the driven channel without it; a branch with Rb = 0 is a
capacitance Cb beside C. The same as the source v_s / k
behind R_s / k (the Thevenin equivalent of the source with C_near) into the channel alone, and as
the shunt's own ABCD [[1, 0], [Y_N, 1]] multiplied in before the channel's with C_near = 0 (both
checked in tests/test_model_channel.py).

At DC a low source gives v_far = v_t (R_s + R_dc) / (R_s + R_dc + R_t) (the POD low level) and
v_s = v_t gives v_far = v_t (the high level).
Units: Hz, ohm, F, V; f = 0 is evaluated at F_DC (1 Hz), where the line is its DC resistance
(the skin law adds 0.7 mohm there).
"""
from __future__ import annotations

import dataclasses
import numbers

import numpy as np
import skrf
from skrf.media import DistributedCircuit

from vepod import channel as ch

F_DC = 1.0           # Hz: the frequency that stands for DC (the sqrt(w) law has no f = 0)
KINDS = ("rlgc", "ladder", "ideal")


@dataclasses.dataclass(frozen=True)
class ChannelSpec:
    """Which channel: the trace's parameters, the package's, and the trace's form (ladder, the
    default: vepod.channel's lumped ladder, as channel.sp; rlgc: the analytic RLGC line)."""
    trace: ch.TraceParams = ch.TraceParams()
    package: ch.PackageParams = ch.PackageParams()
    kind: str = "ladder"
    ladder: ch.LadderParams = ch.LadderParams()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind must be one of {KINDS}, got {self.kind!r}")


def _freq(f) -> tuple:
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 1 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be a 1-D array of finite values >= 0")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise strictly")
    fe = np.where(f < F_DC, F_DC, f)
    if np.any(np.diff(fe) <= 0):
        raise ValueError(f"only one frequency may lie below {F_DC:g} Hz")
    return f, fe


def _network(freq: skrf.Frequency, abcd, z0, name) -> skrf.Network:
    return skrf.Network(frequency=freq, s=skrf.network.a2s(abcd, z0), z0=z0, name=name)


def _ideal_line(fe, tp):
    """ABCD of a lossless line of tp.z0 and delay tp.tpd tp.length at fe [Hz]."""
    th = 2 * np.pi * fe * tp.tpd * tp.length
    a = np.empty((fe.size, 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = np.cos(th)
    a[:, 0, 1] = 1j * tp.z0 * np.sin(th)
    a[:, 1, 0] = 1j * np.sin(th) / tp.z0
    return a


def _shunt(fe, c):
    a = np.zeros((fe.size, 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = 1
    a[:, 1, 0] = 1j * 2 * np.pi * fe * c
    return a


def trace_rlgc(fe, spec: ChannelSpec):
    """R [ohm/m], L [H/m], G [S/m], C [F/m] of the trace at fe [Hz] (from vepod.channel.rlgc)."""
    tp = spec.trace
    k1, k2 = ch.fit_k1(tp)
    w = ch.omega(fe)
    Z, Y = ch.rlgc(w, k1, k2, tp)
    return Z.real, Z.imag / w, Y.real, Y.imag / w


def networks(f, spec: ChannelSpec = ChannelSpec()) -> dict:
    """The channel's parts as skrf Networks at f [Hz]: pad, package (die to ball), trace, package
    (ball to die), and the cascade 'channel' (near die pad to far die pad). Port impedance z0."""
    f, fe = _freq(f)
    tp, pk = spec.trace, spec.package
    freq = skrf.Frequency.from_f(fe, unit="Hz")
    z0 = tp.z0
    if spec.kind == "ideal":
        line = _network(freq, _ideal_line(fe, tp), z0, "lossless line")
        return {"trace": line, "channel": line}
    if spec.kind == "rlgc":
        R, L, G, C = trace_rlgc(fe, spec)
        media = DistributedCircuit(frequency=freq, z0_port=z0, R=R, L=L, G=G, C=C)
        trace = media.line(tp.length, "m", name="trace")
    else:
        k1, k2 = ch.fit_k1(tp)
        lad = ch.ladder_of(k1, k2, tp, spec.ladder)
        trace = _network(freq, ch.abcd_ladder(fe, lad), z0, "trace (ladder)")
    pad = _network(freq, _shunt(fe, pk.pad_c), z0, "pad")
    pkg_a = _network(freq, ch.abcd_package(fe, pk, True), z0, "package, die to ball")
    pkg_b = _network(freq, ch.abcd_package(fe, pk, False), z0, "package, ball to die")
    whole = pad ** pkg_a ** trace ** pkg_b ** pad
    whole.name = "channel"
    return {"pad": pad, "package_a": pkg_a, "trace": trace, "package_b": pkg_b,
            "channel": whole}


def abcd(f, spec: ChannelSpec = ChannelSpec()) -> np.ndarray:
    """ABCD (n, 2, 2) of the whole channel at f [Hz]: pad, package, line or ladder, package, pad,
    multiplied from vepod/channel.py's own ABCD functions (networks() holds the same parts)."""
    f, fe = _freq(f)
    tp, pk = spec.trace, spec.package
    if spec.kind == "ideal":
        return _ideal_line(fe, tp)
    k1, k2 = ch.fit_k1(tp)
    if spec.kind == "rlgc":
        Z, Y = ch.rlgc(ch.omega(fe), k1, k2, tp)
        line = ch.abcd_line(Z, Y, tp.length)
    else:
        line = ch.abcd_ladder(fe, ch.ladder_of(k1, k2, tp, spec.ladder))
    pad = _shunt(fe, pk.pad_c)
    return pad @ ch.abcd_package(fe, pk, True) @ line @ ch.abcd_package(fe, pk, False) @ pad


def r_dc(spec: ChannelSpec = ChannelSpec()) -> float:
    """DC resistance [ohm] of the channel, pad to pad (the trace's and both packages')."""
    return float(np.real(abcd(np.array([0.0]), spec)[0, 0, 1]))


@dataclasses.dataclass(frozen=True)
class Link:
    """A driven channel: source resistance r_s [ohm], termination r_t [ohm] to the far rail,
    c_load [F] at the far pad beside it (the receiver's input), and c_near [F] at the near pad
    beside the source (what the near pad holds beyond the source's own); at each pad a branch of
    cb_* [F] behind rb_* [ohm] beside those (the module's text; 0 F: none)."""
    r_s: float
    r_t: float
    c_load: float = 0.0
    c_near: float = 0.0
    cb_load: float = 0.0
    rb_load: float = 0.0
    cb_near: float = 0.0
    rb_near: float = 0.0

    def __post_init__(self):
        for n in ("r_s", "r_t"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not v > 0 \
                    or not np.isfinite(v):
                raise ValueError(f"{n} must be a finite positive resistance, got {v!r}")
        for n in ("c_load", "c_near", "cb_load", "cb_near"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not 0 <= v < 1e-9:
                raise ValueError(f"{n} must be a capacitance in [0, 1 nF), got {v!r}")
        for n in ("rb_load", "rb_near"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not 0 <= v < 1e4 \
                    or not np.isfinite(v):
                raise ValueError(f"{n} must be a resistance in [0, 10 kohm), got {v!r}")


def _branch(w, cb, rb):
    """The admittance [S] of cb [F] behind rb [ohm] at w [rad/s] (0 when cb = 0)."""
    return 1j * w * cb / (1.0 + 1j * w * rb * cb)


def link_transfer(f, M, link: Link) -> dict:
    """H_far, H_far_t, H_near, H_near_t at f [Hz] for a channel of ABCD M (n, 2, 2) driven as link:
    v_far = H_far v_s + H_far_t v_t, v_near = H_near v_s + H_near_t v_t (see the module's text)."""
    f = np.asarray(f, dtype=float)
    if M.shape != (f.size, 2, 2):
        raise ValueError("link_transfer: M must be (n, 2, 2) on f")
    A, B, C, D = M[:, 0, 0], M[:, 0, 1], M[:, 1, 0], M[:, 1, 1]
    gt = 1.0 / link.r_t
    w = 2 * np.pi * f
    yl = gt + 1j * w * link.c_load + _branch(w, link.cb_load, link.rb_load)
    yn = 1j * w * link.c_near + _branch(w, link.cb_near, link.rb_near)
    k = 1.0 + link.r_s * yn
    delta = k * (A + B * yl) + link.r_s * (C + D * yl)
    h_far = 1.0 / delta
    h_far_t = (k * B + link.r_s * D) * gt / delta
    return {"far": h_far, "far_t": h_far_t, "near": (A + B * yl) * h_far,
            "near_t": link.r_s * gt * h_far}
