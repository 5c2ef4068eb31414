// ----------------------------------------------------------------------------
// quiescent_legs.sv  idle checks and refresh legs per second at no load
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module quiescent_legs;

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------
  // VFLY is followed as its error from VBAT/2 in percent. Leakage moves it by
  // +drift=%/ms, a leg up by +step_up=% and a leg down by +step_down=%, and
  // fccomp reads it without offset 345 ns into its strobe. The counts start
  // after +settle= ms and run for +seconds= s.

  localparam real HALF      = 500.0;
  localparam real FC_DECIDE = 345.0;

  real drift, step_up, step_down, settle_ms, seconds;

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
  ) dut (.*);

  initial clk = 1'b0;
  always #(HALF) clk = !clk;

  // ----------------------------------------------------------------------------
  // Flying capacitor
  // ----------------------------------------------------------------------------
  // The error is brought up to date only at the events that read or move it.

  real error, updated;
  int  checks, legs_up, legs_down, pulses;

  task automatic advance();
    error   = error + drift * ($realtime - updated) * 1e-6;
    updated = $realtime;
  endtask

  always @(posedge fc_strobe) begin
    checks = checks + 1;
    #(FC_DECIDE);
    advance();
    fc_high = error > 0.0;
  end

  always @(posedge pre_up)
    if (pre_en === 1'b0 && pre_dn !== 1'b1) begin
      advance();
      error   = error + step_up;
      legs_up = legs_up + 1;
    end

  always @(posedge pre_dn)
    if (pre_en === 1'b0 && pre_up !== 1'b1) begin
      advance();
      error     = error - step_down;
      legs_down = legs_down + 1;
    end

  always @(posedge ton_start) pulses = pulses + 1;

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  function automatic real setting(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: quiescent_legs needs +%s=", name);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    drift     = setting("drift");
    step_up   = setting("step_up");
    step_down = setting("step_down");
    settle_ms = setting("settle");
    seconds   = setting("seconds");
    if (step_up <= 0.0 || step_down <= 0.0 || settle_ms < 0.0 || seconds <= 0.0) begin
      $display("error: quiescent_legs needs positive steps and run time and a settle time of 0 or more");
      $fatal(1);
    end

    rst_n     = 1'b0;
    reg_low   = 1'b0;
    fc_high   = 1'b0;
    vbat_good = 1'b1;
    il_pos    = 1'b0;
    ton_done  = 1'b0;
    zero      = 1'b0;
    error     = 0.0;
    updated   = 0.0;
    #(4 * HALF);
    rst_n = 1'b1;

    #(settle_ms * 1e6);
    checks    = 0;
    legs_up   = 0;
    legs_down = 0;
    pulses    = 0;
    #(seconds * 1e9);

    advance();
    $display("seconds = %g", seconds);
    $display("checks = %0d", checks);
    $display("legs_up = %0d", legs_up);
    $display("legs_down = %0d", legs_down);
    $display("pulses = %0d", pulses);
    $display("error_end_pct = %g", error);
    $finish;
  end

endmodule
