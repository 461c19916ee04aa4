"""The package supply of each die (benches/parts/pkg_supply.sp) as a network the byte's currents drive.

pkg_supply, one for the transmit die and one for the receive die:
    vddq_brd -- r_rail -- l_rail -- vddq_die      vssq_brd (0) -- r_rail -- l_rail -- vssq_die
    vddq_die -- r_esr -- c_die -- vssq_die
Its values are read from the .subckt line of that file (its header gives them and their reasons),
so the model takes what the lane simulates. With the die rails' deviations dV_dd = v(vddq_die) -
VDDQ and dV_ss = v(vssq_die), a current i_dd drawn out of vddq_die by the die's drivers and a
current i_ss put into vssq_die by them (both positive as the drivers draw them), Kirchhoff at the
two die nodes gives, with a = 1/(r_rail + jw l_rail) and y = 1/(r_esr + 1/(jw c_die)):

    (a + y) dV_dd - y dV_ss = -i_dd
    -y dV_dd + (a + y) dV_ss = +i_ss

    dV_dd = (-(a + y) i_dd + y i_ss) / (a (a + 2 y))                (z_dd_dd, z_dd_ss)
    dV_ss = (-y i_dd + (a + y) i_ss) / (a (a + 2 y))                (z_ss_dd, z_ss_ss)

At DC (y = 0) each rail drops by r_rail times its own current. The board side (vddq_brd, 0) is
ideal, as in the lane. Units: ohm, H, F, A, V.
"""
from __future__ import annotations

import dataclasses
import math
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
PKG_SUPPLY_SP = ROOT / "benches" / "parts" / "pkg_supply.sp"
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
           "g": 1e9, "t": 1e12}


def spice_number(text) -> float:
    """A SPICE number with its scale suffix (70p, 7m, 0.42, 1meg) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


@dataclasses.dataclass(frozen=True)
class PkgSupply:
    """One die's package supply: l_rail [H], r_rail [ohm] a rail, c_die [F], r_esr [ohm]."""
    l_rail: float
    r_rail: float
    c_die: float
    r_esr: float

    def __post_init__(self):
        for n in ("l_rail", "r_rail", "c_die", "r_esr"):
            v = getattr(self, n)
            if not isinstance(v, float) or not math.isfinite(v) or not v > 0:
                raise ValueError(f"{n} must be a finite positive number, got {v!r}")

    @classmethod
    def from_spice(cls, path=PKG_SUPPLY_SP) -> "PkgSupply":
        """The defaults of the .subckt pkg_supply line (lrail, rrail, cdie, resr)."""
        p = pathlib.Path(path)
        if not p.is_file():
            raise FileNotFoundError(f"{p} is missing")
        for line in p.read_text().splitlines():
            if line.lower().startswith(".subckt pkg_supply"):
                kv = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line))
                try:
                    return cls(l_rail=spice_number(kv["lrail"]), r_rail=spice_number(kv["rrail"]),
                               c_die=spice_number(kv["cdie"]), r_esr=spice_number(kv["resr"]))
                except KeyError as exc:
                    raise ValueError(f"{p}: the pkg_supply line has no {exc}") from None
        raise ValueError(f"{p} holds no .subckt pkg_supply line")

    def z(self, f) -> dict:
        """The four transfer impedances [ohm] at f [Hz] (module's text): z['dd_dd'] etc., where
        z['x_y'] maps the current i_y to dV_x."""
        f = np.asarray(f, dtype=float)
        s = 1j * 2 * np.pi * f
        a = 1.0 / (self.r_rail + s * self.l_rail)
        y = np.zeros_like(s)
        nz = f > 0
        y[nz] = 1.0 / (self.r_esr + 1.0 / (s[nz] * self.c_die))
        det = a * (a + 2 * y)
        return {"dd_dd": -(a + y) / det, "dd_ss": y / det,
                "ss_dd": -y / det, "ss_ss": (a + y) / det}
