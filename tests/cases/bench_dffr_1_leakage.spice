* Independent leakage bench for a D flop with active-low asynchronous reset, written by hand apart
* from the characterizer: one copy of the cell per state (RESET_B, CLK, D and Q), each on its own
* supply (VPWR and VPB share it), driven into its state from reset within the first nanoseconds and
* then held for milliseconds, so that nodes between two off devices settle through leakage alone.
* Gear integration (trapezoidal rings on the long steps); gmin lowered, as its default 1e-12 S
* across every junction adds picoamps. tests/test_flop_bench.py writes the copies into $${copies}
* and reads each supply current at the end and at half the hold.
.include "${models}"
.temp ${temperature}
.include "${netlist}"
.option gmin=1e-15 method=gear

.subckt bench_copy clk d rb q dd
x_dut ${dut_ports} ${cell}
.ends

${copies}

.control
tran ${step} ${stop} 0 ${step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata leakage.dat ${vectors}
.endc
.end
