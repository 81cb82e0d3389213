pnoise_resistor lone res_high_po against 4kTR
* no DC current, so the resistor shows its thermal noise alone
ir 0 rn dc 0 ac 1
xr rn 0 0 sky130_fd_pr__res_high_po w=1.41 l=3
.end
