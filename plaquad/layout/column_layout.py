"""Column periphery layout (colpath + senseamp): sign-off, abutment under the array.

    python -m plaquad.layout.column_layout signoff     DRC / LVS / PEX of colpath and senseamp
    python -m plaquad.layout.column_layout row         the array with 8 colpaths and 8 senseamps abutted
                                                under it: DRC of the assembly + a connectivity
                                                check of every abutted pin (extracted netlist)
    python -m plaquad.layout.column_layout render      blocks/<name>/mag/<name>.png from the drc step's GDS
    python -m plaquad.layout.column_layout extracted   the column benches (plaquad/benches/bench_column.py) with the
                                                extracted colpath + senseamp beside the schematic
                                                ones: offset (40 seeds), read, write at tt/ss/ff
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from plaquad.flow import layout_flow as lf
from plaquad.flow import tool_run
from plaquad.flow.netlist import ROOT
from plaquad.flow.paths import BUILD_ROOT

BLOCKS = ("colpath", "senseamp")
NCOL = 16            # array columns; one colpath + one senseamp per pair
PAIR = 9.2           # colpath / senseamp pitch (um) = 2 x qccm12t_cell_width
STUB = 0.5           # the array's bit-line stubs below its bottom edge (blocks/array/README.md)


def signoff(name: str, jobs: int = 2) -> dict:
    return {"drc": lf.drc(name, jobs=jobs, tile=False), "lvs": lf.lvs(name), "pex": lf.pex(name)}


# ------------------------------------------------------------------ assembly under the array
def row_tcl() -> str:
    """Tcl building cell column_row: the array with its origin at (0, 0), colpath k at
    x = 9.2 k directly below the bit-line stubs, senseamp k below colpath k.  getcell puts
    the lower-left corner of a cell's FIXED_BBOX at the box corner."""
    ax1, ay1, _, _ = lf.mag_bbox(lf.mag_path("array"))
    cw, ch = lf.cell_size(lf.mag_path("colpath"))
    sw, sh = lf.cell_size(lf.mag_path("senseamp"))
    assert abs(cw - PAIR) < 1e-6 and abs(sw - PAIR) < 1e-6, (cw, sw)
    s = "cellname create column_row\nload column_row\n"
    s += f"box {ax1:.3f}um {ay1:.3f}um {ax1:.3f}um {ay1:.3f}um\ngetcell array\nidentify xa\n"
    for k in range(NCOL // 2):
        x = k * PAIR
        yc = -STUB - ch
        ys = yc - sh
        s += f"box {x:.3f}um {yc:.3f}um {x:.3f}um {yc:.3f}um\ngetcell colpath\nidentify xc{k}\n"
        s += f"box {x:.3f}um {ys:.3f}um {x:.3f}um {ys:.3f}um\ngetcell senseamp\nidentify xs{k}\n"
    return s


def build_row(out: Path) -> Path:
    for f in out.glob("*.mag"):
        f.unlink()
    lf.run_magic(row_tcl() + f"select top cell\nsave {out / 'column_row'}\n", out, "build_row")
    mag = out / "column_row.mag"
    if not mag.exists():
        raise RuntimeError("Magic wrote no column_row.mag")
    return mag


def _subckts(txt: str) -> dict:
    txt = re.sub(r"\n\+", " ", txt)
    subs = {}
    for m in re.finditer(r"^\.subckt[ \t]+(\S+)[ \t]*([^\n]*)\n(.*?)^\.ends", txt, re.M | re.S | re.I):
        pins = [t for t in m.group(2).split() if "=" not in t]
        subs[m.group(1)] = {"pins": pins, "body": m.group(3)}
    return subs


def connectivity(mag: Path, out: Path) -> dict:
    """Extract the assembly hierarchically and check every abutted connection: array BL/BLN
    of columns 2k, 2k+1 = colpath k BL0/BLN0/BL1/BLN1 (all 32 distinct), colpath SAIN/SAINB =
    senseamp INP/INN, and each rail (control lines, SE, VDD, VSS) one net across the 8 instances."""
    sp = out / "column_row.spice"
    lf.run_magic(lf._load(mag) + f"extract path {out}\nextract all\next2spice hierarchy on\n"
                 f"ext2spice -p {out} -o {sp}\n", out, "extract_row")
    subs = _subckts(sp.read_text())
    top = subs.get("column_row")
    if top is None:   # Magic writes the top cell without .subckt unless asked: take the tail
        body = re.sub(r"\n\+", " ", sp.read_text())
        body = re.split(r"^\.ends.*$", body, flags=re.M)[-1]
    else:
        body = top["body"]
    inst = {}
    for ln in body.splitlines():
        t = ln.split()
        if t and t[0].lower().startswith("x") and t[-1] in subs:
            inst[t[0][1:]] = dict(zip(subs[t[-1]]["pins"], t[1:-1]))
    errors = []
    need = ["xa"] + [f"xc{k}" for k in range(NCOL // 2)] + [f"xs{k}" for k in range(NCOL // 2)]
    missing = [n for n in need if n not in inst]
    if missing:
        return {"pass": False, "errors": [f"instances not found in the extracted netlist: {missing}"],
                "netlist": str(sp)}
    a = inst["xa"]
    bl_nets = []
    for k in range(NCOL // 2):
        c, s = inst[f"xc{k}"], inst[f"xs{k}"]
        for cp, ap in (("BL0", f"BL{2*k}"), ("BLN0", f"BLN{2*k}"), ("BL1", f"BL{2*k+1}"),
                       ("BLN1", f"BLN{2*k+1}")):
            bl_nets.append(c[cp])
            if c[cp] != a[ap]:
                errors.append(f"colpath {k} {cp} ({c[cp]}) is not the array's {ap} ({a[ap]})")
        for cp, spn in (("SAIN", "INP"), ("SAINB", "INN")):
            if c[cp] != s[spn]:
                errors.append(f"colpath {k} {cp} ({c[cp]}) is not senseamp {k} {spn} ({s[spn]})")
    if len(set(bl_nets)) != len(bl_nets):
        errors.append(f"bit lines shorted together: {len(set(bl_nets))} distinct nets for {len(bl_nets)} lines")
    rails = {"xc": ["PCHB", "RSELB0", "RSELB1", "WSEL0", "WSEL1", "WEN", "VDD", "VSS"],
             "xs": ["SE", "VDD", "VSS"]}
    for pre, pins in rails.items():
        for p in pins:
            nets = {inst[f"{pre}{k}"][p] for k in range(NCOL // 2)}
            if len(nets) != 1:
                errors.append(f"rail {p} of the {'colpaths' if pre == 'xc' else 'senseamps'} is {len(nets)} nets")
    return {"pass": not errors, "errors": errors, "netlist": str(sp), "instances": len(inst),
            "bitline_nets": len(set(bl_nets))}


def row(out: Path | None = None, jobs: int = 2, drc: bool = True) -> dict:
    out = out or lf.out_dir("column_row", "row")
    mag = build_row(out)
    res = {"mag": str(mag), "connectivity": connectivity(mag, out / "ext")}
    if drc:
        res["drc"] = lf.drc("column_row", mag=mag, out=out / "drc", tile=False, jobs=jobs)
    x1, y1, x2, y2 = lf.mag_bbox(lf.mag_path("array"))
    ch = lf.cell_size(lf.mag_path("colpath"))[1] + lf.cell_size(lf.mag_path("senseamp"))[1]
    res["periphery_um"] = [NCOL // 2 * PAIR, ch]
    res["pass"] = res["connectivity"]["pass"] and (not drc or res["drc"]["pass"])
    (out / "row_summary.json").write_text(json.dumps(res, indent=1))
    return res


def render(name: str, dst: Path | None = None) -> Path:
    """PNG of the block's GDS (written by the drc step) with the kit's KLayout layer colours."""
    import os

    import klayout.lay as lay
    gds = lf.out_dir(name, "drc") / f"{name}.gds"
    if not gds.exists():
        lf.drc(name, tile=False)
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    v.set_config("background-color", "#ffffff")
    v.max_hier()
    v.zoom_fit()
    dst = dst or lf.mag_dir(name) / f"{name}.png"
    v.save_image(str(dst), 600, 960)
    return dst


# ------------------------------------------------------------------ extracted vs schematic benches
BENCH = BUILD_ROOT / "column_row" / "bench"


def schematic_netlist(name: str) -> Path:
    """The xschem netlist of a block without `.GLOBAL` lines.  The library vdd/gnd symbols put
    `.GLOBAL VDD` / `.GLOBAL VSS` into a netlist; with them the schematic offset bench read
    +-100 mV (the bisection bound).  The block schematics use net labels since f152317, so this
    is a guard, not a fix."""
    from plaquad.flow.netlist import cell_netlist
    txt = cell_netlist(name).read_text()
    txt = re.sub(r"^\.GLOBAL\s.*$\n?", "", txt, flags=re.M | re.I)
    d = BENCH / "net"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.spice").write_text(txt)
    return d / f"{name}.spice"


def extracted(corners=("tt", "ss", "ff"), seeds: int = 40, jobs: int = 2,
              what=("offset", "read", "write")) -> dict:
    """Same decks, same seeds, two DUT views: 'sch' (xschem netlists) and 'pex' (Magic R+C of
    colpath.mag and senseamp.mag).  The 2 x 16 bit cells stay the schematic cells in both."""
    import time
    from concurrent.futures import ThreadPoolExecutor

    from plaquad.benches import bench_column as bc
    from plaquad.flow import ngspice
    from plaquad.flow.netlist import cell_netlist
    views = {"sch": {"COLPATH": schematic_netlist("colpath"), "SENSEAMP": schematic_netlist("senseamp")},
             "pex": {"COLPATH": lf.pex_netlist("colpath"), "SENSEAMP": lf.pex_netlist("senseamp")}}
    tasks = {}
    for v, nets in views.items():
        net = dict(CELL=cell_netlist("qccm12t"), **nets)
        for c in corners:
            cn = bc.corner(c)
            if "offset" in what:
                tasks[(v, "offset", c, 0)] = bc.offset_deck(BENCH / f"{v}_offset_{c}" / "tb.sp", cn, seeds,
                                                            nets["SENSEAMP"])
            for d in (0, 1):
                if "read" in what:
                    tasks[(v, "read", c, d)] = bc.read_deck(BENCH / f"{v}_read_{c}_d{d}" / "tb.sp", cn, d, net=net)
                if "write" in what:
                    tasks[(v, "write", c, d)] = bc.write_deck(BENCH / f"{v}_write_{c}_d{d}" / "tb.sp", cn, d, net=net)

    def one(key):
        t0 = time.time()
        out = bc.run_deck(tasks[key])
        return out, time.time() - t0

    # the long (pex offset) decks first
    keys = sorted(tasks, key=lambda k: (k[1] != "offset", k[0] != "pex"))
    with ThreadPoolExecutor(tool_run.jobs(min(jobs, 2))) as ex:
        outs = dict(zip(keys, ex.map(one, keys)))
    res: dict = {}
    for (v, kind, c, d), (out, dt) in outs.items():
        vdd = bc.corner(c)["vdd"]
        if kind == "offset":
            fig = bc.offset_stats(bc.offsets(out))
        elif kind == "read":
            fig = bc.read_figures(ngspice.results(out), d, vdd)
        else:
            fig = bc.write_figures(ngspice.results(out), d, vdd)
        fig["run_s"] = round(dt, 1)
        res.setdefault(kind, {}).setdefault(c, {}).setdefault(str(d), {})[v] = fig
    BENCH.mkdir(parents=True, exist_ok=True)
    (BENCH / "extracted.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    what = argv[0] if argv else "signoff"
    ok = True
    if what == "signoff":
        for b in BLOCKS:
            r = signoff(b)
            lf.print_drc(r["drc"])
            lf.print_lvs(r["lvs"])
            print(f"PEX {b}: {r['pex']['devices']} devices, {r['pex']['resistors']} R, {r['pex']['capacitors']} C")
            ok &= r["drc"]["pass"] and r["lvs"]["pass"] and r["pex"]["pass"]
    elif what == "row":
        r = row()
        lf.print_drc(r["drc"])
        c = r["connectivity"]
        print(f"connectivity: {'PASS' if c['pass'] else 'FAIL'} ({c.get('bitline_nets')} distinct bit-line nets)")
        for e in c["errors"]:
            print("  ", e)
        ok = r["pass"]
    elif what == "render":
        for b in BLOCKS:
            print(render(b))
    elif what == "extracted":
        r = extracted(what=tuple(argv[1:]) or ("offset", "read", "write"))
        print(json.dumps(r, indent=1, default=str))
    else:
        raise SystemExit(__doc__)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
