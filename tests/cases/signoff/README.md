# Sign-off gate fixtures (tests/test_signoff_gates.py; the LVS parser tests in tests/test_signoff_parsers.py)

- `lvs_tiny_*.lvsdb.txt`: written by the kit's real `run_lvs.py --run_mode=deep` on one
  two-finger nmos plus a ptap strip drawn with `avocet.kits.ihp_sg13g2.primitives`, against
  `lvs_tiny_match.spice` (matches), `lvs_tiny_wrong_w.spice` (W 1.5u for 1u drawn),
  `lvs_tiny_missing_device.spice` (an M2 the layout lacks) and `lvs_tiny_port_swap.spice`
  (G and D swapped on the .subckt line, run through the LVS wrapper `tiny_lvs_wrap`);
  `lvs_tiny_w_step.spice` (M1's W 1.005u for 1u drawn) against a layout of its own with a
  second nmos sharing M1's gate and source, so that the deck pairs M1 and keeps both W values.
  Remake them with `PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk $PYTHON_EXE
  tests/cases/signoff/make_lvs_fixtures.py [NAME ...]` (match, wrong_w, w_step,
  missing_device, port_swap; all when none given).
- `drc_tiny_*.lyrdb.xml`: hand-written in the layout of the kit's merged DRC report.
- `standin_drc.py`, `standin_lvs.py`: stand-ins for the kit's runners, driven by environment
  variables (see each file), so the wrappers are tested without running a deck.
