# Bad inputs, one a case, played by tests/test_bad_input.py on a copy of the project (blocks/,
# the register, UNMET.yaml) whose build folder holds a passing full sign-off (tests/cases/results/tsense_fe_full.json)
# and a datasheet. Each case edits one file, runs `avocet ARGV` through the CLI's main() and must get:
# exit code 2, exactly one line on stderr, "avocet: error: FILE:LINE: " naming the file at fault
# (`file`, relative to the copy) and the line (`line`: a number, or `at: TEXT` = the line of the
# edited file holding TEXT, `at_last:` its last occurrence, or null where the fault has no line),
# the cause (`cause`, a substring), no traceback, and every file that was there before unchanged.
#
# Edits: replace: [old, new] (old must occur exactly once), write: TEXT, delete: true, mkdir: true,
# truncate: FRACTION. Every case whose fault can be seen in the inputs must be refused before any
# work starts: no netlist, no run folder, no layout is made (cases of netlists, benches and layout
# scripts, whose faults only the tools see, say `after_work: true`).

# ---- the spec table ----
- id: spec_empty
  file: blocks/tsense_fe/spec.yaml
  write: ""
  argv: [check]
  line: null
  cause: "spec is empty"
- id: spec_not_yaml
  file: blocks/tsense_fe/spec.yaml
  replace: ["  vdd: 1.2\n", "  vdd: 1.2: volts\n"]
  argv: [sim, tsense_fe]
  at: "vdd: 1.2: volts"
  cause: "spec is not valid YAML"
- id: spec_is_a_list
  file: blocks/tsense_fe/spec.yaml
  write: "- block\n- rows\n"
  argv: [check]
  line: 1
  cause: "spec must be a mapping"
- id: spec_without_block
  file: blocks/tsense_fe/spec.yaml
  replace: ["block: tsense_fe\n", ""]
  argv: [check]
  line: null
  cause: "'block:' missing"
- id: spec_names_another_block
  file: blocks/tsense_fe/spec.yaml
  replace: ["block: tsense_fe\n", "block: tsense_fx\n"]
  argv: [check]
  at: "block: tsense_fx"
  cause: "spec names block 'tsense_fx' but lives in blocks/tsense_fe"
- id: limit_written_as_string
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 4.0e-6\n    specified: 4.0e-6\n", "    limit: 4uA\n    specified: 4.0e-6\n"]
  argv: [check]
  at: "limit: 4uA"
  cause: "row 'idd': limit must be a number"
- id: duplicate_row_id
  file: blocks/tsense_fe/spec.yaml
  replace: ["  - id: err_1pt\n", "  - id: idd\n"]
  argv: [check]
  at_last: "- id: idd"
  cause: "row id 'idd' appears twice"
- id: duplicate_key_in_row
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 0.02\n", "    limit: 0.02\n    limit: 0.025\n"]
  argv: [check]
  at: "limit: 0.025"
  cause: "key 'limit' appears twice"
- id: side_unknown
  file: blocks/tsense_fe/spec.yaml
  replace: ["    unit: mm2\n    side: max\n", "    unit: mm2\n    side: sideways\n"]
  argv: [check]
  at: "side: sideways"
  cause: "row 'area': side must be one of max, min, range, true"
- id: kind_unknown
  file: blocks/tsense_fe/spec.yaml
  replace: ["    kind: stretch\n", "    kind: maybe\n"]
  argv: [check]
  at: "kind: maybe"
  cause: "row 'err_1pt': kind must be one of binding, stretch"
- id: row_lacks_limit
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 20.0e-6\n", ""]
  argv: [check]
  at: "- id: startup"
  cause: "row 'startup' lacks limit"
- id: row_field_misspelt
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 0.02\n", "    limit: 0.02\n    limt: 0.01\n"]
  argv: [check]
  at: "limt: 0.01"
  cause: "row 'area': unknown field 'limt'"
- id: negative_limit
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 0.02\n", "    limit: -0.02\n"]
  argv: [check]
  at: "limit: -0.02"
  cause: "row 'area': limit -0.02 is negative"
- id: revision_flips_sign
  file: blocks/dsm1/spec.yaml
  replace: ["rows:\n", "rows:\n  - {id: offset, parameter: Offset, limit: [-2.0, 3.0], specified: [2.0, 3.0], revised: hand analysis,\n     unit: mV, side: range, conditions: c, kind: binding}\n"]
  argv: [check]
  at: "limit: [-2.0, 3.0]"
  cause: "revised limit -2.0 is not within a factor 2 of the specification's 2.0 with the same sign"
