# Sign-off gate fixtures (tests/test_signoff_gates.py)

- `lvs_tiny_*.lvsdb.txt`: written by the kit's real `run_lvs.py --run_mode=deep` on one
  two-finger nmos plus a ptap strip drawn with `avocet.kits.ihp_sg13g2.primitives`, against
  `lvs_tiny_match.spice` (matches), `lvs_tiny_wrong_w.spice` (W 1.5u for 1u drawn) and
  `lvs_tiny_missing_device.spice` (an M2 the layout lacks). Remake them all with
  `PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk $PYTHON_EXE tests/cases/signoff/make_lvs_fixtures.py`.
- `drc_tiny_*.lyrdb.xml`: hand-written in the layout of the kit's merged DRC report.
- `standin_drc.py`, `standin_lvs.py`: stand-ins for the kit's runners, driven by environment
  variables (see each file), so the wrappers are tested without running a deck.
