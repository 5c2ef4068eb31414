// ----------------------------------------------------------------------------
// alt3lvl_seq_idle_tb.sv  idle balance against a behavioural flying capacitor
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alt3lvl_seq_idle_tb;

  // ----------------------------------------------------------------------------
  // Board and limits
  // ----------------------------------------------------------------------------
  // VFLY is followed as its error from VBAT/2 in percent. A leg moves it by
  // LEG_STEP over one clock period, a pulse by PULSE_STEP toward VBAT/2, and
  // leakage by the case's drift. fccomp decides 345 ns into its strobe.

  localparam real HALF        = 500.0;
  localparam real TIME_STEP   = 100.0;
  localparam real FC_DECIDE   = 345.0;
  localparam real PULSE_STEP  = 3.6;
  localparam real RUN_TIME    = 9.0e6;
  localparam real LIMIT       = 5.0;

  // ----------------------------------------------------------------------------
  // Sequencer with the product's idle counts
  // ----------------------------------------------------------------------------

  logic clk, rst_n;
  logic reg_low, fc_high, vbat_good, il_pos, ton_done, zero;
  logic g0, g1, g2, g3, damp, pre_en, pre_up, pre_dn, soft_start, sns_en, ton_start, reg_strobe, fc_strobe;
  logic zero_timeout;

  alt3lvl_seq #(
      .PRECHARGE_CYCLES(2),
      .SOFT_PULSES     (1)
  ) dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .reg_low     (reg_low),
      .fc_high     (fc_high),
      .vbat_good   (vbat_good),
      .il_pos      (il_pos),
      .ton_done    (ton_done),
      .zero        (zero),
      .g0          (g0),
      .g1          (g1),
      .g2          (g2),
      .g3          (g3),
      .damp        (damp),
      .pre_en      (pre_en),
      .pre_up      (pre_up),
      .pre_dn      (pre_dn),
      .soft_start  (soft_start),
      .sns_en      (sns_en),
      .ton_start   (ton_start),
      .reg_strobe  (reg_strobe),
      .fc_strobe   (fc_strobe),
      .zero_timeout(zero_timeout)
  );

  initial clk = 1'b0;
  always #(HALF) clk = !clk;

  // ----------------------------------------------------------------------------
  // Flying capacitor, fccomp and the pulse's stage
  // ----------------------------------------------------------------------------

  real error, drift, offset, leg_step, worst;
  int  legs, pulses;

  always #(TIME_STEP) begin
    error = error + drift * TIME_STEP * 1e-6;
    if (rst_n === 1'b1 && pre_up === 1'b1 && pre_dn !== 1'b1) error = error + leg_step * TIME_STEP / (2 * HALF);
    if (rst_n === 1'b1 && pre_dn === 1'b1 && pre_up !== 1'b1) error = error - leg_step * TIME_STEP / (2 * HALF);
    if (error > worst) worst = error;
    if (-error > worst) worst = -error;
  end

  always @(posedge fc_strobe) begin
    #(FC_DECIDE);
    fc_high = error > offset;
  end

  always @(posedge pre_up) if (pre_dn !== 1'b1 && !pre_en) legs = legs + 1;
  always @(posedge pre_dn) if (pre_up !== 1'b1 && !pre_en) legs = legs + 1;

  // One pulse with a normal on-time end and zero crossing, then no load
  always @(posedge ton_start) begin
    pulses = pulses + 1;
    #(50.0) il_pos = 1'b1;
    #(250.0) ton_done = 1'b1;
    error = error + (fc_high ? -PULSE_STEP : PULSE_STEP);
    #(300.0) il_pos = 1'b0;
    zero = 1'b1;
    #(20.0) ton_done = 1'b0;
    reg_low = 1'b0;
  end

  always @(negedge ton_start) zero = 1'b0;

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  int failures;

  task automatic run_case(real case_drift, real start, real case_offset, real step, bit pulse);
    string name, start_kind;

    start_kind = "nopulse";
    if (pulse) start_kind = "pulse";
    name = $sformatf("idle_drift%0d_start%0d_offset%0d_step%0d_%s", $rtoi(case_drift * 10), $rtoi(start * 10),
                     $rtoi(case_offset * 100), $rtoi(step * 100), start_kind);
    rst_n     = 1'b0;
    reg_low   = pulse;
    vbat_good = 1'b1;
    fc_high   = 1'b0;
    il_pos    = 1'b0;
    ton_done  = 1'b0;
    zero      = 1'b0;
    drift     = case_drift;
    offset    = case_offset;
    leg_step  = step;
    error     = start;
    worst     = start < 0 ? -start : start;
    legs      = 0;
    pulses    = 0;
    #(4 * HALF);
    rst_n = 1'b1;
    #(RUN_TIME);

    $display("    %s: worst %.2f %%, %0d legs, %0d pulses", name, worst, legs, pulses);
    $display("%s %s", worst <= LIMIT ? "PASS" : "FAIL", name);
    if (worst > LIMIT) begin
      failures = failures + 1;
      $display("failed: %s", name);
    end
  endtask

  real drifts[] = '{-0.5, -0.2, 0.0, 0.2, 1.0, 4.0, 16.0, 28.0, 40.0};
  real starts[] = '{-3.0, 0.0, 3.0};
  real offsets[] = '{-0.87, 0.87};
  real steps[] = '{1.3, 1.83};

  initial begin
    failures = 0;
    foreach (drifts[d])
      foreach (starts[s])
        foreach (offsets[o])
          foreach (steps[k])
            for (int pulse = 0; pulse < 2; pulse++) run_case(drifts[d], starts[s], offsets[o], steps[k], pulse[0]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
