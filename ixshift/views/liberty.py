"""Liberty writer: one file per corner (lib/ixshift_<corner>.lib, corner names of
ixshift/corners.py, e.g. lib/ixshift_ss_125C_1v08_3v00.lib) from the characterization data
(build/char/<corner>.json, written by ixshift/sim/characterize.py).  It only formats data; every
number comes from a simulation.  The output is a pure function of the JSON, so a rebuild from
the same data gives the same bytes, and a cell's group depends on that cell's data alone (table
templates are named by their axes), so a rebuild of some cells can be compared group by group.

  python -m ixshift.views.liberty [--out build] [--lib-dir lib] [--corners all|ci|typ,...]
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from ..corners import CORNERS, NOMINAL
from ..sim.cellinfo import LOADS, SLEWS
from ..sim.spice import sig

LIB_NAME = "ixshift"
# level shifters and their direction (Liberty level_shifter_type)
SHIFT_TYPE = {"up-shift": "LH", "enable-gated-up-shift": "LH", "down-shift": "HL"}
# cells with an isolation enable: the clamps and the enable-gated shifter.  OpenROAD 26Q2's
# matcher reads isolation_cell_enable_pin / isolation_cell_data_pin (its binary holds no
# level_shifter_enable_pin string at all: ../shared/notes/toolchain.md, "UPF in OpenROAD")
ISOLATING = ("isolate-to-0", "isolate-to-1", "enable-gated-up-shift")
# the supply range a shifter's input and output are characterized over (slow .. fast)
RANGES = {p: (min(CORNERS[c][i] for c in CORNERS), max(CORNERS[c][i] for c in CORNERS))
          for p, i in (("VDD", 1), ("VDDH", 2))}


def lib_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{LIB_NAME}_{corner}.lib"


def num(x) -> str:
    return f"{x:.4g}"


def qlist(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


class W:
    def __init__(self):
        self.lines: list[str] = []
        self.ind = 0

    def __call__(self, s: str):
        self.lines.append("  " * self.ind + s)

    def open(self, s: str):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def attr(self, k, v):
        self(f"{k} : {v};")

    def table(self, name, tmpl, arc, values, index=("slews", "loads")):
        self.open(f"{name} ({tmpl})")
        self(f"index_1 ({qlist(arc[index[0]])});")
        self(f"index_2 ({qlist(arc[index[1]])});")
        rows = [qlist(r) for r in values]
        self("values ( \\")
        for i, r in enumerate(rows):
            self("  " + r + (", \\" if i < len(rows) - 1 else " \\"))
        self(");")
        self.close()


def when(state: dict) -> str:
    """Pins in name order: the JSON the files are written from sorts its keys, and the data a
    characterization returns in memory (the sample test's) must give the same text."""
    return " & ".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def _slew_name(slews) -> str:
    """The supply whose input slews these are (ixshift/sim/cellinfo.py SLEWS), or of a subset."""
    for sup, axis in SLEWS.items():
        if tuple(slews) == tuple(axis):
            return sup
        if set(slews) <= set(axis):
            return sup + "_" + "".join(str(axis.index(x)) for x in slews)
    raise ValueError(f"input slews {slews} are on no axis of SLEWS")


def _load_name(loads) -> str:
    """The output supply and strength whose loads these are (LOADS x the cell's strength, a whole
    number for the library's cells: VDDHx2; a cell on request may have another: VDDHx2p5)."""
    for sup, axis in LOADS.items():
        drive = sig(loads[0] / axis[0], 4)
        if drive >= 1 and all(abs(x - a * drive) <= 1e-9 + 1e-3 * x for x, a in zip(loads, axis)):
            return f"{sup}x" + f"{drive:g}".replace(".", "p")
    raise ValueError(f"loads {loads} are on no axis of LOADS")


def templates(cells) -> dict:
    """Table templates named by their axes (input supply, output supply and drive)."""
    keys = sorted({(tuple(a["slews"]), tuple(a["loads"])) for c in cells for a in c["arcs"]})
    return {k: f"tmpl_{_slew_name(k[0])}_{_load_name(k[1])}" for k in keys}


def con_templates(cells) -> dict:
    """setup/hold tables: constrained pin (D) transition x related pin (CLK) transition."""
    keys = sorted({(tuple(t["d_slews"]), tuple(t["clk_slews"])) for c in cells for t in c.get("constraints", [])})
    return {k: f"ctmpl_{_slew_name(k[0])}_{_slew_name(k[1])}" for k in keys}


def liberty(data: dict, name: str | None = None) -> str:
    """The Liberty text of one corner's data; `name`: the library group's name (default
    ixshift_<corner>; a cell on request writes its own, ixshift/deliver.py)."""
    corner, v, temp = data["corner"], data["voltages"], data["temperature"]
    th = data["thresholds"]
    cells = sorted(data["cells"], key=lambda c: c["name"])
    tm = templates(cells)
    w = W()
    w(f"/* Ixshift standard cells for IHP SG13G2, corner {corner}: {data['section']}, "
      f"VDD {num(v['VDD'])} V, VDDH {num(v['VDDH'])} V, {num(temp)} C.")
    w("   Characterized with ngspice on Magic-extracted netlists (C with coupling) by")
    w("   ixshift/sim/characterize.py; written by ixshift/views/liberty.py.")
    for sup in ("VDD", "VDDH"):
        pd = data.get("predriver", {}).get(sup)
        if pd:
            w(f"   Input edges on {sup}: the edge of {pd['source']}, time-scaled to each input slew.")
    w("   A cell that connects one supply only was simulated at the other's nominal value")
    w(f"   ({', '.join(f'{k} {num(x)} V' for k, x in NOMINAL.items())}): it does not use it. */")
    if data.get("not_characterized"):
        w(f"/* not characterized yet, so not in this file: {', '.join(data['not_characterized'])} */")
    w.open(f"library ({name or f'{LIB_NAME}_{corner}'})")
    for k, val in (("delay_model", "table_lookup"), ("technology (cmos)", None),
                   ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("current_unit", '"1uA"'),
                   ("pulling_resistance_unit", '"1kohm"'), ("leakage_power_unit", '"1nW"')):
        w(f"{k};" if val is None else f"{k} : {val};")
    w("capacitive_load_unit (1, pf);")
    w.attr("nom_process", 1)
    w.attr("nom_voltage", num(v["VDD"]))
    w.attr("nom_temperature", num(temp))
    w.open(f"operating_conditions ({corner})")
    w.attr("process", 1)
    w.attr("voltage", num(v["VDD"]))
    w.attr("temperature", num(temp))
    w.close()
    w.attr("default_operating_conditions", corner)
    for e in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{e}", num(th["delay_pct"]))
        w.attr(f"output_threshold_pct_{e}", num(th["delay_pct"]))
        w.attr(f"slew_lower_threshold_pct_{e}", num(th["slew_lower_pct"]))
        w.attr(f"slew_upper_threshold_pct_{e}", num(th["slew_upper_pct"]))
    w.attr("slew_derate_from_library", 1)
    w.attr("default_cell_leakage_power", 0)
    w.attr("default_fanout_load", 1)
    w.attr("default_inout_pin_cap", 0)
    w.attr("default_input_pin_cap", 0)
    w.attr("default_output_pin_cap", 0)
    w.attr("default_leakage_power_density", 0)
    for p in ("VDD", "VDDH", "VSS"):
        w(f"voltage_map ({p}, {num(v[p])});")
    for (s, l), name in sorted(tm.items(), key=lambda x: x[1]):
        for kind in ("lu_table_template", "power_lut_template"):
            w.open(f"{kind} ({name if kind == 'lu_table_template' else 'p' + name})")
            w.attr("variable_1", "input_transition_time" if kind == "power_lut_template" else "input_net_transition")
            w.attr("variable_2", "total_output_net_capacitance")
            w(f"index_1 ({qlist(s)});")
            w(f"index_2 ({qlist(l)});")
            w.close()
    ctm = con_templates(cells)
    for (d, k), name in sorted(ctm.items(), key=lambda x: x[1]):
        w.open(f"lu_table_template ({name})")
        w.attr("variable_1", "constrained_pin_transition")
        w.attr("variable_2", "related_pin_transition")
        w(f"index_1 ({qlist(d)});")
        w(f"index_2 ({qlist(k)});")
        w.close()
    for c in cells:
        cell(w, c, tm, v, ctm)
    w.close()
    return "\n".join(w.lines) + "\n"


PG_TYPE = {"VSS": "primary_ground", "SUB": "pwell"}


def cell(w: W, c: dict, tm: dict, v: dict, ctm: dict | None = None):
    f = c["function"]
    w.open(f"cell ({c['name']})")
    w.attr("area", num(c["area"]))
    if c["kind"] in ("WELLTAP", "SPACER") or f == "decap":
        w.attr("dont_touch", "true")
        w.attr("dont_use", "true")
    if f in ISOLATING:
        w.attr("is_isolation_cell", "true")
    if f in SHIFT_TYPE:
        w.attr("is_level_shifter", "true")
        w.attr("level_shifter_type", SHIFT_TYPE[f])
        ins = {c["pins"][p]["supply"] for p in c["inputs"] if p != "SLEEP"}
        outs = {c["pins"][p]["supply"] for p in c["outputs"]}
        (si,), (so,) = ins, outs
        w(f"input_voltage_range ({num(RANGES[si][0])}, {num(RANGES[si][1])});")
        w(f"output_voltage_range ({num(RANGES[so][0])}, {num(RANGES[so][1])});")
    leak = c["leakage"]
    w.attr("cell_leakage_power", num(sum(x["power"] for x in leak) / len(leak)))
    if c["inputs"]:
        for x in leak:
            w.open("leakage_power ()")
            w.attr("when", f'"{when(x["state"])}"')
            w.attr("value", num(x["power"]))
            w.close()
    if "ff" in c:
        w.open("ff (IQ, IQN)")
        w.attr("next_state", f'"{c["ff"]["next_state"]}"')
        w.attr("clocked_on", f'"{c["ff"]["clocked_on"]}"')
        w.close()
    for p in c["pg"]:
        w.open(f"pg_pin ({p})")
        # a guard ring's SUB biases the substrate (the p-well) at VSS's voltage: pg_type pwell,
        # a pin the router reaches (the block ties it to VSS, ixshift/cells/ring.py)
        w.attr("voltage_name", "VSS" if p == "SUB" else p)
        w.attr("pg_type", PG_TYPE.get(p, "primary_power"))
        if p == "SUB":
            w.attr("physical_connection", "routing_pin")
        w.close()
    for p in c["inputs"]:
        pin = c["pins"][p]
        w.open(f"pin ({p})")
        w.attr("direction", "input")
        w.attr("related_power_pin", pin["supply"])
        w.attr("related_ground_pin", "VSS")
        if pin["cap_rise"] is not None:
            w.attr("capacitance", num((pin["cap_rise"] + pin["cap_fall"]) / 2))
            w.attr("rise_capacitance", num(pin["cap_rise"]))
            w.attr("fall_capacitance", num(pin["cap_fall"]))
            w.attr("max_transition", num(pin["max_transition"]))
        if f in ISOLATING:
            w.attr("isolation_cell_enable_pin" if p == "SLEEP" else "isolation_cell_data_pin", "true")
        if f in SHIFT_TYPE:
            if p == "SLEEP":
                w.attr("level_shifter_enable_pin", "true")
            else:
                w.attr("level_shifter_data_pin", "true")
            w.attr("input_signal_level", pin["supply"])
        if "ff" in c and p == c["ff"]["clocked_on"]:
            w.attr("clock", "true")
        for kind in ("setup", "hold"):
            tabs = {t["edge"]: t for t in c.get("constraints", []) if t["kind"] == kind}
            if p != c.get("ff", {}).get("next_state") or not tabs:
                continue
            w.open("timing ()")
            w.attr("related_pin", f'"{c["ff"]["clocked_on"]}"')
            w.attr("timing_type", f"{kind}_rising")
            for e in ("rise", "fall"):
                t = tabs[e]
                w.table(f"{e}_constraint", ctm[(tuple(t["d_slews"]), tuple(t["clk_slews"]))], t, t["values"],
                        index=("d_slews", "clk_slews"))
            w.close()
        w.close()
    for o in c["outputs"]:
        pin = c["pins"][o]
        w.open(f"pin ({o})")
        w.attr("direction", "output")
        w.attr("function", f'"{pin["function"]}"')
        w.attr("related_power_pin", pin["supply"])
        w.attr("related_ground_pin", "VSS")
        w.attr("power_down_function", f'"!{pin["supply"]} + VSS"')
        if pin["max_capacitance"] is not None:
            w.attr("max_capacitance", num(pin["max_capacitance"]))
        for a in (a for a in c["arcs"] if a["out"] == o):
            t = tm[(tuple(a["slews"]), tuple(a["loads"]))]
            w.open("timing ()")
            w.attr("related_pin", f'"{a["pin"]}"')
            if a.get("timing_type", "combinational") == "combinational":
                w.attr("timing_sense", a["unate"])
            w.attr("timing_type", a.get("timing_type", "combinational"))
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                w.table(k, t, a, a[k])
            w.close()
        for a in (a for a in c["arcs"] if a["out"] == o):
            t = "p" + tm[(tuple(a["slews"]), tuple(a["loads"]))]
            for pg, tables in sorted(a["power"].items()):
                w.open("internal_power ()")
                w.attr("related_pin", f'"{a["pin"]}"')
                w.attr("related_pg_pin", pg)
                w.table("rise_power", t, a, tables["rise"])
                w.table("fall_power", t, a, tables["fall"])
                w.close()
        w.close()
    w.close()


def write_libs(out: Path, lib_dir: Path, corners) -> list[Path]:
    paths = []
    for corner in corners:
        data = json.loads((Path(out) / "char" / f"{corner}.json").read_text())
        p = lib_path(lib_dir, corner)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(liberty(data))
        paths.append(p)
    return paths


def main(argv=None) -> int:
    from ..cmdline import corner_list, parser
    ap = parser("ixshift.views.liberty", __doc__, lib=None, corners="all")
    ap.add_argument("--lib-dir", default="lib")
    a = ap.parse_args(argv)
    for p in write_libs(Path(a.out), Path(a.lib_dir), corner_list(a)):
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------- a small reader (tests, Verilog)
class Group:
    def __init__(self, name: str, args: list[str]):
        self.name, self.args = name, args
        self.attrs: dict[str, str] = {}
        self.complex: dict[str, list[str]] = {}
        self.groups: list[Group] = []

    def find(self, name: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.name == name and (arg is None or g.args[:1] == [arg])]

    def one(self, name: str, arg: str | None = None) -> "Group":
        (g,) = self.find(name, arg)
        return g


def parse(text: str) -> Group:
    """Enough of Liberty for the files this module writes: groups, simple and complex
    attributes, quoted strings, comments and line continuations.  A file cut short (a group not
    closed) or with a stray '}' is an error, not the part that was read."""
    import re
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tok = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    root = Group("<root>", [])
    stack = [root]
    i = 0
    while i < len(tok):
        t = tok[i]
        if t == "}":
            if len(stack) == 1:
                raise ValueError(f"liberty parse: a '}}' that closes no group, near token {i}")
            stack.pop()
            i += 1
            continue
        if tok[i + 1] == ":":
            j = tok.index(";", i)
            stack[-1].attrs[t] = " ".join(tok[i + 2:j]).strip('"')
            i = j + 1
            continue
        if tok[i + 1] == "(":
            j = tok.index(")", i)
            args = [a.strip('"') for a in tok[i + 2:j] if a != ","]
            if tok[j + 1] == "{":
                g = Group(t, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 2
            else:
                stack[-1].complex[t] = args
                i = j + 2 if tok[j + 1] == ";" else j + 1
            continue
        raise ValueError(f"liberty parse: unexpected {t!r} near token {i}")
    if len(stack) != 1 or len(root.groups) != 1:
        # a file cut short: its groups are not closed (or there is none, or more than one library)
        raise ValueError(f"liberty parse: {len(stack) - 1} group(s) not closed, {len(root.groups)} top group(s)")
    return root.groups[0]


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace('"', "").split(",") if x.strip()]


def bilinear(xs, ys, table, x, y) -> float:
    """A table's value at (x, y): bilinear between the grid points around it, linear beyond the
    outer ones (as OpenSTA reads NLDM tables)."""
    i = max([0] + [k for k in range(len(xs) - 1) if xs[k] <= x])
    j = max([0] + [k for k in range(len(ys) - 1) if ys[k] <= y])
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * table[i][j] + tx * (1 - ty) * table[i + 1][j]
            + (1 - tx) * ty * table[i][j + 1] + tx * ty * table[i + 1][j + 1])