- id: revision_past_factor_two
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 4.0e-6\n", "    limit: 8.5e-6\n    revised: hand analysis says more\n"]
  argv: [check]
  at: "limit: 8.5e-6"
  cause: "revised limit 8.5e-06 is not within a factor 2 of the specification's 4e-06"
- id: revision_without_reason
  file: blocks/tsense_fe/spec.yaml
  replace: ["    limit: 4.0e-6\n", "    limit: 5.0e-6\n"]
  argv: [check]
  at: "limit: 5.0e-6"
  cause: "differs from the specification's 4e-06 without a reason"
- id: range_limit_reversed
  file: blocks/dsm1/spec.yaml
  replace: ["rows:\n", "rows:\n  - {id: swing, parameter: Swing, limit: [0.9, 0.1], unit: V, side: range, conditions: c, kind: binding}\n"]
  argv: [check]
  at: "limit: [0.9, 0.1]"
  cause: "a range row's limit is two numbers [low, high] with low < high"
- id: true_row_with_number
  file: blocks/dsm1/spec.yaml
  replace: ["    limit: true\n    specified: true\n", "    limit: 1\n    specified: true\n"]
  argv: [check]
  at: "limit: 1"
  cause: "a true row's limit is true"
- id: rows_missing
  file: blocks/otp16/spec.yaml
  replace: ["rows:\n", "rowz:\n"]
  argv: [check]
  at: "rowz:"
  cause: "unknown top-level field 'rowz'"

# ---- otp16's checks, read by its benches: said before the first run ----
- id: otp16_pattern_corner_unknown
  file: blocks/otp16/spec.yaml
  replace: ["cases: [[ss_wcs, 80, 1.08]", "cases: [[ss_xyz, 80, 1.08]"]
  argv: [sim, otp16, --mode, ci]
  at: "cases: [[ss_xyz"
  cause: "unknown corner 'ss_xyz'"
- id: otp16_window_inverted
  file: blocks/otp16/spec.yaml
  replace: ["    blown_min: 5000.0\n", "    blown_min: 150.0\n"]
  argv: [sim, otp16, --mode, ci]
  at: "  window:"
  cause: "the window's intact_max must lie below its blown_min"
- id: otp16_strobe_past_the_cycle
  file: blocks/otp16/spec.yaml
  replace: ["    t_sc: 4.0e-9 ", "    t_sc: 14.0e-9 "]
  argv: [sim, otp16, --mode, ci]
  at: "t_cycle: 20.0e-9"
  cause: "timing: strobe and clock must be low again before the fuse states move"
- id: otp16_worst_corner_missing
  file: blocks/otp16/spec.yaml
  replace: ["    worst_corner: ss_wcs\n", "    worst_cornr: ss_wcs\n"]
  argv: [sim, otp16, --mode, ci]
  at: "  mc:"
  cause: "unknown corner None"

# ---- Monte Carlo count: a sigma needs two samples ----
- id: mc_count_zero
  file: blocks/tsense_fe/spec.yaml
  replace: ["  mc_samples_ci: 40\n", "  mc_samples_ci: 0\n"]
  argv: [sim, tsense_fe, --mode, ci]
  at: "mc_samples_ci: 0"
  cause: "condition 'mc_samples_ci' must be a whole number of samples >= 2 (a sigma needs two), not 0"
- id: mc_count_one
  file: blocks/tsense_fe/spec.yaml
  replace: ["  mc_samples_ci: 40\n", "  mc_samples_ci: 1\n"]
  argv: [sim, tsense_fe, --mode, ci]
  at: "mc_samples_ci: 1"
  cause: "a sigma needs two), not 1"
- id: mc_count_negative
  file: blocks/tsense_fe/spec.yaml
  replace: ["  mc_samples_full: 200\n", "  mc_samples_full: -1\n"]
  argv: [sim, tsense_fe]
  at: "mc_samples_full: -1"
  cause: "condition 'mc_samples_full' must be a whole number of samples >= 2"
- id: mc_count_fraction
  file: blocks/tsense_fe/spec.yaml
  replace: ["  mc_samples_ci: 40\n", "  mc_samples_ci: 2.5\n"]
  argv: [sim, tsense_fe, --mode, ci]
  at: "mc_samples_ci: 2.5"
  cause: "not 2.5"
- id: mc_count_word
  file: blocks/tsense_fe/spec.yaml
  replace: ["  mc_samples_ci: 40\n", "  mc_samples_ci: forty\n"]
  argv: [sim, tsense_fe, --mode, ci]
  at: "mc_samples_ci: forty"
  cause: "not 'forty'"

