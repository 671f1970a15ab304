"""Row-decoder layout checks beyond `make drc|lvs|pex BLOCK=rowdec`.

  abut     the rowdec placed left of the array the way the top level places it (its right edge on
           the array's left edge x = -2.0, same y origin): Magic drc(full) and the kit's KLayout
           deck on the pair, and every WL<r> port of the rowdec on the same extracted net as the
           array's WL<r> port (a net check from the hierarchical extraction, not a label match).
  pex_timing  tb_rowdec on the schematic and on the extracted (C only) rowdec, per corner.

    python -m plaquad.layout.rowdec_layout abut|pex_timing
"""
from __future__ import annotations

import math
import re
import sys
import time
from pathlib import Path

from plaquad.flow import layout_flow as lf

NAME = "rowdec"
ARRAY_LEFT = -2.0      # array x of its WL pins' outer end (blocks/array/README.md)


def rowdec_width() -> float:
    x1, _, x2, _ = lf.mag_bbox(lf.mag_path(NAME))
    return x2 - x1


def _instance_nodes(spice: str, inst: str) -> list[str]:
    txt = re.sub(r"\n\+", " ", spice)
    m = re.search(rf"^X{re.escape(inst)}\s+(.*)$", txt, re.M | re.I)
    if not m:
        raise RuntimeError(f"no instance {inst} in the extracted netlist")
    return m.group(1).split()[:-1]


def abut(out: Path | None = None, drc: bool = True) -> dict:
    """Place rowdec and array as the top level will, check both DRC decks on the pair (unless
    drc is False) and that WL<r> of both are one net."""
    out = out or lf.out_dir(NAME, "abut")
    top = "rowdec_array"
    xr = ARRAY_LEFT - rowdec_width()
    script = (f"cellname create {top}\nload {top}\n"
              "box 0 0 0 0\ngetcell array child 0 0 parent 0 0\nidentify xarr\n"
              f"getcell {NAME} child 0 0 parent {xr:.3f}um 0um\nidentify xrd\n"
              f"select top cell\nsave {top}\n"
              f"extract all\next2spice lvs\next2spice -o {top}.spice\n")
    lf.run_magic(script, out, "abut")
    sp = (out / f"{top}.spice").read_text()
    rd_pins = lf.subckt_pins(out / f"{top}.spice", NAME)
    ar_pins = lf.subckt_pins(out / f"{top}.spice", "array")
    rd = dict(zip(rd_pins, _instance_nodes(sp, "xrd")))
    ar = dict(zip(ar_pins, _instance_nodes(sp, "xarr")))
    joined = [r for r in range(16) if rd[f"WL{r}"] == ar[f"WL{r}"]]
    res = {"wl_joined": joined, "wl_ok": len(joined) == 16}
    if drc:
        d = lf.drc(top, mag=out / f"{top}.mag", out=out)
        res["drc"] = {k: v["count"] for k, v in d["magic"].items()} | \
                     {f"klayout_{k}": v["count"] for k, v in d["klayout"].items()}
        res["drc_pass"] = d["pass"]
    res["pass"] = res["wl_ok"] and res.get("drc_pass", True)
    return res


