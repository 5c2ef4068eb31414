// ----------------------------------------------------------------------------
// alt3lvl_seq_reset_tb.sv  sequencer outputs after reset from unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alt3lvl_seq_reset_tb;

  localparam real HALF = 500.0;
  localparam int  SEED = 20240612;

  logic        clk, rst_n;
  logic        reg_low, fc_high, vbat_good, il_pos, ton_done, zero;
  logic [13:0] outputs;

  alt3lvl_seq dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .reg_low     (reg_low),
      .fc_high     (fc_high),
      .vbat_good   (vbat_good),
      .il_pos      (il_pos),
      .ton_done    (ton_done),
      .zero        (zero),
      .g0          (outputs[13]),
      .g1          (outputs[12]),
      .g2          (outputs[11]),
      .g3          (outputs[10]),
      .damp        (outputs[9]),
      .pre_en      (outputs[8]),
      .pre_up      (outputs[7]),
      .pre_dn      (outputs[6]),
      .soft_start  (outputs[5]),
      .sns_en      (outputs[4]),
      .ton_start   (outputs[3]),
      .reg_strobe  (outputs[2]),
      .fc_strobe   (outputs[1]),
      .zero_timeout(outputs[0])
  );

  function automatic string output_name(int bit_index);
    case (bit_index)
      13:      return "g0";
      12:      return "g1";
      11:      return "g2";
      10:      return "g3";
      9:       return "damp";
      8:       return "pre_en";
      7:       return "pre_up";
      6:       return "pre_dn";
      5:       return "soft_start";
      4:       return "sns_en";
      3:       return "ton_start";
      2:       return "reg_strobe";
      1:       return "fc_strobe";
      default: return "zero_timeout";
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  bit clock_running;

  initial begin
    clk = 1'bx;
    wait (clock_running);
    clk = 1'b0;
    forever begin
      #(HALF);
      clk = !clk;
    end
  end

  // ----------------------------------------------------------------------------
  // Inputs while reset is held
  // ----------------------------------------------------------------------------
  // Each input is unknown, high impedance or toggling at random times, with
  // toggles and unknowns also on the event inputs that clock the sequencer's
  // own flops.

  int  seed = SEED;
  bit  scrambling;

  function automatic logic scrambled();
    int draw;
    draw = $unsigned($random(seed)) % 4;
    case (draw)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial
    forever begin
      #($unsigned($random(seed)) % 37 + 0.5);
      if (scrambling) {reg_low, fc_high, vbat_good, il_pos, ton_done, zero} =
          {scrambled(), scrambled(), scrambled(), scrambled(), scrambled(), scrambled()};
    end

  // ----------------------------------------------------------------------------
  // Checks after the release
  // ----------------------------------------------------------------------------

  logic [13:0] unknown, trial_unknown;

  task automatic check_outputs(string when);
    logic [13:0] now;
    now = 14'b0;
    for (int i = 0; i < 14; i++) now[i] = $isunknown(outputs[i]);
    for (int i = 13; i >= 0; i--)
      if (now[i]) $display("    %s: %s is %b", when, output_name(i), outputs[i]);
    unknown       = unknown | now;
    trial_unknown = trial_unknown | now;
  endtask

  // Reset held for a few periods from an unknown start, released at the given
  // time after a clock edge, inputs then legal, outputs sampled at several
  // times up to soft start
  task automatic trial(string name, real release_after_edge);
    trial_unknown = 14'b0;
    scrambling    = 1'b1;
    rst_n         = 1'bx;
    #(3 * HALF + 0.3);
    rst_n         = 1'b0;
    #(6 * HALF);
    @(clk);
    #(release_after_edge);
    rst_n         = 1'b1;
    #0.001;
    check_outputs({name, " at the release"});

    scrambling = 1'b0;
    #2.0;
    {reg_low, fc_high, il_pos, ton_done, zero} = 5'b0;
    vbat_good = 1'b1;
    #0.001;
    check_outputs({name, " once the inputs are legal"});

    for (int edges = 1; edges <= 4; edges++) begin
      @(clk);
      #1.0;
      check_outputs($sformatf("%s after %0d edges", name, edges));
    end

    // 500 good cycles end PRECHARGE, and the decisions of soft start follow
    repeat (1010) @(clk);
    #1.0;
    check_outputs({name, " after PRECHARGE"});
    $display("%s %s", trial_unknown == 14'b0 ? "PASS" : "FAIL", name);
  endtask

  initial begin
    unknown       = 14'b0;
    scrambling    = 1'b1;
    clock_running = 1'b0;
    rst_n         = 1'bx;
    #(2 * HALF);
    rst_n = 1'b0;
    #(HALF + 0.7);
    clock_running = 1'b1;

    trial("release_quarter_period", HALF / 2);
    trial("release_1ps_after_edge", 0.001);
    trial("release_1ns_before_edge", HALF - 1.0);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
