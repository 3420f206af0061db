Pulse into an RC load, written by wrdata for the measurement tests
.param rscale=1 cscale=1

Vin in 0 pulse(0 0.7 0 10p 10p 90p 200p)
Rload in out {1k*rscale}
Cload out 0 {20f*cscale}

.control
set wr_singlescale
set wr_vecnames
tran 5p 400p
wrdata wrdata_pulse_rc.txt v(in) v(out) i(Vin)
.endc
.end
