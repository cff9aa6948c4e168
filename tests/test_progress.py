"""Long steps say how far they are, and one knob (JOBS) sets every parallel step (issue 14, item 8)."""
import heapq
import io
import re
import sys
import threading
import time
from pathlib import Path

from ixshift.progress import Progress, jobs, pmap, run_watched

ROOT = Path(__file__).resolve().parents[1]


def test_jobs_knob(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert jobs() == 3 and jobs(5) == 5
    monkeypatch.delenv("JOBS")
    assert jobs() >= 1


def test_pmap_obeys_the_knob(monkeypatch):
    monkeypatch.setenv("JOBS", "2")
    lock, now, peak = threading.Lock(), [0], [0]

    def work(x):
        with lock:
            now[0] += 1
            peak[0] = max(peak[0], now[0])
        time.sleep(0.05)
        with lock:
            now[0] -= 1
        return x * x
    assert pmap(work, range(8), "test") == [x * x for x in range(8)]
    assert peak[0] == 2


def test_progress_lines(capsys):
    """In a log: the first step, every tenth and the last (steps well apart from 30 s)."""
    p = Progress(20, "step")
    for i in range(20):
        p.step(f"item {i}")
    err = capsys.readouterr().err.splitlines()
    assert [line.split("]")[0] for line in err] == ["[   1/20"] + [f"[{n:4d}/20" for n in range(2, 21, 2)]
    assert err[-1].startswith("[  20/20] step")
    assert all(re.search(r"\d+\.\d s, ~\s*\d+ s left", line) for line in err)
    p.thread.join(2)
    assert not p.thread.is_alive()      # the heartbeat ended with the last step


class Clock:
    def __init__(self):
        self.t = 1000.0

    def __call__(self):
        return self.t


LINE = re.compile(r"\[\s*(\d+)/(\d+)\] .*? (\d+\.\d) s, ~\s*(\d+) s left")


def parse(text: str):
    """(done, elapsed, estimate) of every line."""
    return [(int(m[1]), float(m[3]), float(m[4])) for m in map(LINE.search, text.splitlines())]


def simulate(durs, classes, workers, weights):
    """Steps started in list order on `workers` (each starts as one ends, as a pool does), on an
    injected clock; returns the printed lines' (done, elapsed, estimate) and the run's length."""
    clock, out = Clock(), io.StringIO()
    p = Progress(len(durs), "sim", classes, workers=workers, weights=weights, clock=clock, out=out,
                 heartbeat=False)
    t0, running, nxt = clock.t, [], 0
    for _ in range(workers):
        p.start(nxt, f"t{nxt}", i=nxt)
        heapq.heappush(running, (t0 + durs[nxt], nxt))
        nxt += 1
    while running:
        clock.t, j = heapq.heappop(running)
        p.step(f"t{j}", key=j)
        if nxt < len(durs):
            p.start(nxt, f"t{nxt}", i=nxt)
            heapq.heappush(running, (clock.t + durs[nxt], nxt))
            nxt += 1
    return parse(out.getvalue()), clock.t - t0


def test_estimate_by_class_within_2x():
    """100 steps longest first in 3 classes (60 s, 6 s, 0.5 s) on 4 workers, the classes listed up
    front with priors off by 2x (the short ones' weight twice theirs): after the first tenth of
    the steps, every printed estimate is within 2x of the time really left.  The old estimate
    (elapsed / done * steps left) fails that same check (up to 10x too high), so the check
    measures something."""
    n = {"long": 20, "mid": 30, "short": 50}
    cost = {"long": 60.0, "mid": 6.0, "short": 0.5}
    classes = [c for c in n for _ in range(n[c])]
    durs = [cost[c] for c in classes]
    lines, T = simulate(durs, classes, 4, {"long": 30.0, "mid": 6.0, "short": 0.5})
    checked = [(d, el, est, T - el) for d, el, est in lines if 10 <= d < 100]
    assert len(checked) >= 8 and lines[-1][0] == 100
    for d, el, est, true in checked:
        assert true / 2 <= est <= 2 * true, f"step {d} at {el} s: ~{est} s left, really {true:.1f} s"
    naive = [el / d * (100 - d) / (true or 1e-9) for d, el, _, true in checked]
    assert max(naive) > 2, naive        # the old formula: up to 28x too high here


def test_estimate_uses_each_steps_own_duration():
    """Per-class means of the steps' own durations, over the workers; an unseen class costs the
    mean of all finished steps (no weights) or its weight times the seconds per unit of weight."""
    clock = Clock()
    p = Progress(6, "x", ["a", "a", "b", "b", "c", "c"], workers=2, clock=clock, out=io.StringIO(),
                 heartbeat=False)
    p.start("k0", i=0)
    p.start("k2", i=2)
    clock.t += 10
    p.step(key="k0")            # a: 10 s
    clock.t += 2
    p.step(key="k2")            # b: 12 s
    assert p.cost("a") == 10 and p.cost("b") == 12 and p.cost("c") == 11
    # left: a 10 + b 12 + c 2 x 11 = 44 s of work on 2 workers
    assert p.left() == 22
    p.start("k1", i=1)
    clock.t += 4                # the running a has 6 s to go
    assert p.left() == (44 - 4) / 2
    w = Progress(3, "x", ["a", "b", "b"], weights={"a": 1, "b": 3}, clock=clock, out=io.StringIO(),
                 heartbeat=False)
    w.step(i=0, seconds=5)
    assert w.cost("b") == 15 and w.left() == 30
    assert Progress(3, "x", clock=clock, out=io.StringIO(), heartbeat=False).left() is None
    s = Progress(2, "x", ["a", "b"], weights={"a": 4, "b": 6}, scale=1.0, clock=clock,
                 out=io.StringIO(), heartbeat=False)
    assert s.left() == 10       # priors in seconds: known before any step
    s.step(i=0, seconds=8)      # a took twice its prior: b (8 + 10) / (4 + 10) s per unit
    assert abs(s.left() - 6 * 18 / 14) < 1e-9


def test_thread_pool_steps_timed_per_thread():
    """A step reported without start() (characterize's pool) takes the time since its own
    thread's previous step (or the start): two pool threads ending their first steps 10 s and
    15 s in took 10 s and 15 s, not 10 s and 5 s."""
    clock = Clock()
    p = Progress(4, "x", workers=2, clock=clock, out=io.StringIO(), heartbeat=False)
    go = [threading.Event(), threading.Event()]
    stepped = [threading.Event(), threading.Event()]
    end = threading.Event()

    def worker(k):              # two pool threads, both alive all along (as in a pool)
        go[k].wait(5)
        p.step(f"s{k}")
        stepped[k].set()
        end.wait(5)
    threads = [threading.Thread(target=worker, args=(k,)) for k in (0, 1)]
    for th in threads:
        th.start()
    for k, t in ((0, 10), (1, 15)):
        clock.t = 1000.0 + t
        go[k].set()
        assert stepped[k].wait(5)
    end.set()
    for th in threads:
        th.join()
    assert p.stats[None] == [25.0, 2]
    assert p.left() == 12.5     # 2 steps x 12.5 s on 2 workers


def test_heartbeat_at_61_s_not_59():
    """No step ends for 61 s: the heartbeat prints the state with what runs; for 59 s it does not."""
    clock, out = Clock(), io.StringIO()
    p = Progress(5, "char", workers=1, clock=clock, out=out, heartbeat=False, interval=60)
    p.start("d1", "ss deck 1")
    clock.t += 2
    p.step(key="d1")            # the first step prints
    p.start("d2", "ss deck 2")
    assert len(out.getvalue().splitlines()) == 1
    clock.t += 59
    assert not p.tick() and len(out.getvalue().splitlines()) == 1
    clock.t += 2                # 61 s since the last line
    assert p.tick()
    lines = out.getvalue().splitlines()
    assert len(lines) == 2 and "running: ss deck 2 (61 s)" in lines[-1]
    assert re.search(r"\[   1/5\] char\s+63\.0 s, ~\s*\d+ s left", lines[-1])
    clock.t += 59
    assert not p.tick()         # 59 s after the heartbeat's own line
    clock.t += 2
    assert p.tick() and len(out.getvalue().splitlines()) == 3
    p.close()
    clock.t += 600
    assert not p.tick()         # closed: quiet
    q = Progress(1, "one", clock=clock, out=io.StringIO(), heartbeat=False)
    q.step("only")
    clock.t += 600
    assert not q.tick()         # all done: quiet


def test_heartbeat_thread_prints_and_stops():
    """The real thread: lines while a step runs; it ends on close() (and on the last step)."""
    out = io.StringIO()
    with Progress(2, "beat", out=out, interval=0.1) as p:
        p.start("a", "slow one")
        time.sleep(0.6)
        assert "running: slow one" in out.getvalue()
        assert p.thread.is_alive()
    p.thread.join(2)
    assert not p.thread.is_alive()
    n = len(out.getvalue().splitlines())
    time.sleep(0.3)
    assert len(out.getvalue().splitlines()) == n
    q = Progress(1, "beat", out=io.StringIO(), interval=0.1)
    q.step("x")
    q.thread.join(2)
    assert not q.thread.is_alive()


def test_log_line_after_31_s_not_29():
    """interval 30 s between step lines: a step 31 s after the last line prints, 29 s does not
    (steps 2 and 3 of 100: neither the first, a tenth nor the last)."""
    clock, out = Clock(), io.StringIO()
    p = Progress(100, "log", clock=clock, out=out, heartbeat=False, every=30)
    clock.t += 1
    p.step("first")
    clock.t += 29
    p.step("second")
    assert [d for d, _, _ in parse(out.getvalue())] == [1]
    clock.t += 2                # 31 s after the first step's line
    p.step("third")
    assert [d for d, _, _ in parse(out.getvalue())] == [1, 3]
    for k in range(4, 11):      # the tenth prints however soon
        clock.t += 1
        p.step(f"s{k}")
    assert [d for d, _, _ in parse(out.getvalue())] == [1, 3, 10]


def test_run_watched_polls_while_it_runs():
    polls = []
    p = run_watched([sys.executable, "-c", "import sys, time; print('out'); print('err', file=sys.stderr); "
                     "time.sleep(0.5); sys.exit(3)"], lambda: polls.append(time.time()), period=0.1)
    assert (p.returncode, p.stdout, p.stderr) == (3, "out\n", "err\n")
    assert len(polls) >= 3


def test_run_watched_kills_its_command_when_poll_fails():
    def poll():
        raise RuntimeError("poll failed")
    t = time.time()
    try:
        run_watched([sys.executable, "-c", "import time; time.sleep(30)"], poll, period=0.1)
    except RuntimeError as e:
        assert "poll failed" in str(e)
    else:
        raise AssertionError("run_watched swallowed the error")
    assert time.time() - t < 10


def test_every_parallel_step_uses_the_knob():
    """No module sizes its own pool from the core count; the Makefile exports JOBS."""
    offenders = [str(p.relative_to(ROOT)) for p in (ROOT / "ixshift").rglob("*.py")
                 if p.name != "progress.py" and re.search(r"cpu_count|sched_getaffinity", p.read_text())]
    assert offenders == []
    assert re.search(r"^export JOBS \?=", (ROOT / "Makefile").read_text(), re.M)


def test_task_and_timed():
    """task() times one step and forgets a step that raised; timed(fn) makes each call a step."""
    clock = Clock()
    p = Progress(3, "x", clock=clock, out=io.StringIO(), heartbeat=False)

    def slow(x):
        clock.t += x
        if x < 0:
            raise ValueError(x)
        return 2 * x
    f = p.timed(slow, what=lambda x: f"item {x}", cls=lambda x: "big" if x > 5 else "small")
    assert f(8) == 16 and f(2) == 4
    assert p.stats == {"big": [8.0, 1], "small": [2.0, 1]} and p.done == 2
    try:
        with p.task("fails"):
            slow(-1)
    except ValueError:
        pass
    assert p.done == 2 and p.running == {}
