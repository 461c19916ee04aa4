"""The lane's waveforms in the model: the byte's drivers, the channels, the supply bounce, the far
pads, vref, the CTLE output and the strobe's sampling clocks, on the lane bench's own time grid.

Drivers on the transmit die (each a Thevenin source, vepod/model/driver.py): DQ (the tx: R_s =
Ron_pd(w), its edges the tx's own Thevenin source as the tx decks measure it, each edge's
centroid at its run class's delay, or for figures without that source the edges fitted to the
tx figures; high before its first bit), the 7 neighbours and DQS_t (bench drivers of 40 ohm,
15 ps edges, on the lane's grids; DQS_c as well when the strobe input is a pair). Each drives
its own copy of the channel (vepod/model/channel.py: channel.sp's ladder) into the receive die:
DQ into the ODT (odt_ohm at u) to the receive VDDQ beside the far pad's capacitance, with the near
pad's beside its source (dq_link: both ends are slices; BlockFigures.far_pad_shunt, the DRAM's
slice in read mode, its ODT on, its driver's twelve legs off and its CTLE's input, and
near_pad_shunt, the controller's receive half idle, its ODT off, beside the tx whose own
capacitance its Thevenin source already holds: each a capacitance beside a branch of a capacitance
behind a resistance, fitted to the pad's admittance; for figures without the fit the capacitances
at 6.4 GHz alone, and for figures without those the CTLE's input capacitance alone and nothing at
the near pad); DQS into the ODT with no capacitance at either pad, and the neighbours into 60 ohm
to the receive VDDQ (the lane's bench resistors), as before: their pads are bench parts. The near
pad's capacitance draws its current through R_s, so it is in the drivers' rail currents below;
its own return current goes to the model's ground, not to the transmit die's rails.

DQ's far pad alone (dq_far, ideal rails: what the pulses, the worst case and the loops' far pad,
vepod/model/farpad.py, rest on) is taken on a grid whose FFT period outlasts the run by FAR_MEMORY_S
(100 ns): the channel's skin-effect tail is long (at tt the far pad is still 10.9 mV above its DC
low level 64 UI after a fall, 3.7 mV 400 UI after it), and with the default 20 ns the tail's wrap
put the far pad of the mismatch bench's eye stream 0.90 mV above channel.sp's in ngspice on
average, for the same source, against 0.09 mV with 100 ns (the note "Model: the far pad's
channel, the tx's edges and the start", step 2). Its cyclic steady state for bits sent over and
over (dq_far_cyclic: what the loops' levels take) is the period's source x through H_far at the
period's harmonics, in closed form: the channel's whole tail folded onto the period; dq_far over
130 periods of PRBS7 lies 0.06 mV above it at tt (its start not yet settled: the far pad's step is
still 0.14 mV short of its DC swing 16384 UI after an edge).

Bounce (vepod/model/supply.py): the transmit die's rails move with the drivers' rail currents and
the receive die's with the terminations' currents; the rails move the drivers' sources (v_s = v_ss
+ x (v_dd - v_ss)) and the terminations' rail (v_t = v_ddq_rx), which move the currents again:

    v_near_j, v_far_j = H_near_j v_s_j + H_near_t_j v_t,  H_far_j v_s_j + H_far_t_j v_t
    i_dd_tx = sum x_j (v_dd_tx - v_near_j) / R_j
    i_ss_tx = sum (1 - x_j)(v_near_j - v_ss_tx) / R_j
    i_dd_rx = sum (v_t - v_far_j) / R_t_j              i_ss_rx = 0
    (dV_dd, dV_ss) = Z_pkg (i_dd, i_ss) for each die

The rails are affine in themselves (r = f0 + J r, J time-varying through x), and a plain
fixed-point pass diverges (the rails' inductance against 40 ohm drivers gives |J| > 1 above a few
GHz), so the model solves (1 - J) r = f0 by GMRES; the largest |r - (f0 + J r)| at the solution is
kept as `residual_v`, and a run whose residual exceeds RESIDUAL_MAX (2 mV) raises.

Receiver: v_ref = v_ss_rx + frac (v_dd_rx - v_ss_rx); the CTLE output y = H_n * g(v_far_dq -
v_ref - u_off), its boost's excursion over code 0's cut on each side by the figures' ctle_cut_*
(vepod/model/ctle.py; ctle_form picks another form). y_quiet is the same with
ideal rails (the bounce's budget compares the two).
Strobe: DQS_t's far pad crosses vref (or DQS_c), rising at t_r,k and falling at t_f,k; the even
slicer's clock rises at t_r,k + strobe_delay[code] and the odd one's at t_f,k + strobe_delay[code]
+ strobe_skew; each samples slicer_aperture after its clock's edge.
"""
from __future__ import annotations

