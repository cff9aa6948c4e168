#!/usr/bin/env python3
"""Ixshift up-shifter sizing study (schematic level, ngspice + IHP SG13G2 kit models).

Usage: python3 sizing.py [-j 8] [candidate ...]
Generates one deck per (candidate, corner) in decks/, runs them in parallel in runs/,
parses the .meas results and prints/writes a markdown table (results.md).
The kit reference sg13g2_LevelUp is read from the kit CDL at run time and converted
(M -> X subckt instances, sub! -> vss, tap resistor dropped) into runs/levelup_ref.sp;
it is never stored in decks/ or in our cells.
"""
import os, re, sys, shutil, subprocess, itertools, argparse
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech/ngspice/models")
CDL = os.path.join(KIT, "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl")

CORNERS = {  # name: (lib section, VDD, VDDH, temp)
    "tt": ("mos_tt", 1.2, 3.3, 27),
    "ss": ("mos_ss", 1.08, 3.0, 125),
    # extra robustness checks (not part of the brief's table): skewed and fast corners
    "sf": ("mos_sf", 1.08, 3.0, 125),
    "fs": ("mos_fs", 1.08, 3.0, 125),
    "ff": ("mos_ff", 1.32, 3.6, -40),
}
LIMITS = {"wln": 0.9, "wlp": 1.3, "whn": 1.3, "whp": 1.3}
LL, LH = 0.13, 0.45           # fixed gate lengths (um)
CLOAD = 4e-15
TSLEW = 62.5e-12              # 0-100 % ramp -> 10-90 % = 50 ps
T0, TH = 1e-9, 5e-9           # first edge, half period
TSTOP = T0 + 4 * TH

# Candidate = unit widths + counts.
#  ni  : LV inverter A->AN, parallel units (n and p)
#  buf : 1 -> second LV inverter AN->AB gates the A-side pull-down (else A directly)
#  nl  : parallel HV nmos per latch pull-down
#  kp  : series HV pmos per cross-coupled pull-up stack
#  non/nop : parallel HV nmos / HV pmos in the output inverter
#  nl1/nl2 : parallel HV nmos pulling N1 (gate A) / N2 (gate AN)
#  nan : HV nmos X->VSS gated by AN (split-gate output pull-down); non=0 makes the
#        output stage "HV pmos gated by N1 + HV nmos gated by AN"
CANDIDATES = {
    # split-gate output stage (pull-up from latch node N1, pull-down from LV node AN)
    "C1": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=2, nl2=2, kp=1, non=0, nan=2, nop=1),
    "C2": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=3, nl2=2, kp=1, non=0, nan=2, nop=1),
    "C3": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=4, nl2=2, kp=1, non=0, nan=2, nop=1),
    "C2i2": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=2, buf=0, nl=0, nl1=3, nl2=2, kp=1, non=0, nan=2, nop=1),
    # output-balance variants of C3
    "V1": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=3, nl2=2, kp=1, non=0, nan=3, nop=2),
    "V2": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=4, nl2=2, kp=1, non=0, nan=2, nop=2),
    "V3": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=3, nl2=2, kp=1, non=0, nan=3, nop=1),
    "V4": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=2, buf=0, nl=0, nl1=4, nl2=2, kp=1, non=0, nan=2, nop=1),
    "V5": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=2, buf=0, nl=0, nl1=3, nl2=2, kp=1, non=0, nan=3, nop=2),
    "V6": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.4, ni=2, buf=0, nl=0, nl1=4, nl2=2, kp=1, non=0, nan=2, nop=2),
    # drive-2 sketch of V5: output units doubled, LV inverter grown for the extra AN load
    "D2": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=3, buf=0, nl=0, nl1=4, nl2=2, kp=1, non=0, nan=6, nop=4),
    # plain HV output inverter on N1 (the brief's literal topology), best of the sweep
    "R1": dict(wln=0.9, wlp=1.3, whn=1.3, whp=0.3, ni=1, buf=0, nl=0, nl1=3, nl2=4, kp=1, non=1, nan=0, nop=1),
    # stacked-pull-up variant (first guess, kept for comparison)
    "R2": dict(wln=0.9, wlp=1.3, whn=1.3, whp=1.0, ni=1, buf=0, nl=3, kp=2, non=1, nop=2),
}


