* Independent bench for a D flop with active-low asynchronous reset and a monitor output (pins as
* poly_sentry__edff_r and __canary_r: CLK D RESET_B, the four supplies, Q and the monitor ERR or
* WARN), written by hand apart from the characterizer: one copy of the cell, its inputs driven by
* the PWL points tests/test_monitor_bench.py writes into $${clk}, $${d} and $${rb}
* (string.Template), Q and the monitor each loaded with $${load}. The test reads the inputs, Q and
* the monitor back from the waveforms written with wrdata and computes every figure itself: the
* monitor's arcs from one timeline, or one offset of the shadow's hold search.
* $${models} is the corner's kit models trimmed to the netlist's devices (polysentry.signoff.models).
.include "${models}"
.temp ${temperature}
.include "${netlist}"

v_dd dd 0 ${vdd}
v_clk clk 0 pwl(${clk})
v_d d 0 pwl(${d})
v_rb rb 0 pwl(${rb})
x_dut ${dut_ports} ${cell}
c_q q 0 ${load}
c_mon mon 0 ${load}

.control
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bench.dat v(clk) v(d) v(rb) v(q) v(mon)
.endc
.end
