"""The lane bench's settings as the model reads them: benches/lane/lane.toml and clocks.toml.

The model places its bits, neighbours and strobe on the lane's own time grid, so that its waveform
and the transistor lane's can be compared bit for bit:
  t_grid(n) = data_change_s + dq_launch_s + n ui      the grid time of sent bit n (DQ; the
                                                      serialiser's latency is in the tx figures)
  neighbour k sends roll(prbs7(n + 127), -offset_k)[:n] from t_data + dq_launch + d_nb (bit 0
  there), as benches/lane/lane.py writes it (the neighbours' pattern "phases"); with the pattern
  "in_phase" every neighbour sends DQ's own sent bits, with "inverted" their complement
  (NEIGHBOUR_PATTERNS, the byte's worst switching: all eight lines moving together). d_nb is DQ's
  transmit latency (each held high, the bus's idle level, until its first bit), the mean of the
  tx figures' tx_delay_s and tx_delay_fall_s (the serialiser
  and driver, from the grid to the pad's 50 % crossing), since a bench driver's pad follows its
  control at once: so bit n of an in-phase neighbour leaves its pad with DQ's bit n
  (LinkModel.neighbour_delay_s), and a skew moves them against it; DQS toggles every UI from t_data + dq_launch + dqs_phase, its
  first bit high (so its first edge falls one UI later).
Codes (`Codes`) are one bit's: u, w (ZQ, active-high), boost 0..3, vref 0..127, trims -64..+63
(the slicer's 7-bit two's complement code: vepod/model/figures.py, TRIM_MIN and TRIM_MAX), strobe
0..31; the lane runs on those that the logic found on the model (benches/blocks).
"""
from __future__ import annotations

import dataclasses
import numbers
import pathlib
import tomllib

import numpy as np

from vepod.prbs import prbs7

from .figures import TRIM_MAX, TRIM_MIN

ROOT = pathlib.Path(__file__).resolve().parents[2]
LANE_TOML = ROOT / "benches" / "lane" / "lane.toml"
CLOCKS_TOML = ROOT / "benches" / "lane" / "clocks.toml"
# The RTL stimulus bench (benches/lane/stim_tb.sv) sends this many reset zeros before its first
# PRBS7 bit with lane.toml's lead_cycles = 0: a run of it in Icarus gave prbs_start = 40 (5 bytes).
RESET_BITS = 40
N_NEIGHBOURS = 7
VREF_MAX = 127        # the 7-bit vref DAC's top code
VREF_RESET = 70       # the logic's reset vref code: 70 % of VDDQ (vref = VDDQ (70 + code)/200)
# the neighbours' patterns (module's text): their own PRBS7 phases, DQ's bits, DQ's bits inverted
NEIGHBOUR_PATTERNS = ("phases", "in_phase", "inverted")


def _int(name, v, lo, hi):
    if isinstance(v, bool) or not isinstance(v, numbers.Integral) or not lo <= v <= hi:
        raise ValueError(f"{name} must be an integer in {lo}..{hi}, got {v!r}")
    return int(v)


def neighbour_streams(pattern, n_bits, offsets, dq_bits=None, skip=0) -> list:
    """The 7 neighbours' streams of n_bits in one of NEIGHBOUR_PATTERNS (module's text): phases,
    neighbour k's PRBS7 phase roll(prbs7(n + 127), -(offsets[k] + skip))[:n] (skip: bits of the
    RTL's stream a run leaves out, which keeps the phases against DQ's PRBS); in_phase, DQ's bits
    dq_bits; inverted, their complement. A name not among these, too few offsets, a phase past
    PRBS7's period or DQ's bits missing or of another length fail (ValueError)."""
    if pattern not in NEIGHBOUR_PATTERNS:
        raise ValueError(f"the neighbours' pattern must be one of {NEIGHBOUR_PATTERNS}, "
                         f"got {pattern!r}")
    if pattern == "phases":
        if len(offsets) < N_NEIGHBOURS:
            raise ValueError(f"{len(offsets)} neighbour phases given, {N_NEIGHBOURS} needed")
        out = []
        for k, off in enumerate(offsets[:N_NEIGHBOURS], start=1):
            if not 0 <= off + skip < 127:
                raise ValueError(f"neighbour {k}: offset {off} and {skip} bits left out leave "
                                 f"PRBS7's period")
            out.append(np.roll(prbs7(n_bits + 127), -(off + skip))[:n_bits].astype(int))
        return out
    if dq_bits is None:
        raise ValueError(f"the neighbours' pattern {pattern!r} needs DQ's bits")
    b = np.asarray(dq_bits)
    if b.ndim != 1 or b.size != n_bits or not np.all((b == 0) | (b == 1)):
        raise ValueError(f"DQ's bits must be {n_bits} values of 0/1")
    b = b.astype(int)
    return [b.copy() if pattern == "in_phase" else 1 - b for _ in range(N_NEIGHBOURS)]