def check(c):
    for k, lim in LIMITS.items():
        assert 0.15 <= c[k] <= lim + 1e-9, (k, c[k])
    c.setdefault("nl1", c["nl"]); c.setdefault("nl2", c["nl"])
    c.setdefault("nan", 0)
    hvn = c["nl1"] + c["nl2"] + c["non"] + c["nan"]
    hvp = 2 * c["kp"] + c["nop"]
    lv = c["ni"] * (2 if c["buf"] else 1)
    return dict(hvn=hvn, hvp=hvp, lvn=lv, lvp=lv, cols=max(hvn, hvp, lv))


def cell(c):
    """Return subckt text 'ixshift_cand A X VDD VDDH VSS' and device list."""
    L = []
    def dev(kind, d, g, s, b, w):
        L.append(f"X{len(L)+1} {d} {g} {s} {b} sg13_{kind} w={w}u l={LL if kind.startswith('lv') else LH}u")
    for _ in range(c["ni"]):
        dev("lv_nmos", "AN", "A", "VSS", "VSS", c["wln"])
        dev("lv_pmos", "AN", "A", "VDD", "VDD", c["wlp"])
    ga = "A"
    if c["buf"]:
        ga = "AB"
        for _ in range(c["ni"]):
            dev("lv_nmos", "AB", "AN", "VSS", "VSS", c["wln"])
            dev("lv_pmos", "AB", "AN", "VDD", "VDD", c["wlp"])
    for _ in range(c["nl1"]):
        dev("hv_nmos", "N1", ga, "VSS", "VSS", c["whn"])     # N1 low when A high
    for _ in range(c["nl2"]):
        dev("hv_nmos", "N2", "AN", "VSS", "VSS", c["whn"])   # N2 low when A low
    for side, (out, gate) in enumerate((("N1", "N2"), ("N2", "N1"))):
        prev = "VDDH"
        for i in range(c["kp"]):
            nxt = out if i == c["kp"] - 1 else f"S{side+1}_{i+1}"
            dev("hv_pmos", nxt, gate, prev, "VDDH", c["whp"])
            prev = nxt
    for _ in range(c["non"]):
        dev("hv_nmos", "X", "N1", "VSS", "VSS", c["whn"])
    for _ in range(c.get("nan", 0)):   # split-gate assist: X pull-down gated by AN (LV level)
        dev("hv_nmos", "X", "AN", "VSS", "VSS", c["whn"])
    for _ in range(c["nop"]):
        dev("hv_pmos", "X", "N1", "VDDH", "VDDH", c["whp"])
    return ".subckt ixshift_cand A X VDD VDDH VSS\n" + "\n".join(L) + "\n.ends\n", L


def levelup_ref(path):
    txt = open(CDL).read()
    m = re.search(r"^\.SUBCKT sg13g2_LevelUp .*?^\.ENDS", txt, re.M | re.S | re.I)
    out = []
    for ln in m.group(0).splitlines():
        if ln.startswith("XR0") or ln.startswith("*"):
            continue
        if ln.startswith("M"):
            ln = "X" + ln[1:]
            ln = ln.replace("sub!", "vss").replace(" m=1", "").replace(" ng=1", "")
            ln = re.sub(r"(\d)\.?(\d*)n\b", lambda q: q.group(0), ln)
        out.append(ln)
    open(path, "w").write("* converted at run time from " + CDL + " (sg13g2_LevelUp)\n"
                          + "\n".join(out) + "\n")


def deck(name, corner, inst):
    lib, vdd, vddh, temp = CORNERS[corner]
    t1, t2 = T0 + 2 * TH, T0 + 3 * TH     # measured LH edge, HL edge (2nd cycle)
    return f"""* Ixshift sizing bench: {name} @ {corner}
.lib {MODELS}/cornerMOSlv.lib {lib}
.lib {MODELS}/cornerMOShv.lib {lib}
.include {name}.inc
.temp {temp}
.param vdd={vdd} vddh={vddh}
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVSS VSS 0 0
VA A 0 PULSE(0 {vdd} {T0} {TSLEW} {TSLEW} {TH-TSLEW} {2*TH})
{inst}
CL X VSS {CLOAD}
.option method=gear
.tran 2p {TSTOP}
.meas tran tplh TRIG v(A) VAL={vdd/2} RISE=2 TARG v(X) VAL={vddh/2} RISE=2
.meas tran tphl TRIG v(A) VAL={vdd/2} FALL=2 TARG v(X) VAL={vddh/2} FALL=2
.meas tran qvddh INTEG i(VVDDH) FROM={t1-0.2e-9} TO={t1-0.2e-9+2*TH}
.meas tran qvdd INTEG i(VVDD) FROM={t1-0.2e-9} TO={t1-0.2e-9+2*TH}
.meas tran trx TRIG v(X) VAL={0.2*vddh} RISE=2 TARG v(X) VAL={0.8*vddh} RISE=2
.meas tran tfx TRIG v(X) VAL={0.8*vddh} FALL=2 TARG v(X) VAL={0.2*vddh} FALL=2
.meas tran x_hi FIND v(X) AT={t2-0.1e-9}
.meas tran x_lo FIND v(X) AT={TSTOP-0.1e-9}
.end
"""


