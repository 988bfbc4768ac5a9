* Independent bench for a D flop with active-low asynchronous reset (pins as dfrtp_1: CLK D RESET_B
* Q and the four supplies), written by hand apart from the characterizer. Four copies of the cell
* run in one transient, each on its own supply so their currents separate (VPWR and VPB share it;
* VGND and VNB are ground), each with its own PWL inputs (0-100 % in slew / 0.6):
*   arc_g    the arcs at one grid point (its slew for the measured edges, its load): RESET_B up,
*            D up, CLK up (Q rises), CLK down, D down, CLK up (Q falls), CLK down, D up, CLK up,
*            CLK down, RESET_B down (Q clears)
*   arc_s    the same at the SDC input transition and output load
*   pins_g   each input's own edges that leave Q as it is, at the grid point's slew
*   pins_s   the same at the SDC input transition: the pin-capacitance reference
* tests/test_flop_bench.py writes each timeline into the $${...} fields (string.Template) and
* computes every figure in Python from the waveforms written with wrdata.
* $${models} is the corner's kit models trimmed to the netlist's devices (polysentry.signoff.models).
.include "${models}"
.temp ${temperature}
.include "${netlist}"

.subckt bench_copy clk d rb q dd
x_dut ${dut_ports} ${cell}
.ends

v_dd_arc_g dd_arc_g 0 ${vdd}
v_clk_arc_g clk_arc_g 0 pwl(${clk_arc_g})
v_d_arc_g d_arc_g 0 pwl(${d_arc_g})
v_rb_arc_g rb_arc_g 0 pwl(${rb_arc_g})
x_arc_g clk_arc_g d_arc_g rb_arc_g q_arc_g dd_arc_g bench_copy
c_arc_g q_arc_g 0 ${load_g}

v_dd_arc_s dd_arc_s 0 ${vdd}
v_clk_arc_s clk_arc_s 0 pwl(${clk_arc_s})
v_d_arc_s d_arc_s 0 pwl(${d_arc_s})
v_rb_arc_s rb_arc_s 0 pwl(${rb_arc_s})
x_arc_s clk_arc_s d_arc_s rb_arc_s q_arc_s dd_arc_s bench_copy
c_arc_s q_arc_s 0 ${load_s}

v_dd_pins_g dd_pins_g 0 ${vdd}
v_clk_pins_g clk_pins_g 0 pwl(${clk_pins_g})
v_d_pins_g d_pins_g 0 pwl(${d_pins_g})
v_rb_pins_g rb_pins_g 0 pwl(${rb_pins_g})
x_pins_g clk_pins_g d_pins_g rb_pins_g q_pins_g dd_pins_g bench_copy
c_pins_g q_pins_g 0 ${load_s}

v_dd_pins_s dd_pins_s 0 ${vdd}
v_clk_pins_s clk_pins_s 0 pwl(${clk_pins_s})
v_d_pins_s d_pins_s 0 pwl(${d_pins_s})
v_rb_pins_s rb_pins_s 0 pwl(${rb_pins_s})
x_pins_s clk_pins_s d_pins_s rb_pins_s q_pins_s dd_pins_s bench_copy
c_pins_s q_pins_s 0 ${load_s}

.control
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bench.dat ${vectors}
.endc
.end