import dataclasses
import functools

import numpy as np

from vepod.prbs import prbs7

from . import channel as mc
from . import ctle as mct
from . import driver as md
from . import grid as gr
from . import receiver as rcv
from .figures import BlockFigures
from .settings import Codes, LaneSettings
from .supply import PkgSupply

NEIGHBOUR_R_T = 60.0          # ohm: the lane's neighbour terminations (ideal bench resistors)
BENCH_R_S = 40.0              # ohm: bench_drv's output resistance
RESIDUAL_MAX = 2e-3           # V: the largest |r - (f0 + J r)| allowed at the bounce's solution
# the tx pad is high before the serialiser delivers its first bit (benches/model_tx.sp: the pad
# starts at VDDQ and falls with the first of the reset zeros)
DQ_INITIAL = 1
TX_LOAD_R_T = 60.0            # ohm: the tx figures' load, the channel ended in 60 ohm (model_tx.sp)
TX_RUN_BITS = 168             # the tx figures' PRBS: the lane's sent stream, bits 0..167
TX_RUN_WINDOW = (4e-9, 12.5e-9)   # s: the edges those figures average
FAR_MEMORY_S = 100e-9         # s: how long dq_far's FFT period outlasts its run (module's text)


def prbs_start(sent) -> int:
    """Index of the first PRBS7 bit in the sent stream (after the reset zeros), as lane.py finds it."""
    sent = np.asarray(sent)
    ref = prbs7(64)
    for i in range(0, len(sent) - 64, 8):
        if np.array_equal(sent[i:i + 64], ref):
            return i
    raise ValueError("the sent stream holds no PRBS7 sequence from its generator's seed")


def crossings(t, v, level=0.0):
    """Times [s] where v crosses level, rising and falling (linear interpolation)."""
    s = np.asarray(v) - level
    neg = s < 0
    k = np.nonzero(neg[:-1] != neg[1:])[0]
    tc = t[k] + (0 - s[k]) / (s[k + 1] - s[k]) * (t[k + 1] - t[k])
    rising = neg[k]
    return tc[rising], tc[~rising]


@dataclasses.dataclass(frozen=True)
class LinkRun:
    """One run of the model's lane (arrays on the grid t [s]; volts; clock times in s)."""
    t: np.ndarray
    codes: Codes
    v_near: np.ndarray
    v_far: np.ndarray
    v_ref: np.ndarray
    y: np.ndarray
    y_quiet: np.ndarray           # the same CTLE output with ideal rails (no bounce)
    dqs_far: np.ndarray           # DQS_t's far pad (minus DQS_c's for a pair)
    tx_dd: np.ndarray             # v(vddq_tx) and the rest, against the board
    tx_ss: np.ndarray
    rx_dd: np.ndarray
    rx_ss: np.ndarray
    i_dq_dd: np.ndarray           # DQ driver's current from the transmit VDDQ
    v_near_nb1: np.ndarray        # the first neighbour's near (tx) pad
    clk_e: np.ndarray             # even / odd slicer clock edges (rising, 50 %)
    clk_o: np.ndarray
    aperture: float
    residual_v: float