def opdeck(name, corner, inst, a_val, nodesets):
    lib, vdd, vddh, temp = CORNERS[corner]
    va = vdd if a_val else 0
    ns = " ".join(f"v({n})={vddh if v else 0}" for n, v in nodesets.items())
    return f"""* Ixshift static current: {name} @ {corner}, A={a_val}
.lib {MODELS}/cornerMOSlv.lib {lib}
.lib {MODELS}/cornerMOShv.lib {lib}
.include {name}.inc
.temp {temp}
VVDD VDD 0 {vdd}
VVDDH VDDH 0 {vddh}
VVSS VSS 0 0
VA A 0 {va}
{inst}
CL X VSS {CLOAD}
.nodeset {ns} v(X)={vddh if a_val else 0}
.op
.print op v(X) i(VVDDH) i(VVDD)
.end
"""


def run_op(d, fname, env):
    p = subprocess.run(["ngspice", "-b", fname], cwd=d, env=env, capture_output=True, text=True, timeout=120)
    open(os.path.join(d, fname + ".log"), "w").write(p.stdout + p.stderr)
    r = {"vvddh#branch": None, "vvdd#branch": None, "x": None}
    m = re.search(r"^0\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", p.stdout, re.M)
    if m:
        r["x"], r["vvddh#branch"], r["vvdd#branch"] = map(float, m.groups())
    return r


def run_one(args):
    name, corner, inst, rdir = args
    d = os.path.join(rdir, f"{name}_{corner}")
    os.makedirs(d, exist_ok=True)
    # the kit's .spiceinit and one thread per run (ngspice reads num_threads, not OMP_NUM_THREADS)
    with open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")) as f, open(os.path.join(d, ".spiceinit"), "w") as g:
        g.write(f.read() + "\nset num_threads=1\n")
    shutil.copy(os.path.join(HERE, "decks", f"{name}_{corner}.sp"), d)
    shutil.copy(os.path.join(rdir, f"{name}.inc"), d)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", f"{name}_{corner}.sp"], cwd=d, env=env,
                       capture_output=True, text=True, timeout=600)
    open(os.path.join(d, "log.txt"), "w").write(p.stdout + p.stderr)
    res = {}
    for a_val in (1, 0):
        fn = f"{name}_{corner}_op{a_val}.sp"
        shutil.copy(os.path.join(HERE, "decks", fn), d)
        r = run_op(d, fn, env)
        res[f"ih_{'hi' if a_val else 'lo'}"] = r["vvddh#branch"]
        res[f"il_{'hi' if a_val else 'lo'}"] = r["vvdd#branch"]
        res[f"xop{a_val}"] = r["x"]
    for k in ("tplh", "tphl", "qvddh", "qvdd", "x_hi", "x_lo", "trx", "tfx"):
        m = re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
        res[k] = float(m.group(1)) if m else None
    return name, corner, res


def sweep():
    i = 0
    for whp, kp, nl, non, nop in itertools.product((0.3, 0.5, 0.8, 1.3), (1, 2, 3), (2, 3),
                                                   (1, 2), (1, 2, 3)):
        if 2 * nl + non > 8 or 2 * kp + nop > 8:
            continue
        if kp == 1 and whp > 0.5:
            continue
        i += 1
        CANDIDATES[f"S{i:03d}"] = dict(wln=0.9, wlp=1.3, whn=1.3, whp=whp, ni=1, buf=0,
                                       nl=nl, kp=kp, non=non, nop=nop)


def sweep2():
    i = 0
    for whp, nl1, nl2, non, nop in itertools.product((0.15, 0.3), (2, 3, 4), (2, 3, 4), (1, 2), (1, 2, 3, 4)):
        if nl1 + nl2 + non > 8:
            continue
        i += 1
        CANDIDATES[f"T{i:03d}"] = dict(wln=0.9, wlp=1.3, whn=1.3, whp=whp, ni=1, buf=0,
                                       nl=0, nl1=nl1, nl2=nl2, kp=1, non=non, nop=nop)


