"""Parallel steps: one knob for how many jobs (JOBS, default the cores this process may use) and
progress lines (done / total, elapsed, estimate of what is left) for every long step."""
from __future__ import annotations

import itertools
import os
import subprocess
import sys
import threading
import time
import weakref
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager


def jobs(n: int | None = None) -> int:
    """n if given, else $JOBS (the Makefile's knob), else the cores this process may use."""
    if n:
        return n
    env = os.environ.get("JOBS", "").strip()
    if env:
        return max(1, int(env))
    return cores()


def cores() -> int:
    """The cores this process may use (taskset included): the default of JOBS, and what a run
    time is recorded against."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


class Progress:
    """`[done/total] label elapsed s, ~left s left  what` lines for a long step of `total` parts.

    On a terminal one updating line.  In a log (not a tty): a line for the first step, every
    tenth, the last, and any step that ends `every` s (30) or more after the last line; and a
    heartbeat thread prints the state (with what is running, when known) whenever nothing was
    printed for `interval` s (60) while steps remain, so a log gets a line at least once a minute
    even while one step takes ten.  Every line is flushed.

    The estimate does not take every step to cost the same.  Each step has a class (any hashable
    key): `classes` lists them up front, one per item (a list or a dict by item), and a step names
    its item (`i=`) or its class (`cls=`).  A step not done yet is expected to cost the mean
    measured duration of the finished steps of its class; for a class none finished yet, its
    prior weight (`weights`: a dict or a function of the class, default 1) times the measured
    seconds per unit of weight of all finished steps (so with no weights: the mean of all
    finished steps).  Before any step finished there is no estimate ("?"), unless `scale` gives
    the seconds per unit of weight to assume (1.0: the weights are seconds); the priors then also
    count as one whole run measured (seconds per unit of weight = (seconds of the finished steps
    + scale x all prior weight) / (their weight + all prior weight)), so that a few short steps
    slowed by a passing load do not scale the long ones as much.  What is left = the
    sum over the steps not done, less what the running ones already ran, divided by `workers`;
    never less than the longest expected rest of one step (running or waiting).

    A step's own duration is measured: between `start(key)` and `step(..., key=key)` (or the
    context manager `task()`, or `timed(fn)`), else `seconds=` when the caller measured it, else
    the time since the previous step reported by the same thread (right for a thread pool whose
    workers report their own steps; from one collecting thread it is the gap between results,
    which with workers=1 gives the old elapsed / done rate).

    `clock` and `out` (default sys.stderr) may be injected; `heartbeat=False` starts no thread
    (tests call `tick()`, what the thread calls).  A context manager: close() on exit."""

    def __init__(self, total: int, label: str, classes=None, *, workers: int = 1, weights=None,
                 scale: float | None = None, clock=time.monotonic, out=None, interval: float = 60.0,
                 every: float = 30.0, heartbeat: bool = True):
        self.total, self.label, self.workers = total, label, max(1, int(workers))
        self.clock, self._out, self.interval, self.every = clock, out, interval, every
        self.classes = classes
        self.weights, self.scale = weights, scale
        self.done = 0
        self.lock = threading.Lock()
        self.t = clock()
        self.last = self.t                  # when the last line was printed
        self.left_by_class = Counter(classes.values() if isinstance(classes, dict) else classes) \
            if classes is not None else None
        self.prior_w = sum(k * self.weight(c) for c, k in self.left_by_class.items()) \
            if self.left_by_class else 0.0
        self.stats: dict = {}               # class -> [seconds, count]
        self.sum_s = 0.0                    # all finished steps: seconds
        self.cls_s = self.sum_w = 0.0        # finished steps of a class: seconds, prior weight
        self.running: dict = {}             # key -> (start, what, class)
        self.marks: dict = {}               # thread id -> its previous step's end
        self._keys = itertools.count()
        self.closed = False
        self.tty = bool(getattr(self.out, "isatty", lambda: False)())
        self._stop = threading.Event()
        self.thread = None
        if heartbeat and total > 0:
            self.thread = threading.Thread(target=_beat, args=(weakref.ref(self), self._stop,
                                                               max(0.05, min(1.0, interval / 10))),
                                           daemon=True, name=f"progress {label}")
            self.thread.start()

    @property
    def out(self):
        return self._out if self._out is not None else sys.stderr

    # ------------------------------------------------------------------ the caller's side
    def class_of(self, i=None, cls=None):
        if cls is None and i is not None and self.classes is not None:
            try:
                cls = self.classes[i]
            except (KeyError, IndexError, TypeError):
                cls = None
        return cls

    def start(self, key=None, what: str = "", cls=None, i=None, at: float | None = None):
        """A step begins (what it is, for the heartbeat's "running:"; `at`: when, on this clock,
        if it began before it was seen); returns its key."""
        with self.lock:
            if key is None:
                key = i if i is not None else ("step", next(self._keys))
            self.running[key] = (self.clock() if at is None else at, what, self.class_of(i, cls))
            return key

    def step(self, what: str = "", cls=None, i=None, key=None, seconds: float | None = None):
        """A step is done: its class from `cls`, or classes[i], or the one given to start()."""
        with self.lock:
            now = self.clock()
            tid = threading.get_ident()
            if key is None and i is not None and i in self.running:
                key = i
            began = self.running.pop(key, None) if key is not None else None
            if began is not None and cls is None and i is None:
                cls = began[2]
            cls = self.class_of(i, cls)
            if seconds is None:
                seconds = now - (began[0] if began is not None else self.marks.get(tid, self.t))
            self.marks[tid] = now
            self.done += 1
            st = self.stats.setdefault(cls, [0.0, 0])
            st[0] += seconds
            st[1] += 1
            self.sum_s += seconds
            if cls is not None:         # what a unit of prior weight takes, from classed steps
                self.cls_s += seconds
                self.sum_w += self.weight(cls)
            if self.left_by_class is not None and self.left_by_class.get(cls, 0) > 0:
                self.left_by_class[cls] -= 1
            last = self.done >= self.total
            if self.tty or last or self.done == 1 or self.done % max(1, self.total // 10) == 0 \
                    or now - self.last >= self.every:
                self._print(self.line(now, what), now)
            if last:
                self._stop.set()

    @contextmanager
    def task(self, what: str = "", cls=None, i=None):
        """with prog.task(what, cls): ...  -- one step, timed; not counted if it raised."""
        key = self.start(None, what, cls, i)
        try:
            yield key
        except BaseException:
            with self.lock:
                self.running.pop(key, None)
            raise
        self.step(what, cls, i, key=key)

    def timed(self, fn, what=str, cls=None):
        """fn wrapped: each call is one timed step (`what(x)`, `cls(x)` from its argument)."""
        def run(x):
            with self.task(what(x), cls(x) if cls else None):
                return fn(x)
        return run

    def close(self):
        """Stop the heartbeat (a terminal line is ended)."""
        with self.lock:
            if self.closed:
                return
            self.closed = True
            self._stop.set()
            if self.tty and 0 < self.done < self.total:
                print(file=self.out, flush=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    # ------------------------------------------------------------------ the estimate
    def weight(self, cls) -> float:
        w = self.weights
        if w is None or cls is None:
            return 1.0
        v = w(cls) if callable(w) else w.get(cls, 1.0) if isinstance(w, dict) else 1.0
        return float(v) if v and v > 0 else 1.0

    def cost(self, cls) -> float | None:
        """Expected seconds of one step of class `cls` (None: no estimate yet).  Class None (no
        class given): the mean of all finished steps."""
        st = self.stats.get(cls)
        if st and st[1]:
            return st[0] / st[1]
        if cls is None:
            return self.sum_s / self.done if self.done else \
                self._mean_weight() * self.scale if self.scale is not None else None
        secs, w = self.cls_s, self.sum_w
        if self.scale is not None:          # the priors count as one whole run measured
            secs, w = secs + self.scale * self.prior_w, w + self.prior_w
            if w <= 0:
                return self.weight(cls) * self.scale
        if w > 0:
            return self.weight(cls) * secs / w
        if self.done:
            return self.weight(cls) * self.sum_s / self.done / self._mean_weight()
        return None

    def _mean_weight(self) -> float:
        if not self.left_by_class:
            return 1.0
        n = sum(self.left_by_class.values())
        return sum(k * self.weight(c) for c, k in self.left_by_class.items()) / n if n else 1.0

    def left(self, now: float | None = None) -> float | None:
        """Estimated seconds until the last step is done (None: no estimate yet)."""
        now = self.clock() if now is None else now
        if self.done >= self.total:
            return 0.0
        if not self.done and self.scale is None:
            return None
        if self.left_by_class is not None:
            work = sum(k * self.cost(c) for c, k in self.left_by_class.items() if k > 0)
            n_known = sum(self.left_by_class.values())
        else:
            work, n_known = 0.0, 0
        n_other = max(0, self.total - self.done - n_known)   # steps of no listed class
        if n_other:
            work += n_other * self.cost(None)
        longest = 0.0                       # no step is shared among workers
        waiting = Counter(self.left_by_class) if self.left_by_class is not None else Counter()
        for t0, _, cls in self.running.values():
            c, ran = self.cost(cls), now - t0
            work -= min(ran, c)
            longest = max(longest, c - ran)
            waiting[cls] -= 1
        longest = max([longest] + [self.cost(c) for c, k in waiting.items() if k > 0])
        return max(work / self.workers, longest, 0.0)

    def line(self, now: float, what: str = "") -> str:
        el = now - self.t
        left = self.left(now)
        est = f"~{left:5.0f} s left" if left is not None else "~    ? s left"
        return f"[{self.done:4d}/{self.total}] {self.label} {el:6.1f} s, {est}  {what}".rstrip()

    def _print(self, msg: str, now: float):
        self.last = now
        if self.tty:
            print("\r" + msg[:120].ljust(120), end="" if self.done < self.total else "\n",
                  file=self.out, flush=True)
        else:
            print(msg, file=self.out, flush=True)

    def show(self, what: str = ""):
        """Print the state line now (a long step's first and last word)."""
        with self.lock:
            now = self.clock()
            if self.tty:
                print("\r" + self.line(now, what)[:120].ljust(120), file=self.out, flush=True)
                self.last = now
            else:
                self._print(self.line(now, what), now)

    # ------------------------------------------------------------------ the heartbeat
    def running_text(self, now: float) -> str:
        if not self.running:
            return ""
        items = sorted(self.running.values(), key=lambda r: r[0])
        shown = [f"{w or 'a step'} ({now - t0:.0f} s)" for t0, w, _ in items[:3]]
        more = f" +{len(items) - 3} more" if len(items) > 3 else ""
        return "running: " + ", ".join(shown) + more

    def tick(self) -> bool:
        """Print the state line if nothing was printed for `interval` s while steps remain;
        the heartbeat thread calls this, tests may call it directly.  True if it printed."""
        with self.lock:
            if self.closed or self.done >= self.total:
                return False
            now = self.clock()
            if now - self.last < self.interval:
                return False
            self._print(self.line(now, self.running_text(now)), now)
            return True


def _beat(ref, stop: threading.Event, period: float):
    """The heartbeat thread: tick() until the last step, close(), or the Progress is gone."""
    while not stop.wait(period):
        p = ref()
        if p is None:
            return
        p.tick()
        del p


def run_watched(cmd: list, poll, period: float = 1.0) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, capture_output=True, text=True), calling poll() every `period` s while
    cmd runs and once after it ended (to report what its output files tell as it goes).  If
    poll() raises, cmd is killed."""
    p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    got: dict = {}
    readers = [threading.Thread(target=lambda k, f: got.__setitem__(k, f.read()), args=(k, f), daemon=True)
               for k, f in (("out", p.stdout), ("err", p.stderr))]
    for r in readers:
        r.start()
    try:
        while True:
            try:
                p.wait(timeout=period)
                break
            except subprocess.TimeoutExpired:
                poll()
        for r in readers:
            r.join()
        poll()
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
        for r in readers:
            r.join(10)
        if not any(r.is_alive() for r in readers):
            p.stdout.close()
            p.stderr.close()
    return subprocess.CompletedProcess(cmd, p.returncode, got.get("out", ""), got.get("err", ""))


def pmap(fn, items: list, label: str, n: int | None = None, what=str, cls=None) -> list:
    """fn over items on jobs(n) threads (each item's work is an external process), in order,
    with progress lines; `cls(item)`: the item's class for the estimate (see Progress)."""
    items = list(items)
    workers = jobs(n)
    classes = [cls(x) for x in items] if cls else None
    with Progress(len(items), f"{label} on {workers} jobs", classes, workers=workers) as prog:
        def one(ix):
            i, x = ix
            with prog.task(what(x), i=i):
                return fn(x)
        with ThreadPoolExecutor(workers) as ex:
            return list(ex.map(one, enumerate(items)))