class LinkModel:
    """The model's lane at one corner (module's text); build once, run() for codes and bits."""

    def __init__(self, fg: BlockFigures, st: LaneSettings, spec: mc.ChannelSpec = mc.ChannelSpec(),
                 supply: PkgSupply | None = None, iterations=6):
        if not isinstance(fg, BlockFigures) or not isinstance(st, LaneSettings):
            raise ValueError("LinkModel needs BlockFigures and LaneSettings")
        self.fg, self.st, self.spec = fg, st, spec
        self.supply = supply or PkgSupply.from_spice()
        self.iterations = int(iterations)       # GMRES restarts allowed for the bounce
        if self.iterations < 1:
            raise ValueError("iterations must be at least 1")
        self.ui = st.ui_s
        self.vdd = fg.vdd
        self.ctle_form = "hammerstein"

    # --- grids and responses (cached) ------------------------------------------------------------
    @functools.lru_cache(maxsize=8)
    def grid(self, t_stop) -> gr.Grid:
        return gr.Grid.for_run(self.ui, t_stop)

    @functools.lru_cache(maxsize=4)
    def _abcd(self, nfft, dt):
        """The channel's ABCD on the frequencies of an FFT of nfft points at dt (Grid.f)."""
        return mc.abcd(np.arange(nfft // 2 + 1) / (nfft * dt), self.spec)

    def link_responses(self, g: gr.Grid, link: mc.Link) -> dict:
        M = self._abcd(g.nfft, g.dt)
        H = mc.link_transfer(g.f, M, link)
        return {k: gr.response(g, v) for k, v in H.items()}

    @functools.lru_cache(maxsize=16)
    def _link_cached(self, g, link: mc.Link):
        """link_responses, cached on the grid and the link (a frozen dataclass)."""
        return self.link_responses(g, link)

    def _cached_link(self, g, r_s, r_t, c_load):
        return self._link_cached(g, mc.Link(r_s, r_t, c_load))

    def dq_link(self, codes: Codes, r_s=None) -> mc.Link:
        """DQ's driven channel at codes: R_s = Ron_pd(w) (or r_s [ohm]), the ODT at u, and the far
        and near pads' shunts from the figures (BlockFigures.far_pad_shunt, near_pad_shunt: a
        capacitance beside a branch of a capacitance behind a resistance, or the capacitances
        far_pad_c_f and near_pad_c_f alone in figures without the fit)."""
        fg = self.fg
        ca, cb, rb = fg.far_pad_shunt
        na, nb, nr = fg.near_pad_shunt
        return mc.Link(r_s=fg.ron_pd_ohm[codes.w] if r_s is None else r_s,
                       r_t=fg.odt_ohm[codes.u], c_load=ca, c_near=na, cb_load=cb, rb_load=rb,
                       cb_near=nb, rb_near=nr)

    def _dq_responses(self, g, codes: Codes, r_s) -> dict:
        """DQ's link responses on grid g (dq_link, R_s = r_s: the DQ source's), cached."""
        return self._link_cached(g, self.dq_link(codes, r_s))

    @functools.lru_cache(maxsize=16)
    def dq_source(self, u, w) -> md.Source:
        """The DQ driver at codes u, w, R_s = Ron_pd(w): when the figures hold the tx's own
        Thevenin source (tx_vs_*), that source (driver.measured_source: the long-run edges'
        shapes, each edge's centroid at its run class's delay). Otherwise edges fitted
        (driver.fit_source) into the tx figures' load (the lane's channel ended in 60 ohm to
        VDDQ, ideal rails) on a grid of its own; then, when the figures hold them, the edges'
        shifts by the run before them (driver.fit_runs) so that the model's pad shows the tx's
        data-dependent delays for the figures' PRBS (the lane's sent stream, bits 0..167)."""
        fg = self.fg
        if fg.has_tx_source:
            return md.measured_source(fg.ron_pd_ohm[w], fg.tx_vs_t_s, fg.tx_vs_rise,
                                      fg.tx_vs_fall, fg.tx_vs_delay_run_rise_s,
                                      fg.tx_vs_delay_run_fall_s)
        g = gr.Grid.for_run(self.ui, 16 * self.ui)
        link = mc.Link(r_s=fg.ron_pd_ohm[w], r_t=TX_LOAD_R_T, c_load=0.0)
        H1 = self.link_responses(g, link)
        near = H1["near"]
        rise = md.fit_source(near, self.vdd, link.r_s, fg.tx_rise_2080_s, fg.tx_delay_s,
                             self.ui, True)
        fall = md.fit_source(near, self.vdd, link.r_s, fg.tx_fall_2080_s, fg.tx_delay_fall_s,
                             self.ui, False)
        src = md.Source(rise=rise, fall=fall, r_s=link.r_s)
        if not fg.has_tx_runs:
            return src
        st = self.st
        bits = st.sent_stream()[:TX_RUN_BITS]
        gp = gr.Grid.for_run(self.ui, st.data_change_s + TX_RUN_BITS * self.ui)
        Hp = self.link_responses(gp, link)
        ones = np.full(gp.n, self.vdd)

        def near_of(s):
            x = md.source_x(gp.t, bits, st.t_grid0, self.ui, s, initial=DQ_INITIAL)
            return gp.t, gr.apply_sum([(Hp["near"], self.vdd * x), (Hp["near_t"], ones)], gp.n)

        # the 50 % levels of the long-run edges, as fit_source read them
        lv = []
        for rising in (True, False):
            x = md.source_x(g.t, [0, 1] if rising else [1, 0], 3 * self.ui, self.ui, src)
            v = gr.apply_sum([(near, self.vdd * x), (H1["near_t"], np.full(g.n, self.vdd))], g.n)
            _, _, _, vb, vi = md.incident_edge(g.t, v, self.ui, 2 * self.ui)
            lv.append(0.5 * (vb + vi))
        return md.fit_runs(near_of, src, bits, st.t_grid0, self.ui, fg.tx_delay_run_rise_s,
                           fg.tx_delay_run_fall_s, lv[0], lv[1], TX_RUN_WINDOW,
                           initial=DQ_INITIAL)

    @functools.lru_cache(maxsize=16)
    def ctle_response(self, g, boost) -> gr.Response:
        h = mct.h_of(self.fg, boost, g.f)
        return gr.response(g, h / mct.dc_gain(self.fg, boost))

    @functools.lru_cache(maxsize=4)
    def supply_responses(self, g) -> dict:
        return {k: gr.response(g, v) for k, v in self.supply.z(g.f).items()}

    @staticmethod
    def _mean_jacobian(g, drivers, zs):
        """J averaged over the drivers' states (4, 4, nf): each driver held high for the fraction of
        the run its x is high and low for the rest; an LTI stand-in for J, the preconditioner."""
        nf = g.f.size
        C = np.zeros((nf, 3, 4), dtype=complex)          # (i_dd, i_ss, i_rx) against the rails
        for x, r_s, H, r_t in drivers:
            hi = float(np.mean(x))
            hn, hnt = H["near"].spec, H["near_t"].spec
            hf, hft = H["far"].spec, H["far_t"].spec
            for state, w in ((1, hi), (0, 1 - hi)):
                if w == 0:
                    continue
                src = 0 if state else 1                   # the rail behind the source
                dvn = np.zeros((nf, 4), dtype=complex)
                dvf = np.zeros((nf, 4), dtype=complex)
                dvn[:, src] += hn
                dvn[:, 2] += hnt
                dvf[:, src] += hf
                dvf[:, 2] += hft
                if state:
                    C[:, 0, 0] += w / r_s
                    C[:, 0, :] -= w * dvn / r_s
                else:
                    C[:, 1, :] += w * dvn / r_s
                    C[:, 1, 1] -= w / r_s
                C[:, 2, 2] += w / r_t
                C[:, 2, :] -= w * dvf / r_t
        Z = np.zeros((nf, 4, 3), dtype=complex)
        Z[:, 0, 0], Z[:, 0, 1] = zs["dd_dd"].spec, zs["dd_ss"].spec
        Z[:, 1, 0], Z[:, 1, 1] = zs["ss_dd"].spec, zs["ss_ss"].spec
        Z[:, 2, 2], Z[:, 3, 2] = zs["dd_dd"].spec, zs["ss_dd"].spec
        return Z @ C

    def _solve(self, fields, f0, n, g=None, drivers=None, zs=None):
        """The rails r with r = fields(r) (affine in r: r = f0 + J r), by GMRES on (1 - J) r = f0,
        preconditioned by (1 - J_mean)^-1 applied on the FFT grid. Returns r (4, n) and the largest
        |r - fields(r)| [V] at the solution."""
        from scipy import fft as sfft
        from scipy.sparse.linalg import LinearOperator, gmres

        def matvec(v):
            r = v.reshape(4, n)
            return (r - (fields(r)[0] - f0)).ravel()

        A = LinearOperator((4 * n, 4 * n), matvec=matvec, dtype=float)
        M = None
        if g is not None:
            P = np.linalg.inv(np.eye(4)[None] - self._mean_jacobian(g, drivers, zs))

            def precond(v):
                V = sfft.rfft(v.reshape(4, n), n=g.nfft, axis=1)
                return sfft.irfft(np.einsum("fij,jf->if", P, V), n=g.nfft, axis=1)[:, :n].ravel()

            M = LinearOperator((4 * n, 4 * n), matvec=precond, dtype=float)
        sol, info = gmres(A, f0.ravel(), rtol=1e-8, atol=1e-10, restart=40,
                          maxiter=self.iterations, M=M)
        r = sol.reshape(4, n)
        res = float(np.max(np.abs(r - fields(r)[0])))
        if info < 0 or res > RESIDUAL_MAX:
            raise ValueError(f"the bounce solution did not converge (GMRES {info}, "
                             f"residual {res:.3g} V)")
        return r, res

    def ctle_out(self, g, boost, gcurve, u_in, u_off=0.0):
        """The CTLE's output [V] for its input u_in = v_pad - v_ref [V] on grid g at a boost code,
        in the form self.ctle_form (vepod/model/ctle.py): hammerstein g then H_n, with the boost's
        two sides when the figures hold them (the default), wiener H_n then g, or linear (g's
        slope at 0 and its value there, then H_n)."""
        form = self.ctle_form
        hc = self.ctle_response(g, boost)
        if form == "hammerstein":
            x = gcurve(u_in - u_off)
            y = gr.apply(hc, x)
            fall, rise = self.fg.ctle_cut(boost)
            if fall == 0.0 and rise == 0.0:
                return y
            y0 = gr.apply(self.ctle_response(g, 0), x)
            return y0 + mct.cut(y - y0, fall, rise)
        if form == "wiener":
            return gcurve(gr.apply(hc, u_in) - u_off)
        if form == "linear":
            h0 = float(np.interp(0.0, gcurve.vin, np.gradient(gcurve.vout, gcurve.vin)))
            return h0 * (gr.apply(hc, u_in) - u_off) + float(gcurve(np.array([0.0]))[0])
        raise ValueError(f"unknown CTLE form {form!r}")

    def dq_far(self, codes, bits, t0, t_stop, initial=None, per_ui=gr.SAMPLES_PER_UI,
               memory=FAR_MEMORY_S):
        """(grid, v_far): DQ alone with ideal rails, its far pad [V] for bits on the grid t0 + n ui,
        the driver holding `initial` (default: bit 0's level) long before t0; the grid's FFT
        period outlasts t_stop by `memory` [s] (default FAR_MEMORY_S: the channel's skin-effect
        tail). per_ui: the grid's points a UI (Grid.for_run; fewer only for a slow tail read long
        after the edges)."""
        codes = Codes.of(codes)
        g = gr.Grid.for_run(self.ui, t_stop, memory=memory, per_ui=per_ui)
        src = self.dq_source(codes.u, codes.w)
        x = md.source_x(g.t, bits, t0, self.ui, src, initial=initial)
        H = self._dq_responses(g, codes, src.r_s)
        return g, gr.apply_sum([(H["far"], self.vdd * x), (H["far_t"], np.full(g.n, self.vdd))],
                               g.n)

    def dq_far_dc(self, codes) -> tuple:
        """(low, high): DQ's far pad [V] after a long run of zeros and of ones, ideal rails."""
        codes = Codes.of(codes)
        src = self.dq_source(codes.u, codes.w)
        f0 = np.array([0.0])
        H = mc.link_transfer(f0, mc.abcd(f0, self.spec), self.dq_link(codes, src.r_s))
        low = float(H["far_t"][0].real) * self.vdd
        return low, low + float(H["far"][0].real) * self.vdd

    def cyclic_grid(self, n_bits) -> gr.Grid:
        """The grid of one period of n_bits bits sent over and over: ui/64, its FFT one period
        long (nfft = 64 n_bits), so that its frequencies are the period's harmonics."""
        if isinstance(n_bits, bool) or not isinstance(n_bits, (int, np.integer)) or n_bits < 1:
            raise ValueError(f"a period must hold one bit or more, got {n_bits!r}")
        per = gr.SAMPLES_PER_UI
        return gr.Grid(dt=self.ui / per, n=per * int(n_bits) // 2, nfft=per * int(n_bits))

    def dq_far_cyclic(self, codes, bits):
        """(grid, v_far): DQ alone with ideal rails, its far pad [V] in the cyclic steady state of
        `bits` sent over and over (bit n on n ui), over one period (t = k dt, k = 0 .. nfft - 1 of
        cyclic_grid): the period's source x (each edge's run class taken cyclically) through
        H_far at the period's harmonics, in closed form, with the channel's whole tail. dq_far
        over ever more periods tends to it (the module's text)."""
        codes = Codes.of(codes)
        b = md._bits("bits", bits)
        g = self.cyclic_grid(b.size)
        n = g.nfft
        src = self.dq_source(codes.u, codes.w)
        # the period after enough periods that every edge reaching it and the run before each
        # are in the sequence, and one after it
        reach = max(abs(e.t50) + e.half for e in (src.rise, src.fall)) \
            + max(map(abs, src.rise_run + src.fall_run))
        k = 2 + int(np.ceil((reach + md.RUN_CLASSES * self.ui) / (b.size * self.ui)))
        t = np.arange((k + 1) * n) * g.dt
        x = md.source_x(t, np.tile(b, k + 1), 0.0, self.ui, src,
                        initial=int(b[-1]))[(k - 1) * n:k * n]
        H = self._dq_responses(g, codes, src.r_s)
        v = gr.cyclic(H["far"], self.vdd * x) + H["far_t"].h0 * self.vdd
        return g, v

    def dq_y(self, codes, g, v_far, u_off=0.0):
        """The CTLE output [V] for a far-pad waveform on grid g, ideal rails, at codes' vref; u_off
        [V] a DC offset of the CTLE's input (ctle_out)."""
        codes = Codes.of(codes)
        frac = rcv.vref_frac(self.fg, codes.vref)
        return self.ctle_out(g, codes.boost, mct.curve(self.fg, codes.boost),
                             v_far - frac * self.vdd, u_off)

    @functools.cached_property
    def bench_pad_delay_s(self) -> float:
        """[s] from a bench driver's control edge (its 50 % point) to its near pad's crossing of
        the middle of its swing, into the neighbours' channel and termination (ideal rails): the
        pad's own RC, which a bench driver adds to its control's timing."""
        ui = self.ui
        g = gr.Grid.for_run(ui, 64 * ui, memory=4e-9)
        t0 = 8 * ui
        bench = md.bench_source(self.st.data_edge_s, BENCH_R_S)
        x = md.source_x(g.t, [0] * 8 + [1] * 56, 0.0, ui, bench)
        H = self._cached_link(g, BENCH_R_S, NEIGHBOUR_R_T, 0.0)
        vn = gr.apply_sum([(H["near"], self.vdd * x), (H["near_t"], np.full(g.n, self.vdd))], g.n)
        k = (g.t > t0 - 2 * ui) & (g.t < t0 + 40 * ui)
        lo, hi = float(vn[k][0]), float(vn[k][-1])
        xs = crossings(g.t[k], vn[k], 0.5 * (lo + hi))[0]
        if xs.size != 1:
            raise ValueError("a bench driver's step crosses the middle of its swing more than once")
        return float(xs[0]) - t0

    @property
    def neighbour_delay_s(self) -> float:
        """d_nb [s]: when the neighbours' bit n starts at their controls after DQ's grid time of
        bit n: DQ's transmit latency (the mean of tx_delay_s and tx_delay_fall_s, to DQ's pad:
        vepod/model/settings.py's text) less a bench driver's own delay to its pad
        (bench_pad_delay_s), so that a neighbour sending DQ's bits switches with DQ at the pads."""
        return 0.5 * (float(self.fg.tx_delay_s) + float(self.fg.tx_delay_fall_s)) \
            - self.bench_pad_delay_s

    def run(self, codes, bits, t_stop=None, bounce=True, u_off=0.0, only_strobe=False,
            neighbours="phases", skew_s=0.0) -> LinkRun:
        """The lane's waveforms for DQ's sent stream `bits` (bit n on t_grid(n)) at these codes.
        only_strobe: DQ and the neighbours held low (their DC currents only), DQS alone switching.
        neighbours: the neighbours' pattern (settings.NEIGHBOUR_PATTERNS), launched at
        t_grid(n) + neighbour_delay_s + skew_s [s] (skew_s > 0: later than DQ at the pads)."""
        codes = Codes.of(codes)
        fg, st, ui = self.fg, self.st, self.ui
        bits = md._bits("bits", bits)
        if t_stop is None:
            t_stop = st.data_change_s + bits.size * ui
        g = self.grid(float(t_stop))
        t = g.t
        n = g.n
        pair = fg.strobe_input == "pair"
        bench = md.bench_source(st.data_edge_s, BENCH_R_S)
        dq_src = self.dq_source(codes.u, codes.w)
        r_odt = fg.odt_ohm[codes.u]
        low = np.zeros(n)
        # the transmit die's drivers: (x, R_s, responses, R_t)
        x_dq = low if only_strobe else md.source_x(t, bits, st.t_grid0, ui, dq_src,
                                                   initial=DQ_INITIAL)
        drivers = [(x_dq, dq_src.r_s, self._dq_responses(g, codes, dq_src.r_s), r_odt)]
        skew_s = float(skew_s)
        if not np.isfinite(skew_s) or abs(skew_s) > 4 * ui:
            raise ValueError(f"the neighbours' skew must be finite and within 4 UI, got {skew_s!r}")
        t_nb0 = st.t_grid0 + self.neighbour_delay_s + skew_s
        for nb in st.neighbour_bits(bits.size, neighbours, bits):
            # held high until their first bit, as the lane holds them (the bus idles high)
            x_nb = low if only_strobe else md.source_x(t, nb, t_nb0, ui, bench, initial=1)
            drivers.append((x_nb, BENCH_R_S, self._cached_link(g, BENCH_R_S, NEIGHBOUR_R_T, 0.0),
                            NEIGHBOUR_R_T))
        dqs = st.dqs_bits(t_stop)
        dqs_links = self._cached_link(g, BENCH_R_S, r_odt, 0.0)
        # both strobe lines sit high before their first bit, as the lane starts them (the lane
        # holds DQS_c 5 % of its swing lower there, which this leaves out)
        drivers.append((md.source_x(t, dqs, st.t_dqs0, ui, bench, initial=1), BENCH_R_S,
                        dqs_links, r_odt))
        if pair:
            drivers.append((md.source_x(t, 1 - dqs, st.t_dqs0, ui, bench, initial=1), BENCH_R_S,
                            dqs_links, r_odt))
        zs = self.supply_responses(g)
        vdd = self.vdd

        def fields(r):
            """The rails' deviations that the drivers' currents give, for rails r (4, n)."""
            tx_dd, tx_ss, rx_dd = vdd + r[0], r[1], vdd + r[2]
            near, far = [], []
            i_dd, i_ss, i_rx = np.zeros(n), np.zeros(n), np.zeros(n)
            VT = gr.spectrum(g, rx_dd)
            for x, r_s, H, r_t in drivers:
                VS = gr.spectrum(g, tx_ss + x * (tx_dd - tx_ss))
                vn = gr.combine(g, [(H["near"], VS), (H["near_t"], VT)])
                vf = gr.combine(g, [(H["far"], VS), (H["far_t"], VT)])
                near.append(vn)
                far.append(vf)
                i_dd += x * (tx_dd - vn) / r_s
                i_ss += (1 - x) * (vn - tx_ss) / r_s
                i_rx += (rx_dd - vf) / r_t
            IDD, ISS, IRX = gr.spectrum(g, i_dd), gr.spectrum(g, i_ss), gr.spectrum(g, i_rx)
            new = np.stack([gr.combine(g, [(zs["dd_dd"], IDD), (zs["dd_ss"], ISS)]),
                            gr.combine(g, [(zs["ss_dd"], IDD), (zs["ss_ss"], ISS)]),
                            gr.combine(g, [(zs["dd_dd"], IRX)]),
                            gr.combine(g, [(zs["ss_dd"], IRX)])])
            return new, near, far

        r0 = np.zeros((4, n))
        f0, near, far = fields(r0)
        quiet_far = far[0]                  # ideal rails
        residual = 0.0
        rails = r0
        if bounce:
            rails, residual = self._solve(fields, f0, n, g, drivers, zs)
            _, near, far = fields(rails)
        tx_dd, tx_ss, rx_dd, rx_ss = vdd + rails[0], rails[1], vdd + rails[2], rails[3]
        frac = rcv.vref_frac(fg, codes.vref)
        v_ref = rx_ss + frac * (rx_dd - rx_ss)
        v_ref_quiet = np.full(n, frac * vdd)
        gcurve = mct.curve(fg, codes.boost)
        y = self.ctle_out(g, codes.boost, gcurve, far[0] - v_ref, u_off)
        y_quiet = self.ctle_out(g, codes.boost, gcurve, quiet_far - v_ref_quiet, u_off)
        dqs_far = far[-2] - far[-1] if pair else far[-1] - v_ref
        rise, fall = crossings(t, dqs_far)
        d = fg.strobe_delay_s[codes.strobe]
        x0, r0s = drivers[0][0], drivers[0][1]
        i_dq_dd = x0 * (tx_dd - near[0]) / r0s
        return LinkRun(t=t, codes=codes, v_near=near[0], v_far=far[0], v_ref=v_ref, y=y,
                       y_quiet=y_quiet, dqs_far=dqs_far, tx_dd=tx_dd, tx_ss=tx_ss, rx_dd=rx_dd,
                       rx_ss=rx_ss, i_dq_dd=i_dq_dd, v_near_nb1=near[1], clk_e=rise + d,
                       clk_o=fall + d + fg.strobe_skew_s, aperture=fg.slicer_aperture_s,
                       residual_v=residual)
