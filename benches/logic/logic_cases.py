"""The logic bench's cases: cocotb tests of vepod_ctrl under Verilator, loops closed around the
loop model (benches/logic/models.py chooses it). Each case checks itself; a failing case stays
in and is counted by benches/logic/logic.py.

Cases:
- registers:     reset value of every register, read and write of every writable one, writes
                 of the codes refused while their loop runs, read-only fields and holes
- checker:       lock after latencies that are not multiples of 16, a stuck-at-0 bit never
                 locks, injected errors counted exactly at both parities (no propagation),
                 saturation at 65535, clear
- zq:            the ZQ loop's codes equal the crossings of the model's comparator (both phases)
- zq_directions: the same on the model's comparator with its code axis moved, so that the loop
                 steps down and then up (and up, then down) in the two phases
- training:      from reset to done on all 8 bits: every bit locked at the reset vref (tries
                 0..3), its registers true to the search's arithmetic (refs.search_errors: V*, H,
                 the probes, vref their midpoint, trims and strobe the midpoints of their edges),
                 each slicer's trim within one code of the model's centre, each strobe within one
                 code of the centre of the model's error-free strobe window, then 256 mission
                 words (4096 bits a DQ bit, 2048 a slicer) error-free on all 8
- offset_bits:   bits 1 and 2's receive paths offset by +200 and +150 mV referred to the pad, bits
                 5 and 6's by -150 and -200 mV (a DC offset of each one's CTLE input, both
                 slicers alike, as a pair of CTLE tails far apart in threshold gives: the loop
                 model's input_offsets_v; +-200 mV is about 4 sigma of the trim-0 offset at the
                 pad), the other bits as in training. On the model first: at the reset vref with
                 trims 0 no strobe code is error-free at bits 1 and 6 (so the old lock at vref
                 70 % alone never locks them), while vref 30 (bit 1) or 110 (bit 6) has some.
                 Then from reset to done: bit 1 locked at vref 30 (tries 4..7), bit 6 at 110
                 (tries 8..11), the unoffset bits at 70, bits 2 and 5 at any try (at +-150 mV the
                 loop model's eye, over the channel's whole tail, can still be open at vref 70:
                 docs/notes/slicer-wide-trim.md); every bit trained, its registers true to the
                 search's arithmetic, every slicer error-free at its codes over two PRBS7 periods
                 and centred as in training (trim within one code of the model's own centre,
                 strobe within one code of the window's), then 256 mission words error-free on
                 all 8
- open_zq:       an open ZQ resistor: the pull-up time-out ends the sequence with its status and
                 the error flag, within the time-out
- bit_held_at_0: one bit received as zeros: that bit's status says no lock, the error flag and
                 status code name it, the other 7 train and run error-free
- train_timeout: a training time-out shorter than the training: halt with its status code, every
                 bit stopped, within the time-out
- slice_mode:    the slices' mode pins (oe_o, odt_n_o) from MODE: its reset (idle), every change
                 between idle, write, read and the reserved 3 (each from each), the pins sampled at
                 every word clock: never oe_o = 1 with odt_n_o = 0, a write's oe_o up two clocks
                 after the write is taken at most, one clock at least of both off between write
                 and read either way, MODE read back (3 as 0)
Figures that the command bench prints are written to $VEPOD_LOGIC_OUT (JSON), one file a case.
"""
from __future__ import annotations

