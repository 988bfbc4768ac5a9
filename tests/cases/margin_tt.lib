/* The margin test's stated figures for the monitor flops at tt (tests/test_margin.py), written by
   hand at the edges the sweep of their schematics finds (step 0.025 ns): each figure is at its
   limit, one step wider fails. Only what the margin test reads; times in ns. */
library (margin_tt) {
  operating_conditions (tt_025C_1v80) { voltage : 1.8; temperature : 25; }
  define (ps_window_open_rise, cell, float);
  define (ps_window_open_fall, cell, float);
  define (ps_window_close_rise, cell, float);
  define (ps_window_close_fall, cell, float);
  define (ps_guard_open_rise, cell, float);
  define (ps_guard_open_fall, cell, float);
  define (ps_guard_close_rise, cell, float);
  define (ps_guard_close_fall, cell, float);
  define (ps_guard_quiet_rise, cell, float);
  define (ps_guard_quiet_fall, cell, float);
  cell (poly_sentry__edff_r) {
    area : 1;
    ps_window_open_rise : -0.025;
    ps_window_open_fall : -0.075;
    ps_window_close_rise : 0.1;
    ps_window_close_fall : 0.125;
    pin (D) {
      direction : input; rise_capacitance : 0.001; fall_capacitance : 0.001; capacitance : 0.001;
      timing () {
        related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.075"); }
        fall_constraint (scalar) { values ("-0.1"); }
      }
    }
  }
  cell (poly_sentry__canary_r) {
    area : 1;
    ps_guard_open_rise : 0.275;
    ps_guard_open_fall : 0.4;
    ps_guard_close_rise : 0.05;
    ps_guard_close_fall : 0.1;
    ps_guard_quiet_rise : 0.3;
    ps_guard_quiet_fall : 0.425;
    pin (D) {
      direction : input; rise_capacitance : 0.001; fall_capacitance : 0.001; capacitance : 0.001;
      timing () {
        related_pin : "CLK"; timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.025"); }
        fall_constraint (scalar) { values ("-0.075"); }
      }
    }
  }
}
