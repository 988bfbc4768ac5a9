* Independent bench for poly_sentry__inv_1, written by hand apart from the characterizer.
* Four copies of the cell run in one transient, each on its own supply so their currents separate:
*   x_arc      the timing arc at one grid point: A ramps up at t_up and down at t_down (PWL driver,
*              0-100 % in slew / 0.6), into the grid point's load
*   x_cap      the same at the SDC input transition and load: the point the datasheet reports,
*              and the pin-capacitance reference
*   x_lo/x_hi  A held low / high: their supply currents are the leakage of each input state
* VPWR and VPB of a copy share one source (their energies add anyway); VGND and VNB are ground.
* The waveforms are written with wrdata; the test computes every figure from them in Python.
* Fields written as $${name} are filled in by tests/test_liberty_bench.py (string.Template);
* $${models} is the corner's kit models trimmed to the netlist's devices (polysentry.signoff.models).
.include "${models}"
.temp ${temperature}
.include "${netlist}"
* gmin across every junction (1e-12 S by default) would add picoamps to the leakage
.option gmin=1e-15

v_dd_arc dd_arc 0 ${vdd}
v_a_arc a_arc 0 pwl(0 0 ${t_up} 0 ${arc_up_end} ${vdd} ${t_down} ${vdd} ${arc_down_end} 0)
x_arc ${arc_ports} ${cell}
c_arc y_arc 0 ${arc_load}

v_dd_cap dd_cap 0 ${vdd}
v_a_cap a_cap 0 pwl(0 0 ${t_up} 0 ${cap_up_end} ${vdd} ${t_down} ${vdd} ${cap_down_end} 0)
x_cap ${cap_ports} ${cell}
c_cap y_cap 0 ${cap_load}

v_dd_lo dd_lo 0 ${vdd}
x_lo ${lo_ports} ${cell}

v_dd_hi dd_hi 0 ${vdd}
v_a_hi a_hi 0 ${vdd}
x_hi ${hi_ports} ${cell}

.control
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bench.dat v(a_arc) v(y_arc) i(v_dd_arc) v(a_cap) v(y_cap) i(v_dd_cap) i(v_a_cap) i(v_dd_lo) i(v_dd_hi)
.endc
.end
