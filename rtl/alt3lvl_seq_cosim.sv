// ----------------------------------------------------------------------------
// alt3lvl_seq_cosim.sv  d_cosim wrapper with one vector each way
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The first node in the d_cosim instance's list is the vector's top bit.
module alt3lvl_seq_cosim (
    input  logic [7:0]  in_bits,
    output logic [12:0] out_bits
);

`ifdef SETTLED
  // Benches that start from a settled state (.ic) shorten the precharge count
  // and leave soft start after its first pulse.
  localparam int PRECHARGE_CYCLES = 2;
  localparam int SOFT_PULSES      = 1;
`elsif PRECHARGED
  // The start-up benches begin where the precharge bench ends, so only the
  // precharge count is shortened and soft start is kept whole.
  localparam int PRECHARGE_CYCLES = 2;
  localparam int SOFT_PULSES      = 64;
`else
  localparam int PRECHARGE_CYCLES = 500;
  localparam int SOFT_PULSES      = 64;
`endif

`ifdef REFRESH_SHORT
  // The idle balance bench gives every check a leg, every 16 cycles, so that
  // a run of 120 us holds several. No drift is ever known there.
  localparam int CHECK_CYCLES       = 16;
  localparam int TICK_CYCLES        = 16;
  localparam int REFRESH_CYCLES     = 16;
  localparam int DRIFT_CYCLES       = 0;
  localparam int RESET_DRIFT_CYCLES = 0;
`else
  localparam int CHECK_CYCLES       = 32;
  localparam int TICK_CYCLES        = 32;
  localparam int REFRESH_CYCLES     = 4096;
  localparam int DRIFT_CYCLES       = 32768;
  localparam int RESET_DRIFT_CYCLES = 4096;
`endif

  alt3lvl_seq #(
      .PRECHARGE_CYCLES  (PRECHARGE_CYCLES),
      .SOFT_PULSES       (SOFT_PULSES),
      .CHECK_CYCLES      (CHECK_CYCLES),
      .TICK_CYCLES       (TICK_CYCLES),
      .REFRESH_CYCLES    (REFRESH_CYCLES),
      .DRIFT_CYCLES      (DRIFT_CYCLES),
      .RESET_DRIFT_CYCLES(RESET_DRIFT_CYCLES)
  ) sequencer (
      .clk         (in_bits[7]),
      .rst_n       (in_bits[6]),
      .reg_low     (in_bits[5]),
      .fc_high     (in_bits[4]),
      .vbat_good   (in_bits[3]),
      .il_pos      (in_bits[2]),
      .ton_done    (in_bits[1]),
      .zero        (in_bits[0]),
      .g0          (out_bits[12]),
      .g1          (out_bits[11]),
      .g2          (out_bits[10]),
      .g3          (out_bits[9]),
      .damp        (out_bits[8]),
      .pre_en      (),
      .pre_up      (out_bits[7]),
      .pre_dn      (out_bits[6]),
      .soft_start  (out_bits[5]),
      .sns_en      (out_bits[4]),
      .ton_start   (out_bits[3]),
      .reg_strobe  (out_bits[2]),
      .fc_strobe   (out_bits[1]),
      .zero_timeout(out_bits[0])
  );

endmodule
