"""Sign-off wrappers: DRC, LVS, guard-ring geometry and parasitic extraction.

Each tool's verdict is read from the file it writes (report, database, netlist),
because the kit's runners do not signal failure consistently through exit codes.
"""