def template(lib: Group, table: Group) -> Group | None:
    """The lu_table_template or power_lut_template a table names (its first argument)."""
    return next((g for g in lib.groups if g.name in ("lu_table_template", "power_lut_template")
                 and g.args[:1] == table.args[:1]), None)


def function_value(expr: str, vals: dict[str, int]) -> int:
    """A Liberty function (! and ' for not, & * and space for and, | + for or, parentheses, 0/1)."""
    import re
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+()]", expr)
    out, prev_operand = [], False
    for t in toks:
        starts = t == "(" or t == "!" or re.fullmatch(r"[A-Za-z_]\w*|[01]", t)
        if prev_operand and starts:
            out.append(" and ")                     # juxtaposition is and
        if t == "'":
            out[-1] = f"(not {out[-1]})"
            prev_operand = True
            continue
        out.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or "}.get(
            t, t if t in "()01" else f"v[{t!r}]"))
        prev_operand = t not in "!&*|+("
    return int(bool(eval("".join(out), {"__builtins__": {}}, {"v": vals})))


def lookup(timing: Group, kind: str, slew: float, load: float) -> float:
    """A timing group's table `kind` (cell_rise, ...) at input slew (ns) and load (pF)."""
    g = timing.one(kind)
    xs, ys = floats(g.complex["index_1"][0]), floats(g.complex["index_2"][0])
    return bilinear(xs, ys, [floats(r) for r in g.complex["values"]], slew, load)


def cell_groups(text: str) -> dict[str, str]:
    """The text of each cell group and each template group of a file this module wrote, by name
    (`cell (x)`, `lu_table_template (t)`, `power_lut_template (t)`)."""
    import re
    out, cur, name = {}, None, None
    for ln in text.splitlines():
        m = re.match(r"^  (cell|lu_table_template|power_lut_template) \((\S+)\) \{$", ln)
        if m:
            name, cur = f"{m.group(1)} {m.group(2)}", [ln]
            continue
        if cur is not None:
            cur.append(ln)
            if ln == "  }":
                out[name] = "\n".join(cur)
                cur = None
    return out