@dataclasses.dataclass(frozen=True)
class Codes:
    """One bit's codes: u, w (ZQ pull-up and pull-down, active-high, 0..31), boost (0..3), vref
    (0..127), trim_e, trim_o (TRIM_MIN..TRIM_MAX, -64..+63), strobe (0..31)."""
    u: int
    w: int
    boost: int
    vref: int
    trim_e: int
    trim_o: int
    strobe: int

    def __post_init__(self):
        _int("u", self.u, 0, 31)
        _int("w", self.w, 0, 31)
        _int("boost", self.boost, 0, 3)
        _int("vref", self.vref, 0, VREF_MAX)
        _int("trim_e", self.trim_e, TRIM_MIN, TRIM_MAX)
        _int("trim_o", self.trim_o, TRIM_MIN, TRIM_MAX)
        _int("strobe", self.strobe, 0, 31)

    @classmethod
    def of(cls, codes) -> "Codes":
        """Codes from a Codes, a mapping or a sequence (u, w, boost, vref, trim_e, trim_o, strobe)."""
        if isinstance(codes, Codes):
            return codes
        if isinstance(codes, dict):
            return cls(**codes)
        try:
            seq = tuple(codes)
        except TypeError:
            raise ValueError(f"codes must be (u, w, boost, vref, trim_e, trim_o, strobe), "
                             f"got {codes!r}") from None
        if len(seq) != 7:
            raise ValueError(f"codes must hold 7 values (u, w, boost, vref, trim_e, trim_o, "
                             f"strobe), got {len(seq)}")
        return cls(*seq)


@dataclasses.dataclass(frozen=True)
class LaneSettings:
    """The lane bench's timing and run size (s, counts), as lane.py reads them, and the boost code
    that the logic's loops run at. The lane's other codes are the logic's (found on the model)."""
    ui_s: float
    data_change_s: float
    dq_launch_s: float
    dqs_phase_s: float
    data_edge_s: float
    neighbour_offset_bits: tuple
    preamble_bits: int
    compared_bits: int
    tail_bits: int
    settle_s: float
    boost: int                    # the boost code the loops run at (the logic's reset value)
    reset_bits: int = RESET_BITS

    def __post_init__(self):
        for n in ("ui_s", "data_edge_s"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not v > 0:
                raise ValueError(f"{n} must be a positive number, got {v!r}")
        for n in ("data_change_s", "dq_launch_s", "dqs_phase_s", "settle_s"):
            v = getattr(self, n)
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not np.isfinite(v):
                raise ValueError(f"{n} must be a finite number, got {v!r}")
        if len(self.neighbour_offset_bits) < N_NEIGHBOURS:
            raise ValueError(f"neighbour_offset_bits needs {N_NEIGHBOURS} phases")
        for n in ("preamble_bits", "compared_bits", "tail_bits", "reset_bits"):
            _int(n, getattr(self, n), 0, 10**7)
        if self.compared_bits < 8:
            raise ValueError("compared_bits must be at least 8")

    @classmethod
    def from_files(cls, lane_toml=LANE_TOML, clocks_toml=CLOCKS_TOML, clock_set="transistor"):
        """Read lane.toml and clocks.toml (the clock set lane.py uses for a transistor ser8)."""
        try:
            st = tomllib.loads(pathlib.Path(lane_toml).read_text())
            ck = tomllib.loads(pathlib.Path(clocks_toml).read_text())
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise ValueError(f"lane settings: {exc}") from None
        try:
            tm, rn, lp, cl = st["timing"], st["run"], st["loop"], ck[clock_set]
            return cls(ui_s=tm["ui_ps"] * 1e-12, data_change_s=cl["data_change_s"],
                       dq_launch_s=cl["dq_launch_s"], dqs_phase_s=tm["dqs_phase_ps"] * 1e-12,
                       data_edge_s=tm["data_edge_ps"] * 1e-12,
                       neighbour_offset_bits=tuple(tm["neighbour_offset_bits"]),
                       preamble_bits=rn["preamble_bits"], compared_bits=rn["compared_bits"],
                       tail_bits=rn["tail_bits"], settle_s=rn["settle_ps"] * 1e-12,
                       boost=lp["boost"])
        except (KeyError, TypeError) as exc:
            raise ValueError(f"lane settings: missing or bad entry {exc}") from None

    # --- the lane's streams ------------------------------------------------------------------
    @property
    def t_grid0(self) -> float:
        """Grid time [s] of sent bit 0: data_change_s + dq_launch_s."""
        return self.data_change_s + self.dq_launch_s

    @property
    def n_after(self) -> int:
        return self.preamble_bits + self.compared_bits + self.tail_bits

    def sent_stream(self) -> np.ndarray:
        """DQ's sent bits as the lane's RTL gives them: reset_bits zeros, then PRBS7 from its seed,
        as many as lane.py's run sizes (prbs_start + preamble + compared + tail bits simulated)."""
        n_words = int(np.ceil((self.n_after + 64) / 16))
        n = 16 * n_words
        return np.concatenate([np.zeros(self.reset_bits, dtype=int),
                               prbs7(n - self.reset_bits)])

    def t_stop(self, prbs_start) -> float:
        """The lane run's stop time [s]: data_change_s + (prbs_start + n_after) ui."""
        return self.data_change_s + (prbs_start + self.n_after) * self.ui_s

    def neighbour_bits(self, n_bits, pattern="phases", dq_bits=None) -> list:
        """The 7 neighbours' streams of n_bits in one of NEIGHBOUR_PATTERNS (neighbour_streams), as
        lane.py writes them; dq_bits (DQ's sent bits, n_bits of them) for in_phase and inverted."""
        return neighbour_streams(pattern, n_bits, self.neighbour_offset_bits, dq_bits)

    def dqs_bits(self, t_stop) -> np.ndarray:
        """DQS_t's control bits: toggling every UI, the first high (lane.py)."""
        n_ui = int(round(t_stop / self.ui_s)) + 4
        return np.array([(i + 1) % 2 for i in range(n_ui)])

    @property
    def t_dqs0(self) -> float:
        """Time [s] of DQS_t's bit 0 (lane.py: t_data + dq_launch + dqs_phase)."""
        return self.t_grid0 + self.dqs_phase_s
