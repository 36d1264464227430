clock_timing: clkgen gaps, lead of P1E, phase high times and supply current
* ==============================================================================
* benches/clock_timing.sp          clkgen timing at one clock rate
* ==============================================================================

* The clock rate fclk comes from the row (0.25, 1 or 2 MHz). CLK has 1 ns
* edges and a 50 % duty cycle. Every output carries 300 fF, above the largest
* fan-out in the weight stage: P1E's 126 node-A switch gates of both arrays at
* 0.85 fF each (switch bench, crst_ff) plus their RST wiring. The transient
* runs three periods and a quarter; the post script reads the second period.
Vdd  vdd  0  {vdd}
Vclk clk  0  pulse(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
Xdut clk p1 p1b p1e p1eb p2 p2b vdd 0 clkgen
C1   p1   0  300f
C1b  p1b  0  300f
C1e  p1e  0  300f
C1eb p1eb 0  300f
C2   p2   0  300f
C2b  p2b  0  300f

.tran 0.5n {3.25/fclk} 0 2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let idd = -i(vdd)
wrdata clock_timing.dat v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) idd
.endc

.end