import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for p in (ROOT, ROOT / "tests", HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import cocotb  # noqa: E402
from cocotb.triggers import RisingEdge  # noqa: E402
import numpy as np  # noqa: E402

import refs  # noqa: E402
from models import HeldBit, ShiftedZq, with_input_offsets  # noqa: E402
from models import make_model as _make_model  # noqa: E402
from tb import (BIT_STATUS, BITS, BOOST, CMD, CTRL, CYC_PWRUP, CYC_TOTAL, CYC_TRAIN, MODE,  # noqa: E402
                CYC_ZQ, ERR_E, ERR_O, LOCK_WORDS, MISSION_WORDS, PWRUP_WAIT, N_BITS, SETTINGS_RESET, SETTINGS_WIDTH,
                STATUS, STROBE, TB, TRAIN_TIMEOUT, TRIM_E, TRIM_O, VREF, VREF_RESET, WIN_PROBE,
                WIN_STROBE, WIN_TRIM, WIN_VREF, ZQ_CODE, ZQ_STATUS, ZQ_TIMEOUT, bit_addr)
from vepod.prbs import prbs7  # noqa: E402

PWRUP = SETTINGS_RESET[PWRUP_WAIT]
LOCK_V = SETTINGS_RESET[LOCK_WORDS]
ZQ_TO = SETTINGS_RESET[ZQ_TIMEOUT]
TRAIN_TO = SETTINGS_RESET[TRAIN_TIMEOUT]
MAX_DONE = PWRUP + 2 * ZQ_TO + TRAIN_TO + 64     # word clocks: every step at its time-out
MISSION_WORDS_CHECKED = 256
# the offset case: V at the bit's CTLE input, referred to the pad, and the vref of its lock tries
OFFSET_BITS = {1: +0.200, 2: +0.150, 5: -0.150, 6: -0.200}
# the bits whose offset must need the lock's other vref codes (the premise, checked on the model)
OFFSET_LOCK_VREF = {1: 30, 6: 110}


def make_model(**kw):
    """The bench's model; a model that cannot be made is written down for the command bench
    (model_error.txt beside the figures), which then stops: the case could not run."""
    try:
        return _make_model(**kw)
    except Exception as e:
        out = os.environ.get("VEPOD_LOGIC_OUT")
        if out:
            d = pathlib.Path(out)
            d.mkdir(parents=True, exist_ok=True)
            with open(d / "model_error.txt", "a") as f:
                f.write(f"{type(e).__name__}: {e}\n")
        raise


def record(name, figures):
    out = os.environ.get("VEPOD_LOGIC_OUT")
    if out:
        d = pathlib.Path(out)
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{name}.json").write_text(json.dumps(figures, indent=1, sort_keys=True))


def check(cond, msg, errors):
    if not cond:
        errors.append(msg)


def finish(dut, errors):
    for e in errors:
        dut._log.error(e)
    assert not errors, f"{len(errors)} check(s) failed; first: {errors[0]}"


async def zq_codes(tb):
    z = await tb.read(ZQ_CODE)
    return z & 31, (z >> 8) & 31, (z >> 16) & 31, (z >> 24) & 1


# ------------------------------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    """Reset values of every register; read and write of every writable one."""
    errors = []
    tb = TB(dut, make_model())
    await tb.start()
    ctrl = await tb.read(CTRL)
    check(ctrl == 1, f"CTRL reset value {ctrl}, not 1 (run)", errors)
    await tb.write(CTRL, 0)                 # stop the sequence before ZQ starts
    check(tb.edges < PWRUP, f"CTRL written only after {tb.edges} word clocks", errors)
    await tb.clocks(2)
    for a, v in SETTINGS_RESET.items():
        got = await tb.read(a)
        check(got == v, f"reg 0x{a:02x} reset value {got}, not {v}", errors)
    z = await tb.read(ZQ_CODE)
    check(z == (16 | 16 << 8 | 15 << 16), f"ZQ_CODE reset value 0x{z:x}, not u=w=16, un=15",
          errors)
    st = await tb.read(STATUS)
    check(st == 0, f"STATUS after the stop 0x{st:x}, not 0 (idle, no code)", errors)
    for a in (ZQ_STATUS, MISSION_WORDS, CYC_ZQ, CYC_TRAIN):
        got = await tb.read(a)
        check(got == 0, f"reg 0x{a:02x} = {got}, not 0 after reset", errors)
    for a in (CYC_PWRUP, CYC_TOTAL):
        got = await tb.read(a)
        check(0 < got < PWRUP, f"reg 0x{a:02x} = {got}: not the few power-up clocks run", errors)
    bits = await tb.read(BITS)
    check(bits & 0xFFFF00 == 0, f"BITS 0x{bits:x}: a bit trained or failed after reset", errors)
    for k in range(N_BITS):
        exp = {VREF: VREF_RESET, TRIM_E: 0, TRIM_O: 0, STROBE: 16, ERR_E: 0, ERR_O: 0,
               WIN_VREF: 0, WIN_TRIM: 0, WIN_STROBE: 0, WIN_PROBE: 0}
        for f, v in exp.items():
            got = await tb.read(bit_addr(k, f))
            check(got == v, f"bit {k} field {f} reset value {got}, not {v}", errors)
        st = await tb.read(bit_addr(k, BIT_STATUS))
        check(st & ~(1 << 10) == 0, f"bit {k} status 0x{st:x} after reset (locked bit aside)",
              errors)
    # settings: two patterns each, bits above the width read 0, then the reset value back
    for a, width in SETTINGS_WIDTH.items():
        for pat in (0xFFFFFFFF, 0xA5A5A5A5 if width > 2 else 0x5):
            await tb.write(a, pat)
            got = await tb.read(a)
            exp = pat & ((1 << width) - 1)
            check(got == exp, f"reg 0x{a:02x}: wrote 0x{pat:x}, read 0x{got:x}, not 0x{exp:x}",
                  errors)
        await tb.write(a, SETTINGS_RESET[a])
    for pat in (0b110, 0b010, 0b000):
        await tb.write(CTRL, pat)
        got = await tb.read(CTRL)
        check(got == pat, f"CTRL: wrote {pat}, read {got}", errors)
    # codes, written while the loops do not run
    await tb.write(ZQ_CODE, 5 | 27 << 8)
    z = await tb.read(ZQ_CODE)
    check(z == (5 | 27 << 8 | 26 << 16), f"ZQ_CODE: wrote u=5 w=27, read 0x{z:x}", errors)
    await tb.clocks(1)
    check((int(dut.zq_u_o.value), int(dut.zq_un_o.value), int(dut.zq_w_o.value)) == (5, 26, 27),
          "ZQ code outputs do not follow the register", errors)
    want = {}
    for k in range(N_BITS):
        # vref 10 .. 123; trims of both signs, the range's ends -64 (bit 0) and +63 (bit 7)
        want[k] = (10 + 16 * k + k % 2, -64 if k == 0 else -(k + 1),
                   63 if k == 7 else 2 * k + 2, 31 - k)
        v, te, to, s = want[k]
        await tb.write(bit_addr(k, VREF), v)
        await tb.write(bit_addr(k, TRIM_E), refs.int_to_tc(te))
        await tb.write(bit_addr(k, TRIM_O), refs.int_to_tc(to))
        await tb.write(bit_addr(k, STROBE), s)
    await tb.clocks(1)
    vref, te, to, strobe = tb.codes()
    for k in range(N_BITS):
        got = (await tb.read(bit_addr(k, VREF)),
               refs.tc_to_int(await tb.read(bit_addr(k, TRIM_E))),
               refs.tc_to_int(await tb.read(bit_addr(k, TRIM_O))),
               await tb.read(bit_addr(k, STROBE)))
        check(got == want[k], f"bit {k} codes read {got}, written {want[k]}", errors)
        check((vref[k], te[k], to[k], strobe[k]) == want[k],
              f"bit {k} code outputs {(vref[k], te[k], to[k], strobe[k])}, written {want[k]}",
              errors)
    # read-only registers and holes
    for a in (STATUS, BITS, ZQ_STATUS, MISSION_WORDS, CYC_TOTAL, bit_addr(1, BIT_STATUS),
              bit_addr(1, ERR_E), bit_addr(1, ERR_O), bit_addr(1, WIN_VREF),
              bit_addr(1, WIN_PROBE)):
        before = await tb.read(a)
        await tb.write(a, 0xFFFFFFFF)
        got = await tb.read(a)
        check(got == before, f"read-only reg 0x{a:02x} changed by a write: {before} -> {got}",
              errors)
    for a in (CMD, 0x19, 0x3F, 0x7F, bit_addr(0, 11), bit_addr(7, 15)):
        got = await tb.read(a)
        check(got == 0, f"reg 0x{a:02x} (command or hole) reads {got}, not 0", errors)
    # while training runs, code writes are refused
    await tb.write(CTRL, 0b011)              # run, ZQ skipped
    for _ in range(PWRUP + 40):
        await tb.clocks(1)
        if (await tb.read(STATUS)) & 7 == 3:
            break
    st = (await tb.read(STATUS)) & 7
    check(st == 3, f"training did not start (step {st})", errors)
    before = await tb.read(bit_addr(2, VREF))
    await tb.write(bit_addr(2, VREF), before ^ 0x7F)
    got = await tb.read(bit_addr(2, VREF))
    check(got != before ^ 0x7F, "a vref write was taken while the bit trained", errors)
    await tb.write(ZQ_CODE, 1 | 2 << 8)      # ZQ does not run: taken
    z = await tb.read(ZQ_CODE)
    check(z & 0x1F1F == (1 | 2 << 8), f"ZQ_CODE write refused while ZQ idle: 0x{z:x}", errors)
    await tb.write(CTRL, 0)
    finish(dut, errors)


# ------------------------------------------------------------------------------------------------
@cocotb.test()
async def checker(dut):
    """The PRBS7 checkers alone, fed by the bench: lock, exact counts, saturation, clear."""
    errors = []
    tb = TB(dut, source="test")
    lat = [21 + 5 * k for k in range(N_BITS)]          # none a multiple of 16
    n_words = 12000
    streams = []
    for k in range(N_BITS):
        ref = prbs7(16 * n_words, seed=0x35 + k).astype(np.int64)
        s = np.zeros(16 * n_words, dtype=np.int64)
        s[lat[k]:] = ref[:16 * n_words - lat[k]]
        streams.append(s)
    flips = [dict() for _ in range(N_BITS)]            # word -> xor mask
    held = {"bit": None}

    def source(edge):
        words = []
        for k in range(N_BITS):
            w = 0
            if 0 <= edge < n_words:
                seg = streams[k][16 * edge:16 * edge + 16]
                w = int(sum(int(b) << i for i, b in enumerate(seg)))
                w ^= flips[k].get(edge, 0)
            if held["bit"] == k:
                w = 0
            words.append(w)
        return words
    tb.rx_source = source
    await tb.start()
    await tb.write(CTRL, 0b111)                       # run, skip ZQ and training: mission
    await tb.clocks(PWRUP + 4)
    st = await tb.status()
    check(st["step"] == 4, f"not in the mission after the power-up wait: {st}", errors)
    await tb.write(CMD, 2)                            # resync every checker
    await tb.clocks(LOCK_V + 3)
    bits = await tb.read(BITS)
    check(bits & 0xFF == 0xFF, f"checkers locked 0x{bits & 0xFF:02x} after resync, not 0xff",
          errors)
    # a bit held at 0 does not lock; it locks again within V + 2 words of the stream's return
    held["bit"] = 6
    await tb.clocks(2)
    await tb.write(CMD, 2)
    await tb.clocks(40)
    bits = await tb.read(BITS)
    check(not (bits >> 6) & 1, "bit 6 locked on an all-zero stream", errors)
    held["bit"] = None
    t0 = tb.edges
    locked_at = None
    for _ in range(LOCK_V + 8):
        await tb.clocks(1)
        if int(dut.u_train.g_bit[6].u_chk.locked_q.value):
            locked_at = tb.edges - t0
            break
    check(locked_at is not None and LOCK_V <= locked_at <= LOCK_V + 3,
          f"bit 6 locked {locked_at} word clocks after its stream returned (V = {LOCK_V})",
          errors)
    # injected errors: clear, then flips at known positions, then read
    await tb.write(CMD, 1)
    c0 = tb.edges + 6
    exp_e, exp_o = [0] * N_BITS, [0] * N_BITS
    rng = np.random.default_rng(7)
    for k in range(N_BITS):
        for j in range(3 + 2 * k):                     # words with errors, 5 words apart
            pos = rng.choice(16, size=1 + (j + k) % 4, replace=False)
            mask = int(sum(1 << int(p) for p in pos))
            flips[k][c0 + 5 * j] = mask
            exp_e[k] += sum(1 for p in pos if p % 2 == 0)
            exp_o[k] += sum(1 for p in pos if p % 2 == 1)
    flips[3][c0 + 60] = 1 << 9                         # one isolated error: counted once
    exp_o[3] += 1
    await tb.clocks(c0 + 80 - tb.edges)
    for k in range(N_BITS):
        e = await tb.read(bit_addr(k, ERR_E))
        o = await tb.read(bit_addr(k, ERR_O))
        check((e, o) == (exp_e[k], exp_o[k]),
              f"bit {k}: counted {e} even, {o} odd errors; injected {exp_e[k]}, {exp_o[k]}",
              errors)
    words = await tb.read(MISSION_WORDS)
    check(abs(words - (tb.edges - (c0 - 6))) <= 4,
          f"MISSION_WORDS {words} after {tb.edges - (c0 - 6)} word clocks", errors)
    # saturation: every even position of bit 2 wrong for 8200 words (65600 errors)
    await tb.write(CMD, 1)
    s0 = tb.edges + 4
    for c in range(s0, s0 + 8200):
        flips[2][c] = 0x5555
    await tb.clocks(s0 + 8210 - tb.edges)
    e2 = await tb.read(bit_addr(2, ERR_E))
    o2 = await tb.read(bit_addr(2, ERR_O))
    e1 = await tb.read(bit_addr(1, ERR_E))
    check(e2 == 0xFFFF, f"bit 2 even count {e2} after 65600 errors, not saturated at 65535",
          errors)
    check(o2 == 0, f"bit 2 odd count {o2}: errors leaked across parity", errors)
    check(e1 == 0, f"bit 1 even count {e1}: errors leaked across bits", errors)
    bits = await tb.read(BITS)
    check((bits >> 2) & 1, "bit 2 lost lock under errors (the reference must run free)", errors)
    await tb.write(CMD, 1)
    await tb.clocks(2)
    e2 = await tb.read(bit_addr(2, ERR_E))
    check(e2 == 0, f"bit 2 count {e2} after clear", errors)
    record("checker", {"latencies": lat, "injected_even": exp_e, "injected_odd": exp_o})
    finish(dut, errors)


# ------------------------------------------------------------------------------------------------
async def run_zq_case(dut, model, label, errors):
    tb = TB(dut, model)
    await tb.start()
    await tb.write(CTRL, 0b101)                       # run, training skipped
    done = await tb.wait_done(PWRUP + 2 * ZQ_TO + 16)
    st = await tb.status()
    u, w, un, sel = await zq_codes(tb)
    exp_u = refs.zq_crossing_pu(model, w=16)
    exp_w = refs.zq_crossing_pd(model, exp_u) if exp_u is not None else None
    check(st["error"] == 0 and st["code"] == 0, f"{label}: status {st}", errors)
    check(u == exp_u, f"{label}: pull-up code {u}, the model's crossing {exp_u}", errors)
    check(w == exp_w, f"{label}: pull-down code {w}, the model's crossing {exp_w}", errors)
    check(un == (~u & 31) and int(dut.zq_un_o.value) == (~u & 31),
          f"{label}: un {un} is not ~u", errors)
    check(sel == 1, f"{label}: sel {sel} after the pull-down phase", errors)
    zs = await tb.read(ZQ_STATUS)
    check((zs >> 16) & 0xF == 0b0010, f"{label}: ZQ_STATUS 0x{zs:x}: not done", errors)
    dut._log.info(f"{label}: u = {u}, w = {w} (model: {exp_u}, {exp_w}); done after {done} word"
                  f" clocks; steps {zs & 0xFF} up, {(zs >> 8) & 0xFF} down")
    return {"u": u, "w": w, "exp_u": exp_u, "exp_w": exp_w, "word_clocks": done,
            "steps_pu": zs & 0xFF, "steps_pd": (zs >> 8) & 0xFF}


@cocotb.test()
async def zq(dut):
    """ZQ codes equal the crossings of the model's comparator, in both phases."""
    errors = []
    fig = await run_zq_case(dut, make_model(), "zq", errors)
    record("zq", fig)
    finish(dut, errors)


@cocotb.test()
async def zq_directions(dut):
    """The tracking loop stepping down and stepping up, in both phases."""
    errors = []
    base = make_model()
    u0 = refs.zq_crossing_pu(base, w=16)
    if u0 is None:
        errors.append("the model's comparator has no pull-up crossing")
        finish(dut, errors)
    figs = {}
    for du, dw in ((u0 - 5, -9), (u0 - 26, 9)):     # crossings near 5 and 26 in the pull-up
        m = ShiftedZq(base, du, dw)
        figs[f"du{du}_dw{dw}"] = await run_zq_case(dut, m, f"zq shifted {du:+d}/{dw:+d}", errors)
    record("zq_directions", figs)
    finish(dut, errors)


# ------------------------------------------------------------------------------------------------
async def trained_results(tb):
    res = []
    for k in range(N_BITS):
        res.append(await tb.bit_results(k))
    return res


def check_bit_against_model(model, k, r, errors, label="training"):
    """Trims within one code of the model's centre (model.centre_trim, refs.centre_trim), strobe
    within one code of the middle of the model's error-free strobe window: the longest run of
    codes 0..31 at which both slicers decide every bit of two PRBS7 periods right at the trained
    vref and trims (refs.strobe_window; the model's own centre_strobe, which may lie beyond the
    range, is recorded beside it)."""
    lag = refs.find_lag(model, k, r["vref"], r["trim_e"], r["trim_o"], r["strobe"])
    out = {"lag_mod_127": lag}
    for s, key in ((0, "trim_e"), (1, "trim_o")):
        c = refs.centre_trim(model, k, s, r["vref"], r["strobe"], lag)
        out[f"centre_{key}"] = round(c, 3)
        check(abs(r[key] - c) <= 1.0,
              f"{label}: bit {k} {key} {r[key]}, the model's centre {c:.2f}", errors)
    lo, hi, centre = refs.strobe_window(model, k, lag, r["vref"], r["trim_e"], r["trim_o"])
    out["strobe_window_model"] = [lo, hi]
    if hasattr(model, "centre_strobe"):      # the model's own, beyond the code range if need be
        try:
            out["centre_strobe_model"] = model.centre_strobe(k, r["vref"], r["trim_e"],
                                                             r["trim_o"])
        except ValueError as e:
            out["centre_strobe_model"] = str(e)
    check(abs(r["strobe"] - centre) <= 1.0,
          f"{label}: bit {k} strobe {r['strobe']}, the model's window {lo}..{hi}", errors)
    return out


def check_search(k, r, errors, label):
    """The bit trained, and its registers true to the search's own arithmetic."""
    check(r["result"] == 2 and r["reason"] == 0,
          f"{label}: bit {k} result {r['result']}, reason {r['reason']}: not trained", errors)
    if r["result"] == 2:
        for msg in refs.search_errors(r):
            errors.append(f"{label}: bit {k}: {msg}")


async def mission_errors(tb, words):
    await tb.write(CMD, 1)
    await tb.clocks(words + 2)
    n = await tb.read(MISSION_WORDS)
    errs = []
    for k in range(N_BITS):
        errs.append((await tb.read(bit_addr(k, ERR_E)), await tb.read(bit_addr(k, ERR_O))))
    return n, errs


@cocotb.test()
async def training(dut):
    """From reset to done on all 8 bits, codes against the model, then the mission."""
    errors = []
    model = make_model()
    tb = TB(dut, model)
    await tb.start()
    done = await tb.wait_done(MAX_DONE)
    st = await tb.status()
    check(st == {"step": 4, "done": 1, "error": 0, "code": 0},
          f"training: status {st}, not mission without error", errors)
    cyc = {name: await tb.read(a) for name, a in (("pwrup", CYC_PWRUP), ("zq", CYC_ZQ),
                                                 ("train", CYC_TRAIN), ("total", CYC_TOTAL))}
    check(cyc["total"] == done, f"CYC_TOTAL {cyc['total']} against {done} word clocks counted "
          "by the bench", errors)
    bits = await tb.read(BITS)
    check(bits & 0xFFFFFF == 0x00FFFF, f"BITS 0x{bits:x}: not all locked and trained", errors)
    res = await trained_results(tb)
    refs_out = []
    for k in range(N_BITS):
        dut._log.info(f"bit {k}: {res[k]}")
        check(res[k]["lock_try"] <= 3, f"training: bit {k} locked at try {res[k]['lock_try']}, "
              "not at the reset vref (tries 0..3)", errors)
        check_search(k, res[k], errors, "training")
        refs_out.append(check_bit_against_model(model, k, res[k], errors))
        dut._log.info(f"bit {k} model: {refs_out[-1]}")
    n, errs = await mission_errors(tb, MISSION_WORDS_CHECKED)
    check(n >= MISSION_WORDS_CHECKED, f"only {n} mission words counted", errors)
    for k, (e, o) in enumerate(errs):
        check(e == 0 and o == 0, f"mission: bit {k} made {e} even, {o} odd errors in {n} words",
              errors)
    u, w, un, sel = await zq_codes(tb)
    dut._log.info(f"reset to done: {done} word clocks = {done * 1.25e-3:.3f} us; steps {cyc}")
    record("training", {"word_clocks_to_done": done, "cycles": cyc, "bits": res,
                        "model": refs_out, "mission_words": n, "mission_errors": errs,
                        "zq": {"u": u, "w": w}, "boost": await tb.read(BOOST)})
    finish(dut, errors)


# ------------------------------------------------------------------------------------------------
@cocotb.test()
async def open_zq(dut):
    """An open ZQ resistor: the pull-up phase ends on its time-out, with status and error."""
    errors = []
    tb = TB(dut, make_model(open_zq=True))
    await tb.start()
    done = await tb.wait_done(PWRUP + ZQ_TO + 8)
    st = await tb.status()
    check(st == {"step": 5, "done": 1, "error": 1, "code": 0x10},
          f"open ZQ: status {st}, not halt on the pull-up time-out (code 0x10)", errors)
    check(int(dut.error_o.value) == 1 and int(dut.done_o.value) == 1,
          "open ZQ: done_o and error_o not both high", errors)
    zs = await tb.read(ZQ_STATUS)
    check((zs >> 16) & 0xF == 0b0100, f"open ZQ: ZQ_STATUS 0x{zs:x}: not the pull-up time-out",
          errors)
    u, w, un, sel = await zq_codes(tb)
    check(u == 0 and sel == 0, f"open ZQ: u = {u}, sel = {sel}: the code did not run to 0",
          errors)
    cz = await tb.read(CYC_ZQ)
    check(cz <= ZQ_TO + 2, f"open ZQ: {cz} word clocks in ZQ, time-out {ZQ_TO}", errors)
    b = await tb.read(BITS)
    check(b & 0xFFFF00 == 0, "open ZQ: training ran after a failed calibration", errors)
    dut._log.info(f"open ZQ: done after {done} word clocks, {cz} in ZQ, status {st}")
    record("open_zq", {"word_clocks_to_done": done, "zq_clocks": cz, "status": st})
    finish(dut, errors)


@cocotb.test()
async def bit_held_at_0(dut):
    """Bit 3 received as zeros: its status says no lock; the other bits train."""
    errors = []
    base = make_model()
    model = HeldBit(base, 3)
    tb = TB(dut, model)
    await tb.start()
    done = await tb.wait_done(MAX_DONE)
    st = await tb.status()
    check(st == {"step": 4, "done": 1, "error": 1, "code": (4 << 4) | (3 << 1)},
          f"held bit: status {st}, not mission with error code 0x46 (no lock, bit 3)", errors)
    res = await trained_results(tb)
    for k in range(N_BITS):
        if k == 3:
            check(res[k]["result"] == 3 and res[k]["reason"] == 4,
                  f"bit 3 status {res[k]}: not failed on no lock", errors)
            check((res[k]["vref"], res[k]["trim_e"], res[k]["trim_o"], res[k]["strobe"]) ==
                  (VREF_RESET, 0, 0, 16), "bit 3's codes not back at their reset values", errors)
        else:
            check(res[k]["result"] == 2, f"bit {k} not trained next to the held bit: {res[k]}",
                  errors)
    n, errs = await mission_errors(tb, 64)
    for k, (e, o) in enumerate(errs):
        if k != 3:
            check(e == 0 and o == 0, f"held bit: bit {k} made {e}, {o} mission errors", errors)
    record("bit_held_at_0", {"word_clocks_to_done": done, "status": st})
    finish(dut, errors)


@cocotb.test()
async def train_timeout(dut):
    """A training time-out of 300 word clocks: halt with code 0x30, every bit stopped."""
    errors = []
    tb = TB(dut, make_model())
    await tb.start()
    await tb.write(TRAIN_TIMEOUT, 300)
    done = await tb.wait_done(PWRUP + 2 * ZQ_TO + 300 + 16)
    st = await tb.status()
    check(st == {"step": 5, "done": 1, "error": 1, "code": 0x30},
          f"training time-out: status {st}, not halt with code 0x30", errors)
    ct = await tb.read(CYC_TRAIN)
    check(300 <= ct <= 302, f"training time-out: {ct} word clocks in training, time-out 300",
          errors)
    for k in range(N_BITS):
        s = await tb.read(bit_addr(k, BIT_STATUS))
        check(s & 3 == 3 and (s >> 4) & 15 == 9, f"bit {k} status 0x{s:x}: not stopped", errors)
    record("train_timeout", {"word_clocks_to_done": done, "train_clocks": ct})
    finish(dut, errors)


# ------------------------------------------------------------------------------------------------
def clean_strobes(model, k, lag, vref):
    """Strobe codes at which both slicers of bit k decide two PRBS7 periods right, trims 0."""
    return [s for s in range(32)
            if refs.slicer_errors(model, k, lag, vref, 0, 0, s) == (0, 0)]


@cocotb.test()
async def offset_bits(dut):
    """Bits 1, 2, 5 and 6 offset by +200, +150, -150 and -200 mV at the pad: every bit trains and is
    centred; bits 1 and 6 lock at vref 30 and 110 (their premise, no error-free strobe at vref 70 with
    trims 0, checked on the model), the others at whichever lock try first finds their eye (at
    +-150 mV the loop model's eye, over the channel's whole tail, can still be open at vref 70)."""
    errors = []
    offs = [OFFSET_BITS.get(k, 0.0) for k in range(N_BITS)]
    model = with_input_offsets(make_model(), offs)
    premise = {}
    for k, v_lock in OFFSET_LOCK_VREF.items():
        off = OFFSET_BITS[k]
        lag = refs.find_lag(model, k, v_lock)
        at70, at_lock = clean_strobes(model, k, lag, VREF_RESET), clean_strobes(model, k, lag, v_lock)
        premise[k] = {"offset_v": off, "clean_strobes_vref70": at70,
                      f"clean_strobes_vref{v_lock}": at_lock}
        check(not at70, f"offset: bit {k} ({off * 1e3:+.0f} mV) has error-free strobes {at70} at "
              "vref 70, trims 0: the case does not need the new lock tries", errors)
        check(bool(at_lock), f"offset: bit {k} has no error-free strobe at vref {v_lock}, trims 0",
              errors)
    dut._log.info(f"offset: the model's premise {premise}")
    tb = TB(dut, model)
    await tb.start()
    done = await tb.wait_done(MAX_DONE)
    st = await tb.status()
    check(st == {"step": 4, "done": 1, "error": 0, "code": 0},
          f"offset: status {st}, not mission without error", errors)
    bits = await tb.read(BITS)
    check(bits & 0xFFFFFF == 0x00FFFF, f"offset: BITS 0x{bits:x}: not all locked and trained",
          errors)
    res = await trained_results(tb)
    refs_out = []
    for k in range(N_BITS):
        r = res[k]
        dut._log.info(f"offset: bit {k}: {r}")
        want = {30: 1, 110: 2}.get(OFFSET_LOCK_VREF.get(k), 0)     # the tries' group: 70, 30, 110
        if k in OFFSET_LOCK_VREF or k not in OFFSET_BITS:
            check(r["lock_try"] // 4 == want,
                  f"offset: bit {k} locked at try {r['lock_try']}, not at tries {4 * want}.."
                  f"{4 * want + 3}", errors)
        check_search(k, r, errors, "offset")
        if r["result"] != 2:
            refs_out.append({})
            continue
        try:
            out = check_bit_against_model(model, k, r, errors, label="offset")
            lag = out["lag_mod_127"]
            e, o = refs.slicer_errors(model, k, lag, r["vref"], r["trim_e"], r["trim_o"],
                                      r["strobe"])
            out["errors_at_codes"] = [e, o]
            check(e == 0 and o == 0, f"offset: bit {k} makes {e} even, {o} odd errors at its "
                  f"codes", errors)
        except ValueError as exc:             # no lag or no window at the codes found
            out = {"error": str(exc)}
            errors.append(f"offset: bit {k}: {exc}")
        refs_out.append(out)
        dut._log.info(f"offset: bit {k} model: {out}")
    n, errs = await mission_errors(tb, MISSION_WORDS_CHECKED)
    check(n >= MISSION_WORDS_CHECKED, f"offset: only {n} mission words counted", errors)
    for k, (e, o) in enumerate(errs):
        check(e == 0 and o == 0, f"offset: mission: bit {k} made {e} even, {o} odd errors in {n} "
              "words", errors)
    dut._log.info(f"offset: reset to done {done} word clocks = {done * 1.25e-3:.3f} us")
    record("offset_bits", {"word_clocks_to_done": done, "offsets_v": offs, "premise":
                           {str(k): v for k, v in premise.items()}, "bits": res,
                           "model": refs_out, "mission_words": n, "mission_errors": errs,
                           "trained": sum(1 for r in res if r["result"] == 2)})
    finish(dut, errors)


# ------------------------------------------------------------------------------------------------
@cocotb.test()
async def slice_mode(dut):
    """The slices' mode pins from MODE (slice_mode's header): never driving and terminating at
    once, break before make, read back."""
    errors = []
    tb = TB(dut, make_model())
    await tb.start()
    await tb.write(CTRL, 0)                 # the sequence stopped: MODE is the bus's alone
    pins = []                               # (oe_o, odt_n_o) at every word clock's rising edge

    async def sample(n):
        for _ in range(n):
            await RisingEdge(dut.clk_i)
            pins.append((int(dut.oe_o.value), int(dut.odt_n_o.value)))

    async def set_mode(m):
        """Write MODE (taken at a rising edge), then sample 6 word clocks; returns the pins from
        the edge after the one that took the write."""
        await tb.write(m_addr, m)
        start = len(pins)
        await sample(6)
        return pins[start:]

    m_addr = MODE
    got = await tb.read(MODE)
    check(got == 0, f"MODE reset value {got}, not 0 (idle)", errors)
    await sample(1)
    check(pins[-1] == (0, 1), f"pins after reset {pins[-1]}, not idle (oe 0, odt_n 1)", errors)
    state = {0: (0, 1), 1: (1, 1), 2: (0, 0), 3: (0, 1)}
    for a in (0, 1, 2, 3):
        for b in (0, 1, 2, 3):
            if a == b:
                continue
            await set_mode(a)
            seq = await set_mode(b)
            back = await tb.read(MODE)
            check(back == (0 if b == 3 else b), f"MODE: wrote {b}, read {back}", errors)
            check(seq[-1] == state[b], f"{a} -> {b}: pins settle at {seq[-1]}, not {state[b]}",
                  errors)
            if b == 1:
                k = next((i for i, p in enumerate(seq) if p[0] == 1), None)
                check(k is not None and k <= 2, f"{a} -> 1: oe_o up {k} clocks late", errors)
            if {a, b} == {1, 2}:
                check((0, 1) in seq, f"{a} -> {b}: no clock with both off: {seq}", errors)
    await tb.write(MODE, 1)
    await tb.write(MODE, 2)                 # one clock apart: write, then read at once
    await sample(4)
    bad = [p for p in pins if p == (1, 0)]
    check(not bad, f"oe_o = 1 with odt_n_o = 0 at {len(bad)} of {len(pins)} clocks", errors)
    check(len(pins) > 60, f"only {len(pins)} clocks sampled", errors)
    finish(dut, errors)