def sweep3():
    i = 0
    for whp, nl1, nl2, non, nan, nop in itertools.product((0.3, 0.5), (2, 3, 4), (2, 3), (0, 1), (1, 2), (1, 2, 3)):
        if nl1 + nl2 + non + nan > 8:
            continue
        i += 1
        CANDIDATES[f"U{i:03d}"] = dict(wln=0.9, wlp=1.3, whn=1.3, whp=whp, ni=1, buf=0,
                                       nl=0, nl1=nl1, nl2=nl2, kp=1, non=non, nan=nan, nop=nop)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("-c", default="tt,ss", help="corners")
    ap.add_argument("--sweep", action="store_true", help="add generated sweep candidates")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args()
    corners = a.c.split(",")
    if a.sweep:
        sweep(); sweep2(); sweep3()
    names = a.names or (["LevelUp"] + list(CANDIDATES))
    ddir, rdir = os.path.join(HERE, "decks"), os.path.join(HERE, "runs")
    os.makedirs(ddir, exist_ok=True); os.makedirs(rdir, exist_ok=True)
    jobs, info = [], {}
    for n in names:
        if n == "LevelUp":
            levelup_ref(os.path.join(rdir, "LevelUp.inc"))
            inst = "Xdut A VDDH X VDD VSS sg13g2_LevelUp"
            ns = {1: {"xdut.net4": 0, "xdut.net3": 1}, 0: {"xdut.net4": 1, "xdut.net3": 0}}
        else:
            c = CANDIDATES[n]; info[n] = check(c)
            txt, _ = cell(c)
            open(os.path.join(ddir, f"{n}.inc"), "w").write(f"* candidate {n}: {c}\n" + txt)
            shutil.copy(os.path.join(ddir, f"{n}.inc"), rdir)
            inst = "Xdut A X VDD VDDH VSS ixshift_cand"
            ns = {1: {"xdut.N1": 0, "xdut.N2": 1}, 0: {"xdut.N1": 1, "xdut.N2": 0}}
        for corner in corners:
            open(os.path.join(ddir, f"{n}_{corner}.sp"), "w").write(deck(n, corner, inst))
            for a_val in (1, 0):
                open(os.path.join(ddir, f"{n}_{corner}_op{a_val}.sp"), "w").write(
                    opdeck(n, corner, inst, a_val, ns[a_val]))
            jobs.append((n, corner, inst, rdir))
    with ThreadPoolExecutor(a.j) as ex:
        results = list(ex.map(run_one, jobs))
    rows = ["| cand | corner | tpLH ps | tpHL ps | tr/tf X 20-80 ps | Q(VDDH)/cyc fC | Q(VDD)/cyc fC | I(VDDH) A=1 | I(VDDH) A=0 | I(VDD) A=1 | I(VDD) A=0 | X ok | HVn/HVp/LVn/LVp |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    fmt = lambda v, s, p=0: "FAIL" if v is None else f"{v*s:.{p}f}"
    cur = lambda v: "FAIL" if v is None else f"{-v:.2e}"
    for n, corner, r in results:
        _, vdd, vddh, _ = CORNERS[corner]
        ok = (r["x_hi"] is not None and r["x_lo"] is not None and r["x_hi"] > 0.9 * vddh
              and r["x_lo"] < 0.1 * vddh and r["tplh"] is not None and r["tphl"] is not None
              and r["xop1"] is not None and r["xop1"] > 0.9 * vddh
              and r["xop0"] is not None and r["xop0"] < 0.1 * vddh)
        cnt = "kit" if n == "LevelUp" else "{hvn}/{hvp}/{lvn}/{lvp}".format(**info[n])
        rows.append(f"| {n} | {corner} | {fmt(r['tplh'],1e12)} | {fmt(r['tphl'],1e12)} | "
                    f"{fmt(r['trx'],1e12)}/{fmt(r['tfx'],1e12)} | {fmt(r['qvddh'] and -r['qvddh'],1e15,1)} | {fmt(r['qvdd'] and -r['qvdd'],1e15,1)} | "
                    f"{cur(r['ih_hi'])} | {cur(r['ih_lo'])} | {cur(r['il_hi'])} | {cur(r['il_lo'])} | "
                    f"{'yes' if ok else 'NO'} | {cnt} |")
    out = "\n".join(rows)
    print(out)
    open(os.path.join(HERE, "results.md"), "w").write(out + "\n")


if __name__ == "__main__":
    main()
