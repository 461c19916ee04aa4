"""The cocotb testbench around vepod_ctrl: clocks, reset, register driver and model adapter.

TB owns
- the clocks: clk_i at 1248 ps (800 MHz in whole picoseconds, as the lane's stimulus bench) and
  clk2x_i at 624 ps, rising together;
- the reset: rst_ni low for a count of word clocks, released while clk_i is low (gear16to8 needs
  it), after which the word clocks are counted (TB.edges: rising edges of clk_i since the
  release, so the first is 1);
- the register driver (TB.read, TB.write): a request is driven after a falling edge of clk_i and
  taken at the next rising edge; read data is checked to come back with rvalid;
- the model adapter: the serialisers' bytes (tx_data_o, one byte a bit each 1.6 GHz cycle, d0
  first) are collected on every falling edge of clk2x_i into each bit's sent stream. At each
  word clock, after the rising edge, the adapter reads the codes and the streams so far, asks the
  model for each bit's received word (LoopModel.rx_word) and the ZQ comparator's decision
  (LoopModel.zq_compare(sel, u, w, az=, trim=): zq_sel_o, zq_u_o, zq_w_o, and zq_az_o and
  zq_trim_o, the comparator's trim as a signed integer), and drives rx_data_i and zq_cmp_i at
  the falling edge, so that the DUT samples them at the next rising edge (the comparator's
  decision is then read one word clock later inside zq_cal, as the comparator is a slicer on the
  word clock).
  With source = "test", rx_data_i comes from TB.rx_source (a callable the case sets) instead.
- TB.restart: a reset again with the clocks and the adapter running, on another model if given.

Register addresses are those of the register map (regs.sv's header, docs/regs.md).
"""
from __future__ import annotations

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from refs import TRIM_BITS, pack, tc_to_int, unpack

CLK_PS = 1248
CLK2X_PS = 624
N_BITS = 8

# register map
CTRL, CMD, STATUS, BITS = 0x00, 0x01, 0x02, 0x03
PWRUP_WAIT, ZQ_SETTLE, ZQ_TIMEOUT, TRAIN_TIMEOUT = 0x04, 0x05, 0x06, 0x07
SETTLE, LOCK_WORDS, LOCK_WAIT = 0x08, 0x09, 0x0A
TRIAL_VREF, TRIAL_TRIM, TRIAL_STROBE, TRIAL_EDGE = 0x0B, 0x0C, 0x0D, 0x0E
STOP_AFTER, BOOST = 0x0F, 0x10
ZQ_CODE, ZQ_STATUS, MISSION_WORDS = 0x11, 0x12, 0x13
CYC_PWRUP, CYC_ZQ, CYC_TRAIN, CYC_TOTAL = 0x14, 0x15, 0x16, 0x17
MODE = 0x18                    # the slices' mode: 0 idle, 1 write, 2 read (3 taken as 0)
ZQ_TRIM = 0x19                 # [6:0] the ZQ comparator's trim (two's complement), ro [8] az
# ZQ_STATUS's flags (bits 16..21)
ZQS_RUNNING, ZQS_DONE, ZQS_TO_PU, ZQS_TO_PD, ZQS_TO_TR, ZQS_RAIL = (1 << 16, 1 << 17, 1 << 18,
                                                                    1 << 19, 1 << 20, 1 << 21)
ZQS_FLAGS = 0x3F << 16
VREF, TRIM_E, TRIM_O, STROBE, BIT_STATUS, ERR_E, ERR_O = 0, 1, 2, 3, 4, 5, 6
WIN_VREF, WIN_TRIM, WIN_STROBE, WIN_PROBE = 7, 8, 9, 10
VREF_BITS = 7                  # the vref DAC's code: 0..127, vref = VDDQ (70 + code)/200
VREF_RESET = 70

SETTINGS_RESET = {PWRUP_WAIT: 16, ZQ_SETTLE: 4, ZQ_TIMEOUT: 256, TRAIN_TIMEOUT: 32000,
                  SETTLE: 2, LOCK_WORDS: 16, LOCK_WAIT: 40, TRIAL_VREF: 4, TRIAL_TRIM: 4,
                  TRIAL_STROBE: 4, TRIAL_EDGE: 16, STOP_AFTER: 4, BOOST: 3}
SETTINGS_WIDTH = {PWRUP_WAIT: 16, ZQ_SETTLE: 8, ZQ_TIMEOUT: 16, TRAIN_TIMEOUT: 16, SETTLE: 8,
                  LOCK_WORDS: 8, LOCK_WAIT: 8, TRIAL_VREF: 16, TRIAL_TRIM: 16,
                  TRIAL_STROBE: 16, TRIAL_EDGE: 16, STOP_AFTER: 8, BOOST: 2}


