tune ring_vco at both ends of the locked tuning range
.include cells/ring_vco.spice
.include cells/vco_ready.spice
.include benches/io.spice

.param vtune=0.2
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vtune vtune_src 0 {vtune}
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xio vio 0 vtune_src vtune en_src en ckout div vco_bench_io
xdut vdd 0 vtune en ckout ready ring_vco

.control
set wr_singlescale
set wr_vecnames
save v(xdut.outp) v(xdut.outn) v(ckout)

* VTUNE 0.2 V
tran 5p 110n
wrdata tune_low.txt v(xdut.outp) v(xdut.outn) v(ckout)

* VTUNE 1.4 V
alterparam vtune=1.4
reset
tran 5p 110n
wrdata tune_high.txt v(xdut.outp) v(xdut.outn) v(ckout)
.endc
.end
