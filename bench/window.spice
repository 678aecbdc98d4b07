* Modulator clock and measured window, for bench/runs.tcl and bench/trim.sp
* First rising edge, settling cycles, then the 256 cycles of the weighted density.
.param period=976.5625e-9 first_edge=10.5e-6 settle_cycles=32 measured_cycles=256
.csparam window_open={first_edge+settle_cycles*period}
.csparam first_edge_time={first_edge}