def bit_addr(k, field):
    if not 0 <= k < N_BITS or not 0 <= field < 16:
        raise ValueError(f"no register for bit {k}, field {field}")
    return 0x80 + 16 * k + field


class BenchError(RuntimeError):
    """The bench could not do what a case asked (a bus read without rvalid, a wait that ran
    past its count of word clocks)."""


class TB:
    def __init__(self, dut, model=None, source="model"):
        if source not in ("model", "test"):
            raise ValueError(f"unknown rx source {source!r}")
        if source == "model" and model is None:
            raise ValueError("the model adapter needs a model")
        self.dut = dut
        self.model = model
        self.source = source
        self.rx_source = None          # callable(edges) -> list of 8 words, for source "test"
        self.edges = 0                 # rising edges of clk_i since the reset was released
        self.tx = [np.zeros(1 << 16, dtype=np.int64) for _ in range(N_BITS)]
        self.tx_len = 0
        self.in_reset = True
        self.monitors = []             # callables(tb) run at each word clock after ReadOnly
        self.started = False

    # clocks, reset ------------------------------------------------------------------------------
    async def start(self, reset_cycles=4):
        d = self.dut
        d.rst_ni.value = 0
        d.reg_req_i.value = 0
        d.reg_we_i.value = 0
        d.reg_addr_i.value = 0
        d.reg_wdata_i.value = 0
        d.rx_data_i.value = 0
        d.zq_cmp_i.value = 0
        Clock(d.clk_i, CLK_PS, unit="ps").start(start_high=True)
        Clock(d.clk2x_i, CLK2X_PS, unit="ps").start(start_high=True)
        cocotb.start_soon(self._collect_tx())
        cocotb.start_soon(self._adapter())
        self.started = True
        for _ in range(reset_cycles):
            await RisingEdge(d.clk_i)
        await FallingEdge(d.clk_i)
        d.rst_ni.value = 1
        self.in_reset = False

    async def restart(self, model=None, reset_cycles=4):
        """A reset again, with the clocks and the adapter running (start first): rst_ni low for
        reset_cycles word clocks, then released while clk_i is low; the word clocks are counted
        again from the release. With model given, the adapter asks that model from now on, so one
        simulation runs a case on several models without a second adapter."""
        if not self.started:
            raise BenchError("restart before start")
        d = self.dut
        if model is not None:
            self.model = model
        self.in_reset = True
        d.rst_ni.value = 0
        for _ in range(reset_cycles):
            await RisingEdge(d.clk_i)
        await FallingEdge(d.clk_i)
        d.rst_ni.value = 1
        self.edges = 0
        self.in_reset = False

    async def _collect_tx(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk2x_i)
            if self.tx_len + 8 > self.tx[0].size:
                for k in range(N_BITS):
                    self.tx[k] = np.concatenate([self.tx[k], np.zeros_like(self.tx[k])])
            v = int(d.tx_data_o.value)
            n = self.tx_len
            for k in range(N_BITS):
                byte = (v >> (8 * k)) & 0xFF
                self.tx[k][n:n + 8] = [(byte >> i) & 1 for i in range(8)]
            self.tx_len = n + 8

    def codes(self):
        """The codes vepod_ctrl drives now: per bit vref, signed trims, strobe; ZQ."""
        d = self.dut
        vref = unpack(d.vref_o.value, VREF_BITS, N_BITS)
        te = [tc_to_int(c) for c in unpack(d.trim_even_o.value, TRIM_BITS, N_BITS)]
        to = [tc_to_int(c) for c in unpack(d.trim_odd_o.value, TRIM_BITS, N_BITS)]
        strobe = unpack(d.strobe_o.value, 5, N_BITS)
        return vref, te, to, strobe

    async def _adapter(self):
        d = self.dut
        while True:
            await RisingEdge(d.clk_i)
            if not self.in_reset:
                self.edges += 1
            await ReadOnly()
            for mon in self.monitors:
                mon(self)
            if self.source == "model":
                vref, te, to, strobe = self.codes()
                n = (self.tx_len // 16) * 16
                words = []
                for k in range(N_BITS):
                    if n == 0:                 # nothing sent yet: the line at its reset state
                        words.append(0)
                        continue
                    w = np.asarray(self.model.rx_word(k, self.tx[k][:n], vref[k], te[k], to[k],
                                                      strobe[k]))
                    if w.shape != (16,):
                        raise BenchError(f"the model gave a received word of shape {w.shape}")
                    words.append(sum(int(b) << i for i, b in enumerate(w)))
                cmp = self.model.zq_compare(int(d.zq_sel_o.value), int(d.zq_u_o.value),
                                            int(d.zq_w_o.value), az=int(d.zq_az_o.value),
                                            trim=tc_to_int(int(d.zq_trim_o.value)))
                if cmp not in (0, 1):
                    raise BenchError(f"the model's comparator gave {cmp!r}")
            else:
                words = self.rx_source(self.edges) if self.rx_source else [0] * N_BITS
                cmp = 0
            await FallingEdge(d.clk_i)
            d.rx_data_i.value = pack(words, 16)
            d.zq_cmp_i.value = int(cmp)

    # register bus -------------------------------------------------------------------------------
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_i)
        d.reg_req_i.value = 1
        d.reg_we_i.value = 1
        d.reg_addr_i.value = int(addr)
        d.reg_wdata_i.value = int(data) & 0xFFFFFFFF
        await RisingEdge(d.clk_i)
        await FallingEdge(d.clk_i)
        d.reg_req_i.value = 0
        d.reg_we_i.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk_i)
        d.reg_req_i.value = 1
        d.reg_we_i.value = 0
        d.reg_addr_i.value = int(addr)
        await RisingEdge(d.clk_i)
        await FallingEdge(d.clk_i)
        d.reg_req_i.value = 0
        if int(d.reg_rvalid_o.value) != 1:
            raise BenchError(f"no rvalid after a read of 0x{addr:02x}")
        return int(d.reg_rdata_o.value)

    # waits ----------------------------------------------------------------------------------
    async def clocks(self, n):
        for _ in range(int(n)):
            await RisingEdge(self.dut.clk_i)

    async def wait_done(self, max_edges):
        """Wait for done_o, at most max_edges word clocks after the reset's release; returns the
        count of word clocks (rising edges since the release) at whose edge done_o rose."""
        d = self.dut
        while self.edges < max_edges:
            await RisingEdge(d.clk_i)
            await ReadOnly()
            if int(d.done_o.value) == 1:
                return self.edges
        raise BenchError(f"done_o not seen within {max_edges} word clocks of reset")

    async def status(self):
        s = await self.read(STATUS)
        return {"step": s & 7, "done": (s >> 3) & 1, "error": (s >> 4) & 1,
                "code": (s >> 8) & 0xFF}

    async def bit_results(self, k):
        """Bit k's codes, status fields and windows, read over the bus (the register map's
        BIT_STATUS, WIN_VREF, WIN_TRIM, WIN_STROBE and WIN_PROBE)."""
        r = {"vref": await self.read(bit_addr(k, VREF)),
             "trim_e": tc_to_int(await self.read(bit_addr(k, TRIM_E))),
             "trim_o": tc_to_int(await self.read(bit_addr(k, TRIM_O))),
             "strobe": await self.read(bit_addr(k, STROBE))}
        st = await self.read(bit_addr(k, BIT_STATUS))
        r["status_word"] = st
        r.update(status_fields(st))
        wv = await self.read(bit_addr(k, WIN_VREF))
        r["win_vref_word"] = wv
        r["vref_win_e"] = [wv & 127, (wv >> 8) & 127]
        r["vref_win_o"] = [(wv >> 16) & 127, (wv >> 24) & 127]
        wt = await self.read(bit_addr(k, WIN_TRIM))
        r["win_trim_word"] = wt

        r["t_up"] = [tc_to_int(wt & 127), tc_to_int((wt >> 8) & 127)]
        r["t_dn"] = [tc_to_int((wt >> 16) & 127), tc_to_int((wt >> 24) & 127)]
        ws = await self.read(bit_addr(k, WIN_STROBE))
        r["win_strobe_word"] = ws
        r["strobe_win"] = [ws & 31, (ws >> 8) & 31]
        r["vstar"] = (ws >> 16) & 127
        r["half"] = (ws >> 24) & 127
        wp = await self.read(bit_addr(k, WIN_PROBE))
        r["win_probe_word"] = wp
        r["vup"], r["vdn"] = wp & 127, (wp >> 8) & 127
        r["moves_up"], r["moves_dn"] = (wp >> 16) & 15, (wp >> 20) & 15
        return r


def status_fields(st):
    """A bit's status word (BIT_STATUS) as its fields: result [1:0], reason [7:4], fail_mask
    [9:8], locked [10], lock_try [15:12] (0..11: vref 70, 30, 110 with strobes 16, 24, 8, 0),
    cut [22:16] (the flags), step [26:24], strobe_edges [31:27] (sc: the strobe at which the
    trims' edges were verified)."""
    st = int(st)
    return {"result": st & 3, "reason": (st >> 4) & 15, "fail_mask": (st >> 8) & 3,
            "locked": (st >> 10) & 1, "lock_try": (st >> 12) & 15, "cut": (st >> 16) & 0x7F,
            "step": (st >> 24) & 7, "strobe_edges": (st >> 27) & 31}


LOCK_TRIES = [(v, s) for v in (70, 30, 110) for s in (16, 24, 8, 0)]   # (vref, strobe) of try n
