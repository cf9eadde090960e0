"""Stand-in for the kit's run_drc.py in tests: writes a given report where the real one would.

AVOCET_STANDIN_LYRDB  report to copy to <run_dir>/<layout stem>_<topcell>_full.lyrdb (unset: none)
AVOCET_STANDIN_EXIT   exit code (default 0)
"""
import argparse
import os
import shutil
import sys
from pathlib import Path

ap = argparse.ArgumentParser()
ap.add_argument("--path", required=True)
ap.add_argument("--topcell", required=True)
ap.add_argument("--run_dir", required=True)
args, _ = ap.parse_known_args()
report = os.environ.get("AVOCET_STANDIN_LYRDB")
if report:
    shutil.copy(report, Path(args.run_dir) / f"{Path(args.path).stem}_{args.topcell}_full.lyrdb")
code = int(os.environ.get("AVOCET_STANDIN_EXIT", "0"))
if code:
    print("ERROR : stand-in deck failed")
sys.exit(code)
