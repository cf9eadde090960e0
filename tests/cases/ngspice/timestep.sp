* bad tran: diode with huge step
V1 a 0 PULSE(0 1e6 0 1p 1p 1n 2n)
D1 a 0 dmod
.model dmod d(is=1e-30 n=0.1)
.control
set num_threads=1
tran 1p 10n
.endc
.end