# ---- conditions the benches read ----
- id: condition_nothing_reads
  file: blocks/tsense_fe/spec.yaml
  replace: ["  cal_one_point: 30\n", "  cal_one_point: 30\n  temp_stepp: 5\n"]
  argv: [sim, tsense_fe]
  at: "temp_stepp: 5"
  cause: "condition 'temp_stepp' is read by no bench of this block"
- id: condition_missing
  file: blocks/tsense_fe/spec.yaml
  replace: ["  master_order: 2\n", ""]
  argv: [sim, tsense_fe]
  at: "conditions:"
  cause: "condition 'master_order' missing"
- id: supply_range_reversed
  file: blocks/tsense_fe/spec.yaml
  replace: ["  vdd_range: [1.08, 1.32]\n", "  vdd_range: [1.32, 1.08]\n"]
  argv: [sim, tsense_fe]
  at: "vdd_range: [1.32, 1.08]"
  cause: "condition 'vdd_range' must be two supply voltages [low, high], low < high"
- id: corner_unknown
  file: blocks/tsense_fe/spec.yaml
  replace: ["  corners: [tt, ff_wcs, ss_bcs]\n  # full", "  corners: [tt, ff_wcs, xx]\n  # full"]
  argv: [sim, tsense_fe, --mode, ci]
  at: "corners: [tt, ff_wcs, xx]"
  cause: "unknown corner 'xx' in 'corners'"

# ---- kit: spec, --kit and make's PDK must agree; an unknown kit is nokit ----
- id: spec_kit_nokit
  file: blocks/tsense_fe/spec.yaml
  replace: ["kit: ihp-sg13g2\n", "kit: nokit\n"]
  argv: [sim, tsense_fe]
  at: "kit: nokit"
  cause: "nokit: unknown kit 'nokit'"
- id: cli_kit_nokit
  file: blocks/tsense_fe/spec.yaml
  argv: [--kit, nokit, sim, tsense_fe]
  at: "kit: ihp-sg13g2"
  cause: "nokit: unknown kit 'nokit' given by --kit / PDK"
- id: subcommand_kit_nokit
  file: blocks/tsense_fe/spec.yaml
  argv: [datasheet, tsense_fe, --kit, nokit]
  at: "kit: ihp-sg13g2"
  cause: "nokit: unknown kit 'nokit' given by --kit / PDK"

# ---- the unmet list and the register ----
- id: unmet_not_yaml
  file: UNMET.yaml
  replace: ["  - id: fe.err_1pt\n", "  - id: [fe.err_1pt\n"]
  argv: [check]
  line: any
  cause: "unmet list is not valid YAML"
- id: unmet_entry_without_id
  file: UNMET.yaml
  replace: ["  - id: dsm1.cmim\n", "  - idd: dsm1.cmim\n"]
  argv: [check]
  at: "idd: dsm1.cmim"
  cause: "each entry names its register item (id)"
- id: unmet_attempt_without_figure
  file: UNMET.yaml
  replace: ["  - id: dsm1.cmim\n", "  - id: dsm1.cmim\n    out_of_reach:\n      analysis: a\n      attempts:\n        - {commit: c1, tried: t}\n"]
  argv: [check]
  at: "{commit: c1, tried: t}"
  cause: "each attempt names its commit, its figure (a number) and what was tried"
- id: release_with_list_emptied_by_hand
  # the list is empty, but the register's evidence refuses it
  file: UNMET.yaml
  write: "released: null\nitems: []\n"
  argv: [release, "1.0"]
  line: null
  # the count and the first item depend on the CI-time record (ci.time); the refusal does not
  cause: "register items are not built or met ("
- id: register_not_yaml
  file: requirements.yaml
  replace: ["kits: [ihp-sg13g2, sky130A]\n", "kits: [ihp-sg13g2, sky130A\n"]
  argv: [check]
  line: any
  cause: "requirements register is not valid YAML"
- id: register_asks_no_paragraph
  file: requirements.yaml
  replace: ["    asks: \"Later work has three parts\"\n    proof: {block: dsm2}", "    asks: \"Later work has four parts\"\n    proof: {block: dsm2}"]
  argv: [check]
  at: "Later work has four parts"
  cause: "asks 'Later work has four parts' opens no paragraph"
- id: register_two_proofs
  file: requirements.yaml
  replace: ["    proof: {block: dsm2}", "    proof: {block: dsm2, kit: sky130A}"]
  argv: [check]
  at: "proof: {block: dsm2, kit: sky130A}"
  cause: "proof names one kind of evidence"

# ---- results and datasheet ----
- id: results_cut_short
  file: build/tsense_fe/results.json
  truncate: 0.5
  argv: [check]
  line: any
  cause: "results file is not valid JSON (cut short or edited?)"
