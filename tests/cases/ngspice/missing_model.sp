* missing model file
.lib /nonexistent/cornerMOSlv.lib mos_tt
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
.endc
.end
