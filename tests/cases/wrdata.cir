Reference and feedback clocks for the wrdata reader tests, fb 12.5 ps late
* run in tests/cases with ngspice -b wrdata.cir
Vref ref_src 0 pulse(0 0.7 1n 15p 15p 1.985n 4n)
Vfb fb_src 0 pulse(0 0.7 1.0125n 15p 15p 1.985n 4n)
Rref ref_src ref 100
Rfb fb_src fb 100
Cref ref 0 0.1f
Cfb fb 0 0.1f

.option method=trap
.tran 1p 180n 0 400p

.control
set num_threads=1
run
wrdata wrdata_pairs.txt v(ref) v(fb)
set wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt v(ref) v(fb)
.endc
.end