- id: datasheet_without_results
  file: build/tsense_fe/results.json
  delete: true
  errfile: build/tsense_fe/results.json
  argv: [datasheet, tsense_fe]
  line: null
  cause: "no results to write a datasheet from"
- id: datasheet_from_unmeasured_rows
  file: build/tsense_fe/results.json
  replace: ["\"area\": 0.0157", "\"areaX\": 0.0157"]
  argv: [datasheet, tsense_fe]
  line: null
  cause: "rows unmeasured in these results: area"

# ---- the block folder ----
- id: block_folder_without_spec
  file: blocks/tsense_fe/spec.yaml
  delete: true
  argv: [sim, tsense_fe]
  line: null
  cause: "block folder has no spec.yaml"
- id: symbol_missing_before_long_work
  file: blocks/tsense_fe/tsense_fe.sym
  delete: true
  argv: [signoff, tsense_fe, --mode, ci]
  line: null
  cause: "block symbol not found"
- id: schematic_symbol_missing
  after_work: true
  file: blocks/tsense_fe/tsense_fe.sch
  replace: ["C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500", "C {sg13g2_pr/no_such_pmos.sym} 200 -500"]
  argv: [netlist, tsense_fe]
  at: "no_such_pmos.sym"
  cause: "symbol not found: sg13g2_pr/no_such_pmos.sym"
- id: lvs_netlist_xschem_cannot_write
  after_work: true
  file: build/tsense_fe/netlist/tsense_fe_lvs.spice
  mkdir: true
  errfile: blocks/tsense_fe/tsense_fe.sch
  argv: [netlist, tsense_fe]
  line: null
  cause: "couldn't write file"
- id: flow_script_broken
  file: blocks/tsense_fe/flow.py
  replace: ["def startup_time(t, vi, v_dc, settle):\n", "def startup_time(t, vi, v_dc, settle:\n"]
  argv: [sim, tsense_fe]
  at: "def startup_time(t, vi, v_dc, settle:"
  cause: "flow.py failed to load: SyntaxError"
- id: bench_template_broken
  after_work: true
  file: blocks/tsense_fe/benches/dc_temp.spice.j2
  replace: ["{%- if probe_internal %}\n", "{%- if probe_internal %\n"]
  argv: [sim, tsense_fe, --mode, ci]
  at: "let vsg"
  cause: "bench template: expected token 'end of statement block'"
- id: layout_script_raises
  after_work: true
  file: blocks/tsense_fe/layout.py
  replace: ["    b = Builder()\n", "    b = Builder()\n    raise ValueError('planted: no layout today')\n"]
  argv: [layout, tsense_fe]
  at: "planted: no layout today"
  cause: "layout script failed: ValueError: planted: no layout today"
- id: layout_script_syntax
  file: blocks/tsense_fe/layout.py
  replace: ["class Builder:\n", "class Builder(:\n"]
  argv: [drc, tsense_fe]
  at: "class Builder(:"
  cause: "layout.py failed to load: SyntaxError"
- id: layout_empty
  after_work: true
  file: blocks/tsense_fe/layout.py
  replace: ["    b.build()\n", ""]
  argv: [lvs, tsense_fe]
  line: null
  cause: "layout is empty: cell 'tsense_fe' has no shapes"

# ---- the command line ----
- id: unknown_block
  file: blocks/nosuch
  argv: [sim, nosuch]
  line: null
  cause: "unknown block 'nosuch'"
# ---- dsm1's own conditions ----
- id: dsm1_point_above_vh
  file: blocks/dsm1/spec.yaml
  replace: ["points: [[0.0970, 0.3758], [0.1417, 0.2758]]", "points: [[0.0970, 0.3758], [0.2958, 0.2758]]"]
  argv: [sim, dsm1]
  at: "points: [[0.0970, 0.3758], [0.2958, 0.2758]]"
  cause: "condition 'points' must be a list of [V_I, VH] pairs with 0 < V_I < VH"
- id: dsm1_unknown_chain_corner
  file: blocks/dsm1/spec.yaml
  replace: ["chain_corner: tt\n", "chain_corner: typical\n"]
  argv: [sim, dsm1]
  at: "chain_corner: typical"
  cause: "unknown corner 'typical' in 'chain_corner'"
- id: dsm1_cycles_not_a_count
  file: blocks/dsm1/spec.yaml
  replace: ["n_short: 64\n", "n_short: 6.4\n"]
  argv: [sim, dsm1]
  at: "n_short: 6.4"
  cause: "condition 'n_short' must be a whole number of cycles >= 16"
