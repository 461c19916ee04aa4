"""ngspice's own progress while a transient runs, read from its output and shown as one line.

In control mode (a deck with a .control block, run with `ngspice -b`), ngspice writes the
transient's current time to its standard output about every 0.25 CPU seconds as a record
" Reference value :  1.23450e-09" ended by a carriage return (not a newline), unless the variable
norefvalue is set (the project's and signoff's .spiceinit set it; once set, it cannot be unset
from the deck, so a run that wants the records needs a .spiceinit without it).

Split: splits ngspice's output stream into records at \\r or \\n, passes every other record
through with its line ending and turns the progress records into times (s).
reference_value: the time of one progress record; None for any other record; raises
    ProgressError for a record that names the reference value but does not hold one number.
ProgressLine: shows "label: ngspice at 12.345 of 26.920 ns (45.9 %)" on a stream: on a terminal
    one line rewritten in place (\\r) at most every `tty_every_s` seconds; elsewhere (a log, as
    under signoff) a plain line at most every `log_every_s` seconds (5 minutes), or none.
run: runs a command, copies its output (without the progress records) to a log file, and feeds
    the records to a ProgressLine; returns the exit code.
"""
from __future__ import annotations

import codecs
import os
import re
import subprocess
import sys
import time

_REF = re.compile(r"^\s*Reference value\s*:\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_MENTION = re.compile(r"Reference value", re.IGNORECASE)


class ProgressError(ValueError):
    """A progress record that could not be read."""


def reference_value(record):
    """The time (s) in one progress record; None if the record is not a progress record."""
    if not _MENTION.search(record):
        return None
    m = _REF.match(record)
    if not m:
        raise ProgressError(f"garbled ngspice progress record: {record!r}")
    return float(m.group(1))


class Split:
    """Splits a text stream, fed in pieces of any size, into records at \\r or \\n.

    feed(text) returns a list of (kind, value): ("time", seconds) for a progress record, or
    ("text", record + "\\n") for anything else (a record ended by \\r gets a \\n, so that a log
    holds lines). Empty records (a bare \\r, or the \\n of a \\r\\n) are dropped. close() returns
    the same for the unended remainder (as it is, with no ending added).
    """

    def __init__(self):
        self._buf = ""
        self._after_cr = False

    def _record(self, rec, end):
        after_cr, self._after_cr = self._after_cr, end == "\r"
        t = reference_value(rec)
        if t is not None:
            return ("time", t)
        if rec == "" and (end == "\r" or after_cr):
            return None           # the \n of a \r\n, or a bare \r
        return ("text", rec + "\n")

    def feed(self, text):
        parts = re.split(r"([\r\n])", self._buf + text)
        self._buf = parts.pop()            # the unended remainder
        out = []
        for rec, end in zip(parts[0::2], parts[1::2]):
            r = self._record(rec, end)
            if r is not None:
                out.append(r)
        return out

    def close(self):
        rec, self._buf = self._buf, ""
        if rec == "":
            return []
        t = reference_value(rec)
        return [("time", t)] if t is not None else [("text", rec)]


class ProgressLine:
    """One progress line of simulated time against the stop time, throttled by wall time."""

    def __init__(self, label, t_stop, stream=None, tty=None, tty_every_s=0.5, log_every_s=300.0,
                 clock=time.monotonic):
        if not t_stop > 0:
            raise ProgressError(f"the stop time must be positive, got {t_stop!r}")
        self.label, self.t_stop = label, float(t_stop)
        self.stream = sys.stderr if stream is None else stream
        self.tty = self.stream.isatty() if tty is None else tty
        self.every = tty_every_s if self.tty else log_every_s
        self.clock = clock
        self._last = None
        self._shown = False
        self.t = None

    def text(self, t):
        return (f"{self.label}: ngspice at {t * 1e9:.3f} of {self.t_stop * 1e9:.3f} ns "
                f"({100.0 * t / self.t_stop:.1f} %)")

    def update(self, t):
        self.t = t
        now = self.clock()
        if self._last is not None and now - self._last < self.every:
            return
        self._last = now
        if self.tty:
            self.stream.write("\r" + self.text(t) + "\x1b[K")
            self._shown = True
        else:
            self.stream.write(self.text(t) + "\n")
        self.stream.flush()

    def finish(self):
        """Ends the rewritten line on a terminal (nothing elsewhere)."""
        if self.tty and self._shown:
            self.stream.write("\n")
            self.stream.flush()
            self._shown = False


def run(cmd, cwd, env, log_path, progress):
    """Run cmd (stdout and stderr together), write its output less the progress records to
    log_path, feed the progress records to `progress` (a ProgressLine, or None); exit code."""
    split = Split()
    with open(log_path, "w") as log:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT)
        dec = codecs.getincrementaldecoder("utf-8")(errors="replace")
        try:
            def take(items):
                for kind, value in items:
                    if kind == "time":
                        if progress is not None:
                            progress.update(value)
                    else:
                        log.write(value)
            while True:
                chunk = os.read(p.stdout.fileno(), 65536)
                if not chunk:
                    break
                take(split.feed(dec.decode(chunk)))
            take(split.feed(dec.decode(b"", final=True)))
            take(split.close())
        finally:
            if p.poll() is None:
                p.kill()
            rc = p.wait()
            p.stdout.close()
            if progress is not None:
                progress.finish()
    return rc
