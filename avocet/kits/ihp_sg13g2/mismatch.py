"""The kit's local-mismatch coefficients of its low-voltage MOS, as its `mc` corner loads them.

Read from the kit's own model library at run time (never copied): a Pelgrom figure of a block's
matched devices is held against the block's Monte Carlo with them (the dsm1 offset witnesses).
"""
from __future__ import annotations

import re
from pathlib import Path

from avocet.errors import AvocetError

MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
MISMATCH_MODELS = "sg13g2_moslv_mod_mismatch.lib"


def mismatch_coefficients(models: Path) -> dict:
    """The kit's local-mismatch coefficients for the low-voltage MOS, as the `mc` corner loads them
    (cornerMOSlv.lib section mos_tt_mismatch includes both files):
      sg13g2_moslv_mismatch.lib       .param sg13g2_lv_{n,p}mos_delvto_mm   threshold, V um
                                      .param sg13g2_lv_{n,p}mos_factuo_mm   mobility factor, relative um
                                      .param sg13g2_lv_{n,p}mos_dw_mm, _dl_mm  width and length, m (not scaled)
      sg13g2_moslv_mod_mismatch.lib   the instance: delvto = agauss(0, delvto_mm/sqrt(m*l*w*1e12), 1),
                                      factuo = agauss(1, factuo_mm/sqrt(m*l*w*1e12), 1),
                                      w = agauss(w, dw_mm, 1), l = agauss(l, dl_mm, 1): one sigma each
    A file that no longer has this shape is an error naming it."""
    models = Path(models)
    pfile, mfile = models / MISMATCH_FILE, models / MISMATCH_MODELS
    for p in (pfile, mfile):
        if not p.is_file():
            raise AvocetError("kit mismatch library missing", p)
    params = {k.lower(): float(v) for k, v in
              re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+\d.eE]+)", pfile.read_text(), re.M)}
    body = re.sub(r"\s+", "", mfile.read_text().lower())
    out = {}
    for t in ("n", "p"):
        base = f"sg13g2_lv_{t}mos"
        names = {k: f"{base}_{k}_mm" for k in ("delvto", "factuo", "dw", "dl")}
        missing = [n for n in names.values() if n not in params]
        if missing:
            raise AvocetError(f"kit mismatch library lacks {', '.join(missing)}", pfile)
        shapes = [f"delvto='agauss(0,{names['delvto']}/sqrt(m*l*w*1e12)", f"factuo='agauss(1,{names['factuo']}/sqrt(m*l*w*1e12)",
                  f"w='agauss(w,{names['dw']}", f"l='agauss(l,{names['dl']}"]
        gone = [s for s in shapes if s not in body]
        if gone:
            raise AvocetError(f"the {base} mismatch instance no longer reads {gone[0]}...: a Pelgrom figure "
                              f"assumes that form", mfile)
        out[t] = {k: params[n] for k, n in names.items()}
    return out