# ------------------------------------------------------------------ extracted vs schematic
def pex_c() -> Path:
    """Flattened extraction with every coupling and ground capacitance (cthresh 0) but no wire R,
    as .subckt rowdec (same pins and order as the schematic: checked).  Used for the timing
    comparison because the R+C netlist of `make pex BLOCK=rowdec` carries negative capacitances
    (Magic extresist: -32 fF on the PB3 line, 29 in all, on PB1..PB3) and ngspice crawls on it
    (> 30 min for a deck the schematic runs in 1 min); the decoder's wires are short (the longest,
    WLEN, 59 um of 0.30 um metal2, ~24 ohm), so their R is not what sets its delay."""
    out = lf.out_dir(NAME, "pexc")
    sp = out / f"{NAME}_c.spice"
    lf.run_magic(lf._load(lf.mag_path(NAME)) + f"flatten {NAME}_flat\nload {NAME}_flat\nselect top cell\n"
                 f"extract all\next2spice lvs\next2spice cthresh 0\next2spice -o {sp.name}\n", out, "pexc")
    txt = sp.read_text()
    txt = re.sub(rf"^(\.subckt\s+){NAME}_flat\b", rf"\1{NAME}", txt, flags=re.M)
    txt = re.sub(rf"^(\.ends)\s+{NAME}_flat\b", r"\1", txt, flags=re.M)
    sp.write_text(txt)
    want = lf.subckt_pins(lf.xschem_netlist(lf.sch_of(NAME), out / "sch", lvs=True), NAME)
    if lf.subckt_pins(sp, NAME) != want:
        raise RuntimeError("C-only extraction: pins differ from the schematic's")
    if re.search(r"^C\S*\s+\S+\s+\S+\s+-", txt, re.M):
        raise RuntimeError("C-only extraction has negative capacitances")
    return sp


def pex_timing(corners=("tt", "ss", "ff"), jobs: int = 2) -> list[dict]:
    """tb_rowdec (plaquad/bench_periphery, short form: rows 0 and 10 carry their 16 real cells,
    the others the measured C_WL; all 16 codes) run twice per corner: on the schematic rowdec and
    on the extracted one (all C, no R: see pex_c), everything else equal."""
    from plaquad.benches import bench_periphery as bp
    from plaquad.flow import netlist
    from plaquad.flow import ngspice
    out = lf.out_dir(NAME, "pex_sim")
    good = bp.library()
    body = [b for n, b in netlist.subckts(good.read_text()) if n != NAME]
    lib_pex = out / "lib_rowdec_pex.spice"
    lib_pex.write_text("* periphery library, rowdec extracted (C)\n" + "\n".join(body) + "\n"
                       + pex_c().read_text())
    ceq = [abs(ngspice.results(o).get("ceq", math.nan)) / float(ngspice.CORNERS[c]["vdd"])
           for c, o in zip(corners, ngspice.run_many(
               [bp.wlcap_deck(c, good, out / f"wlcap_{c}" / "tb_wlcap.sp") for c in corners], jobs))]
    codes = list(range(16))
    decks, meta = [], []
    for c, q in zip(corners, ceq):
        for view, lib in (("schematic", good), ("extracted", lib_pex)):
            decks.append(bp.rowdec_deck(c, lib, out / f"{view}_{c}" / "tb_rowdec.sp", codes, q,
                                        bp.REAL_ROWS_SHORT))
            meta.append((c, view, q))
    t0 = time.time()
    ngspice.run_many(decks, jobs)
    wall = time.time() - t0
    res = []
    for d, (c, view, q) in zip(decks, meta):
        m = bp.rowdec_measure(d.parent / "tb_rowdec.raw", c, codes)
        res.append({"corner": c, "view": view, "c_wl_fF": q * 1e15, "wall_s": wall} | m)
    return res


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    what = argv[0] if argv else "abut"
    if what == "pex_timing":
        for r in pex_timing(tuple(argv[1:]) or ("tt", "ss", "ff")):
            print(f"{r['corner']:3s} {r['view']:10s} one-hot {r['onehot']} WLEN->WL "
                  f"{r['en_to_wl']*1e12:6.1f} ps  WL rise {r['wl_rise']*1e12:6.1f} ps  fall "
                  f"{r['wl_fall']*1e12:6.1f} ps  addr->WL {r['addr_to_wl']*1e12:6.1f} ps  "
                  f"unselected max {r['wl_lo_max']*1e3:5.1f} mV  ({r['wall_s']:.0f} s)")
        return 0
    if what == "abut":
        r = abut()
        print(f"rowdec | array abutment: WL joined {len(r['wl_joined'])}/16; DRC {r['drc']}")
        print("  ABUT", "PASS" if r["pass"] else "FAIL")
        return 0 if r["pass"] else 1
    print(f"unknown step {what!r}: abut | pex_timing [corner ...]")
    return 2


if __name__ == "__main__":
    sys.exit(main())
