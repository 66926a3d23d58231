"""Copies the corner tables of a model run into the package, checks them against a run, or writes
pll_core_corners.svh."""

import argparse
import shutil
import sys
from pathlib import Path

from ventankpll import corners
from ventankpll.model import ModelError


def collect(run_folder):
    for corner in corners.CORNERS:
        source = Path(run_folder) / corner / f"parameters_{corner}.json"
        found = corners.read_table(source)
        if found["corner"] != corner:
            raise ModelError(f"{source} holds corner {found['corner']}")
    package = Path(corners.__file__).parent
    for corner in corners.CORNERS:
        shutil.copyfile(Path(run_folder) / corner / f"parameters_{corner}.json", package / f"parameters_{corner}.json")


def check(run_folder):
    """Each committed table must equal, byte for byte, the one that the run's model bench wrote."""
    package = Path(corners.__file__).parent
    differ = []
    for corner in corners.CORNERS:
        name = f"parameters_{corner}.json"
        built = Path(run_folder) / corner / name
        if not built.is_file():
            raise ModelError(f"{built} is missing")
        if built.read_bytes() != (package / name).read_bytes():
            differ.append(name)
    if differ:
        raise ModelError(f"the run built other tables than the committed {', '.join(differ)}")
    print(f"the committed tables of {', '.join(corners.CORNERS)} equal the run's")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("collect", "check", "svh"))
    parser.add_argument("run_folder", nargs="?", help="the model bench's folder of a run, holding one folder a corner")
    args = parser.parse_args()

    if args.action == "check":
        if not args.run_folder:
            parser.error("check needs the run's model folder")
        check(args.run_folder)
        return
    if args.action == "collect":
        if not args.run_folder:
            parser.error("collect needs the run's model folder")
        collect(args.run_folder)
    text = corners.svh_text({corner: corners.table(corner) for corner in corners.CORNERS})
    corners.SVH.write_text(text)
    print(f"wrote {corners.SVH}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
