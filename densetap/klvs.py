"""KLayout LVS of the tap with the kit's deck"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class LvsError(RuntimeError):
    pass


def verdict(folder):
    """True where the deck's own log says that the netlists match; an unreadable or undecided log raises."""
    logs = sorted(Path(folder).glob("**/*.log"))
    texts = [path.read_text(errors="replace") for path in logs]
    matched = any(MATCH in text for text in texts)
    mismatched = any(MISMATCH in text for text in texts)
    if matched == mismatched:
        state = "both a match and a mismatch" if matched else "neither a match nor a mismatch"
        raise LvsError(f"{folder}: the LVS logs ({len(logs)}) report {state}")
    return matched


def run(layout, netlist, folder, topcell="tap"):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    for path in (kit, layout, netlist):
        if not Path(path).is_file():
            raise LvsError(f"{path}: no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("**/*.log"):
        old.unlink()
    command = [python, str(kit), f"--layout={layout}", f"--netlist={netlist}", f"--run_dir={folder}",
               f"--topcell={topcell}", "--run_mode=deep"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    (folder / "run_lvs.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LvsError(f"run_lvs.py exited {done.returncode}, see {folder / 'run_lvs.out'}")
    return verdict(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.klvs")
    parser.add_argument("--layout", default="build/gds/tap.gds")
    parser.add_argument("--netlist", default="build/netlist/tap.spice")
    parser.add_argument("--folder", default="build/klvs")
    args = parser.parse_args(argv)
    try:
        matched = run(Path(args.layout).resolve(), Path(args.netlist).resolve(), Path(args.folder).resolve())
    except (LvsError, subprocess.TimeoutExpired) as error:
        print(f"klvs: {error}", file=sys.stderr)
        return 1
    print("KLayout LVS: netlists match" if matched else "KLayout LVS: netlists do not match")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main())
