"""Stand-in for the kit's run_lvs.py in tests: leaves a given .lvsdb and KLayout log.

AVOCET_STANDIN_LVSDB  database to copy to <run_dir>/<layout name to its first dot>.lvsdb (unset: none)
AVOCET_STANDIN_KLOG   text of <run_dir>/<same>.log (unset: no log)
AVOCET_STANDIN_EXIT   exit code (default 0, as the real runner gives on a mismatch)
"""
import argparse
import os
import shutil
import sys
from pathlib import Path

ap = argparse.ArgumentParser()
ap.add_argument("--layout", required=True)
ap.add_argument("--run_dir", required=True)
args, _ = ap.parse_known_args()
base = Path(args.run_dir) / os.path.basename(args.layout).split(".")[0]
if os.environ.get("AVOCET_STANDIN_LVSDB"):
    shutil.copy(os.environ["AVOCET_STANDIN_LVSDB"], f"{base}.lvsdb")
if "AVOCET_STANDIN_KLOG" in os.environ:
    Path(f"{base}.log").write_text(os.environ["AVOCET_STANDIN_KLOG"])
sys.exit(int(os.environ.get("AVOCET_STANDIN_EXIT", "0")))
