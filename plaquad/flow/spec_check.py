"""The gate: hold every row of the one spec table (spec/spec.csv) against its sign-off bench.

Each row names ONE sign-off bench (`bench`: the most complete circuit that measures it - the
whole macro, the extracted view where one exists) and optional supporting benches (`support`).
Per row and corner the gate takes the sign-off bench's value only; supporting figures are shown
beside it, never instead. A row/corner is
  PASS   the sign-off value meets the limit, from enough Monte Carlo runs (`min_runs`), and was
         measured on the circuit that is in the tree now (digest, plaquad/flow/provenance.py);
  OPEN   not met or not measured, and listed on the one open list (spec/open_items.csv, id
         `row:<id>` or `row:<id>@<corner>`);
  FAIL   anything else: over the limit, no sign-off value, a non-converged value, too few runs,
         a stale value, or an open item that is in fact met (the list must stay true).
NOT-YET-MEASURED is never PASS: a row without a sign-off value is OPEN if listed, else FAIL.
A gate that cannot read its inputs fails (exit 2, the message names the file and what is wrong):
a missing, empty or truncated spec table, results file or open list, a results header without
id/corner/value, a row with fields missing. A value that is empty, NaN or not a number is
FAIL(no result) with the reason; an unknown digest (provenance could not read the circuit) is
FAIL(stale), also when the row carries the same unknown digest.

Results: CSV rows `id,corner,value,bench[,runs[,digest]]`. Benches write them into
build/results/*.csv; the campaign stamps each with the digest of its device under test and
merges them into the committed summary reports/results.csv, which this gate reads by default.

    python -m plaquad.flow.spec_check                     gate the committed summary (exit 0/1, 2 = bad table)
    python -m plaquad.flow.spec_check --report R --readme README.md   also write the tables
    python -m plaquad.flow.spec_check open                print the open list (first line OPEN ITEMS: N)
    python -m plaquad.flow.spec_check release             refuse (exit 1) while the open list holds a row
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COLUMNS = ["id", "quantity", "unit", "sense", "brief_limit", "limit", "revision", "corners", "bench",
           "support", "min_runs", "release"]
OPEN_COLUMNS = ["id", "what", "release", "since", "why"]
UNITS = {"ns", "mV", "V", "nA", "count", "ratio", "mm2", "fC"}
SUMMARY = ROOT / "reports/results.csv"
OPEN_LIST = ROOT / "spec/open_items.csv"
README_BEGIN = "<!-- gate:begin (written by `make spec` from reports/results.csv; do not edit) -->"
README_END = "<!-- gate:end -->"


class SpecError(Exception):
    pass


def read_csv(path: Path, what: str) -> tuple[list[str], list[tuple[int, dict]]]:
    """(header, [(line, row)]) of a CSV the gate reads; SpecError naming the file when it is
    missing, empty, unreadable or has a row whose field count differs from the header's."""
    try:
        with open(path, newline="") as fh:
            text = fh.read()
        rd = csv.DictReader(io.StringIO(text, newline=""))
        rows = [(rd.line_num, r) for r in rd]
        head = rd.fieldnames
    except FileNotFoundError:
        raise SpecError(f"{path}: {what} missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise SpecError(f"{path}: {what} unreadable ({type(e).__name__}: {e})") from None
    if not head:
        raise SpecError(f"{path}: {what} empty (no header line)")
    if not text.endswith("\n"):       # every writer ends its last line: a cut file does not
        raise SpecError(f"{path}: {what} truncated (its last line has no end)")
    for n, r in rows:
        if None in r or any(v is None for v in r.values()):
            got = sum(v is not None for k, v in r.items() if k is not None) + len(r.get(None) or [])
            raise SpecError(f"{path}:{n}: {what} row has {got} fields, the header {len(head)} (truncated or garbled)")
    return list(head), rows


def _limits(text: str, where: str) -> dict:
    out = {}
    for part in text.split(";"):
        if not part.strip():
            continue
        if ":" not in part:
            raise SpecError(f"{where}: limit '{part}' is not corner:value")
        k, v = part.split(":", 1)
        try:
            out[k.strip()] = float(v)
        except ValueError:
            raise SpecError(f"{where}: limit value '{v}' is not a number") from None
        if not math.isfinite(out[k.strip()]):
            raise SpecError(f"{where}: limit value '{v}' is not a finite number")
    return out


def load_spec(path: Path = ROOT / "spec/spec.csv") -> list[dict]:
    rows = []
    head, body = read_csv(path, "spec table")
    if head != COLUMNS:
        raise SpecError(f"{path}:1: header {head} != {COLUMNS}")
    if not body:
        raise SpecError(f"{path}: spec table has no row")
    for n, r in body:
        where = f"{path}:{n}"
        if r["unit"] not in UNITS:
            raise SpecError(f"{where}: unknown unit '{r['unit']}'")
        if r["sense"] not in ("max", "min"):
            raise SpecError(f"{where}: sense must be max or min")
        r["brief"] = _limits(r["brief_limit"], where)
        r["lim"] = _limits(r["limit"], where)
        if not r["lim"]:
            raise SpecError(f"{where}: no limit")
        if r["lim"] != r["brief"] and not r["revision"].strip():
            raise SpecError(f"{where}: limit differs from the brief without a written revision reason")
        if not r["bench"].strip():
            raise SpecError(f"{where}: no sign-off bench")
        r["corner_list"] = [c for c in r["corners"].split(";") if c]
        r["support_list"] = [b for b in r["support"].split(";") if b]
        try:
            r["runs_needed"] = int(r["min_runs"]) if r["min_runs"].strip() else 0
        except ValueError:
            raise SpecError(f"{where}: min_runs '{r['min_runs']}' is not an integer") from None
        rows.append(r)
    ids = [r["id"] for r in rows]
    if len(set(ids)) != len(ids):
        raise SpecError(f"{path}: duplicate row id")
    return rows


def _num(x) -> float:
    try:
        return float(x)
    except (TypeError, ValueError):
        return math.nan


def _value_problem(x: str) -> str:
    """Why a results value is not a measurement ('' when it is one)."""
    x = (x or "").strip()
    if not x:
        return "no value (not measured or not converged)"
    if math.isnan(_num(x)):
        return "value is NaN" if x.lower() in ("nan", "+nan", "-nan") else f"value '{x}' is not a number"
    return ""


RESULT_COLUMNS = ("id", "corner", "value")


def load_rows(paths) -> list[dict]:
    """Results rows from CSV files or folders of them: dicts id, corner, value, bench, runs,
    digest and `problem` (why the value is no measurement, '' when it is one). A missing file or
    folder, an empty or truncated file or a header without id/corner/value is a SpecError."""
    files = []
    for p in ([paths] if isinstance(paths, (str, Path)) else paths):
        p = Path(p)
        if p.is_dir():
            files += sorted(p.glob("*.csv"))
        elif p.exists():
            files.append(p)
        else:
            raise SpecError(f"{p}: results file missing")
    out = []
    for f in files:
        head, body = read_csv(f, "results file")
        lack = [c for c in RESULT_COLUMNS if c not in head]
        if lack:
            raise SpecError(f"{f}:1: results header {head} lacks column(s) {', '.join(lack)}")
        for n, r in body:
            runs, why = _num(r.get("runs")), _value_problem(r["value"])
            out.append(dict(id=r["id"], corner=r["corner"], value=_num(r["value"]),
                            bench=r.get("bench") or f.stem,
                            runs=None if math.isnan(runs) else int(runs),
                            digest=(r.get("digest") or "").strip(),
                            problem=f"{f.name}:{n}: {why}" if why else ""))
    return out


def load_results(folder: Path) -> dict:
    """{(id, corner): [(value, bench), ...]} - the plain form the bench tests use with check()."""
    res = {}
    for r in load_rows(folder):
        res.setdefault((r["id"], r["corner"]), []).append((r["value"], r["bench"]))
    return res


def pick(d: dict, corner: str):
    return d.get(corner, d.get("all", d.get("layout")))


def check(spec: list[dict], results: dict, finished: set[str] = frozenset()) -> tuple[list[dict], bool]:
    """Limit check of given values (any bench), for bench tests: is this value inside the row's
    limit? The sign-off gate is gate(); this does not know which bench signs a row off."""
    table, ok = [], True
    for r in spec:
        for c in r["corner_list"]:
            lim, brief = pick(r["lim"], c), pick(r["brief"], c)
            got = results.get((r["id"], c))
            if isinstance(got, tuple):      # a single (value, bench) measurement
                got = [got]
            for val, bench in (got or []):
                if math.isnan(val):
                    status, margin = "FAIL(no result)", math.nan
                else:
                    margin = (lim - val) if r["sense"] == "max" else (val - lim)
                    status = "PASS" if margin >= 0 else "FAIL"
                ok &= status == "PASS"
                table.append(dict(id=r["id"], corner=c, unit=r["unit"], measured=val, limit=lim,
                                  brief=brief, margin=margin, status=status, release=r["release"],
                                  bench=bench))
    return table, ok


# ---- the one open list ---------------------------------------------------------------------
def load_open(path: Path = OPEN_LIST) -> list[dict]:
    head, body = read_csv(path, "open list")
    if head != OPEN_COLUMNS:
        raise SpecError(f"{path}:1: header {head} != {OPEN_COLUMNS}")
    items = [it for _, it in body]
    for n, it in body:
        if any(not (it[c] or "").strip() for c in OPEN_COLUMNS):
            raise SpecError(f"{path}:{n}: every field of an open item must be filled")
    ids = [it["id"] for it in items]
    if len(set(ids)) != len(ids):
        raise SpecError(f"{path}: duplicate open item id")
    return items


def render_open(items: list[dict]) -> str:
    out = [f"OPEN ITEMS: {len(items)}"]
    for it in items:
        out.append(f"  [{it['release']}] {it['id']}: {it['what']} (since {it['since']}) - {it['why']}")
    return "\n".join(out)


# ---- the gate ------------------------------------------------------------------------------
def _limit_status(r: dict, c: str, val: float) -> tuple[float, str]:
    lim = pick(r["lim"], c)
    if math.isnan(val):
        return math.nan, "FAIL(no result)"
    margin = (lim - val) if r["sense"] == "max" else (val - lim)
    return margin, "PASS" if margin >= 0 else "FAIL"


def gate(spec: list[dict], rows: list[dict], open_items: list[dict], digest=None) -> tuple[list[dict], bool]:
    """digest: bench -> current digest of its device under test (None: provenance not checked,
    for results tables made up by the tests, which carry none)."""
    open_ids = {it["id"] for it in open_items}
    known = {r["id"] for r in spec}
    table, ok = [], True
    for it in open_items:       # an open item naming a row that does not exist is a typo, not an item
        m = re.match(r"row:([^@]+)", it["id"])
        if m and m.group(1) not in known:
            raise SpecError(f"open item {it['id']} names no row of spec.csv")
    cur = {}
    for r in spec:
        row_entries = []
        for c in r["corner_list"]:
            mine = [x for x in rows if x["id"] == r["id"] and x["corner"] == c]
            sign = [x for x in mine if x["bench"] == r["bench"]]
            supp = [x for x in mine if x["bench"] != r["bench"] and x["bench"] in r["support_list"]]
            listed = f"row:{r['id']}" in open_ids or f"row:{r['id']}@{c}" in open_ids
            val, margin, note = math.nan, math.nan, ""
            if not sign:
                status = "NOT-MEASURED"
            else:
                x = sign[-1]
                val = x["value"]
                margin, status = _limit_status(r, c, val)
                if math.isnan(val):
                    note = x.get("problem") or "no value"
                if status == "PASS" and r["runs_needed"] and (x["runs"] or 0) < r["runs_needed"]:
                    status, note = "FAIL(runs)", f"{x['runs'] or 0} of {r['runs_needed']} MC runs"
                if status == "PASS" and digest is not None:
                    from plaquad.flow.provenance import stale_reason
                    now = cur.setdefault(x["bench"], digest(x["bench"]))
                    why = stale_reason(x["digest"], now)      # an unknown digest never matches
                    if why:
                        status, note = "FAIL(stale)", why
            if status != "PASS":
                if listed:
                    status = "OPEN" if status == "NOT-MEASURED" else f"OPEN({status})"
                elif status == "NOT-MEASURED":
                    status = "FAIL(no sign-off value)"
            e = dict(id=r["id"], corner=c, unit=r["unit"], measured=val, limit=pick(r["lim"], c),
                     brief=pick(r["brief"], c) if r["brief"] else math.nan, margin=margin,
                     status=status, release=r["release"], bench=r["bench"], note=note,
                     support=[(s["bench"], s["value"]) for s in supp])
            row_entries.append(e)
        # an open item on a row that now passes everywhere it covers must be closed
        for key in [f"row:{r['id']}"] + [f"row:{r['id']}@{c}" for c in r["corner_list"]]:
            if key not in open_ids:
                continue
            covered = [e for e in row_entries if key == f"row:{r['id']}" or key.endswith("@" + e["corner"])]
            if covered and all(e["status"] == "PASS" for e in covered):
                for e in covered:
                    e["status"], e["note"] = "FAIL(open item met)", f"{key} is met: close it on spec/open_items.csv"
        for e in row_entries:
            ok &= not e["status"].startswith("FAIL")
        table += row_entries
    return table, ok


def fmt(x) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return f"{x:.4g}"


def render(table: list[dict]) -> str:
    lines = ["| row | corner | sign-off bench | measured | limit | brief | margin | unit | status | supporting (bench = value) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for t in table:
        sup = "; ".join(f"{b} = {fmt(v)}" for b, v in t.get("support", [])) or "-"
        st = t["status"] + (f" ({t['note']})" if t.get("note") else "")
        lines.append(f"| {t['id']} | {t['corner']} | {t['bench']} | {fmt(t['measured'])} | {fmt(t['limit'])} | "
                     f"{fmt(t['brief'])} | {fmt(t['margin'])} | {t['unit']} | {st} | {sup} |")
    return "\n".join(lines)


def readme_block(table: list[dict], items: list[dict], ok: bool) -> str:
    n_pass = sum(t["status"] == "PASS" for t in table)
    n_open = sum(t["status"].startswith("OPEN") for t in table)
    head = [README_BEGIN, "",
            f"Gate: **{'PASS' if ok else 'FAIL'}** - {n_pass} of {len(table)} row/corner entries signed off, "
            f"{n_open} open; {len(items)} items on the open list (spec/open_items.csv). Limits beside the "
            "specification's own figure (column brief; '-': the specification gives none); every value is the sign-off bench's, supporting "
            "benches beside it.", "", render(table), "", "Open list:", "", "```", render_open(items), "```",
            "", README_END]
    return "\n".join(head)


def write_readme(readme: Path, block: str) -> None:
    text = readme.read_text()
    if README_BEGIN not in text or README_END not in text:
        raise SpecError(f"{readme}: gate markers missing")
    pre, rest = text.split(README_BEGIN, 1)
    post = rest.split(README_END, 1)[1]
    readme.write_text(pre + block + post)


def readme_section(readme: Path) -> str:
    text = readme.read_text()
    return README_BEGIN + text.split(README_BEGIN, 1)[1].split(README_END, 1)[0] + README_END


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", nargs="?", default="gate", choices=["gate", "open", "release"])
    ap.add_argument("--spec", type=Path, default=ROOT / "spec/spec.csv")
    ap.add_argument("--results", type=Path, action="append",
                    help="results CSV file or folder (repeatable); default reports/results.csv")
    ap.add_argument("--open-list", type=Path, default=OPEN_LIST)
    ap.add_argument("--no-provenance", action="store_true",
                    help="do not check digests (results tables made up by the tests carry none)")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--readme", type=Path)
    a = ap.parse_args(argv)
    try:
        items = load_open(a.open_list)
        if a.cmd == "open":
            print(render_open(items))
            return 0
        if a.cmd == "release":
            print(render_open(items))
            if items:
                print(f"RELEASE REFUSED: the open list holds {len(items)} items")
                return 1
        spec = load_spec(a.spec)
        dig = None
        if not a.no_provenance:
            from plaquad.flow.provenance import digest as dig
        table, ok = gate(spec, load_rows(a.results or [SUMMARY]), items, dig)
    except SpecError as e:
        print(f"SPEC CHECK CANNOT RUN: {e}", file=sys.stderr)
        if a.cmd == "release":
            print(f"RELEASE REFUSED: the gate cannot run ({e})")
        return 2
    text = render(table)
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text("# Spec check (sign-off gate)\n\nWritten by `make spec` from reports/results.csv "
                            "(plaquad/flow/spec_check.py); statuses are defined in its docstring.\n\n" + text
                            + "\n\n```\n" + render_open(items) + "\n```\n")
    if a.readme:
        write_readme(a.readme, readme_block(table, items, ok))
    print("SPEC CHECK:", "PASS" if ok else "FAIL", f"(open items: {len(items)})")
    if a.cmd == "release" and not ok:
        print("RELEASE REFUSED: the gate fails")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
