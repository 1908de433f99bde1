import argparse
import math
import shutil
import sys
import time
from pathlib import Path

from ubmorph import kitrules, pinaccess
from ubmorph.layout.cell import LIBRARY, build_layout
from ubmorph.layout.compact import CompactionError
from ubmorph.layout.place import PlaceError
from ubmorph.layout.route import RouteError
from ubmorph.rules import RuleError, load_rules
from ubmorph.source import ROOT, SourceError, load_source
from ubmorph.writers.cdl import write_cdl
from ubmorph.writers.gds import write_gds
from ubmorph.writers.lef import write_lef, write_site_lef
from ubmorph.writers.verilog import write_verilog

VIEWS = ("lef", "cdl", "verilog")
SUFFIX = {"gds": ".gds", "lef": ".lef", "cdl": ".cdl", "verilog": ".v"}
STAGES = ((PlaceError, "place"), (RouteError, "route"), (CompactionError, "compaction"))


class BuildError(Exception):
    pass


def layout_of(cell, rules, template, out):
    """The cell's layout; on a layout error its old views are removed, so that none is taken for current."""
    try:
        return build_layout(cell, rules, template)
    except tuple(kind for kind, stage in STAGES) as error:
        name = f"{LIBRARY[template]}__{cell.name}"
        for view, suffix in SUFFIX.items():
            (out / view / f"{name}{suffix}").unlink(missing_ok=True)
        stage = next(stage for kind, stage in STAGES if isinstance(error, kind))
        cause = " ".join(str(error).split())
        raise BuildError(f"{name}: {stage}: {cause}") from error


def sources(names):
    folder = ROOT / "cells"
    if names:
        return [Path(name) if name.endswith(".toml") else folder / f"{name}.toml" for name in names]
    return sorted(folder.glob("*.toml"))


def build(arguments):
    rules = load_rules()
    out = Path(arguments.out)
    for view in ("gds", *VIEWS):
        (out / view).mkdir(parents=True, exist_ok=True)
    # a template on a site of its own gets that site's LEF beside its cells' LEFs
    for template in arguments.templates:
        tpl = rules.template(LIBRARY[template])
        if tpl["site"] != "unithd":
            write_site_lef(tpl, out / "lef" / f"{tpl['site']}_site.lef")
    for path in sources(arguments.cells):
        cell = load_source(path, rules)
        for template in arguments.templates:
            start = time.perf_counter()
            layout = layout_of(cell, rules, template, out)
            write_gds(layout, rules, out / "gds" / f"{layout.name}.gds")
            write_lef(layout, cell, layout.template["site"], out / "lef" / f"{layout.name}.lef")
            write_cdl(cell, LIBRARY[template], template, out / "cdl" / f"{layout.name}.cdl")
            write_verilog(cell, LIBRARY[template], out / "verilog" / f"{layout.name}.v")
            seconds = time.perf_counter() - start
            report = layout.report
            print(f"{layout.name:24s} width {report['width']:6.2f} um  area {report['area']:7.2f} um2  "
                  f"transistors {report['transistors']:3d}  met1 trunks {report['met1_trunks']:2d} "
                  f"({report['met1_um']:.2f} um)  vias {report['vias']:3d}  built in {seconds:.2f} s")
            if arguments.explain and report["critical"]:
                print("  critical path:")
                for line in report["critical"]:
                    print("    " + line)
            if arguments.explain and report["pushes"]:
                print("  routing pushes, the largest cause per gap:")
                for line in report["pushes"]:
                    print("    " + line)
            if arguments.explain and report["landings"]:
                site = layout.template["site_width"]
                without = report["width_without_landings"]
                print(f"  pin landings: {len(report['landings'])}; without their keep-outs this routing compacts to "
                      f"{without:.3f} um ({math.ceil(round(without / site, 6))} sites) against {report['raw_width']:.3f} um")
                for net, x, y, way in report["landings"]:
                    print(f"    {net:6s} x {x:6.3f}  y {y:5.3f}  stub {way}")
            if arguments.explain and report.get("side_by_side") is not None:
                print(f"  opposite nets on neighbouring tracks: {len(report['side_by_side'])}")
                for line in report["side_by_side"]:
                    print("    " + line)
            if arguments.explain and report["single_height"]:
                print("  poly contacts:")
                for line in report["single_height"]:
                    print("    " + line)


def views(arguments):
    out = Path(arguments.out)
    for view in VIEWS:
        for built in sorted((out / view).glob(f"*{SUFFIX[view]}")):
            shutil.copyfile(built, ROOT / view / built.name)
            print(f"{view}/{built.name}")


def check_kit_rules(arguments):
    return kitrules.main(arguments.gds)


def check_pin_access(arguments):
    return pinaccess.main(arguments.rest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubmorph")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="build cells and their views into the build folder")
    command.add_argument("cells", nargs="*", help="base names under cells/, or paths of sources")
    command.add_argument("--templates", nargs="+", default=["sh"], choices=sorted(LIBRARY))
    command.add_argument("--out", default=str(ROOT / "build"))
    command.add_argument("--explain", action="store_true", help="print the critical path of each width")
    command.set_defaults(run=build)
    command = commands.add_parser("views", help="copy built LEF, CDL and Verilog into the committed folders")
    command.add_argument("--out", default=str(ROOT / "build"))
    command.set_defaults(run=views)
    command = commands.add_parser("kitrules", help="kit rules that the signoff decks do not code, in built GDS files")
    command.add_argument("gds", nargs="*")
    command.set_defaults(run=check_kit_rules)
    command = commands.add_parser("pinaccess", help="OpenROAD's pin access and detailed routing on every logic cell",
                                  add_help=False)
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=check_pin_access)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (SourceError, RuleError, BuildError) as error:
        print(f"ubmorph: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
