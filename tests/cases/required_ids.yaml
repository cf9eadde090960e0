# Register ids that must stay (tests/test_requirements.py): an item removed from requirements.yaml fails.
specification:
- ci.time
- fe.block
- fe.idd
- fe.err_2pt
- fe.supply_shift
- fe.startup
- fe.area
- fe.err_1pt
- fe.calibration
- fe.mc
- kit.models
- fe.layout
- fe.extraction
- fe.matching
- fe.guard_ring
- fe.nslope
- fe.witnesses
- dsm1.witnesses
- otp16.witnesses
- fault.pair_ratio
- fault.r1_short
- fault.fuse_ref_swapped
- fault.cut_spacing
- fault.missized
- fault.net_short
- fault.net_open
- dsm1.block
- dsm1.no_overflow
- dsm1.mc
- otp16.block
- otp16.bits_correct
- otp16.idle_leak
- otp16.pattern_test
- otp16.mc
- otp16.rsil
- otp16.layout
- otp16.extraction
- otp16.liberty
- otp16.sdc
- later.in_pixel
- later.dsm2
- later.sky130
project:
- fe.margin
- fe.vr1_range
- fe.vh_witness
- fe.mc_combined
- dsm1.model_agree
- dsm1.count_vs_model
- dsm1.ota_gain
- dsm1.ota_ugbw
- dsm1.ota_pm
- dsm1.ota_offset
- dsm1.comp_offset
- dsm1.comp_delay
- dsm1.sampling_error
- dsm1.chain_reading
- dsm1.idd
- dsm1.c_per_count
- dsm1.conv_time
- dsm1.overflow_probe
- dsm1.chain_model
- dsm1.cmim
- dsm1.layout
- dsm1.extraction
- otp16.window_margin
- otp16.trip_spread
- otp16.mc_misreads
- otp16.stb_clk_spacing
- otp16.read_energy
- otp16.trip_witness
- otp16.slice_witness
- otp16.idle_witness
- tsense.reading
- tsense.trim_word
- fault.lvs_w_step
- fault.lvs_l_step
- fault.lvs_port_swap
- fe.err_2pt_x
- fe.err_1pt_x
- fe.supply_shift_x
- tsense.no_overflow
- tsense.area
- tsense.mc
- tsense.die_chain
- tsense.error_budget
- fault.term_cap_unit
- fault.term_ota_offset
