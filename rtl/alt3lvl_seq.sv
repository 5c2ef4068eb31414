// ----------------------------------------------------------------------------
// alt3lvl_seq.sv  PFM sequencer with redundant state selection
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alt3lvl_seq #(
    parameter int PRECHARGE_CYCLES   = 500,
    parameter int SOFT_PULSES        = 64,
    parameter int ZERO_EDGES         = 6,
    parameter int CHECK_CYCLES       = 32,
    parameter int TICK_CYCLES        = 32,
    parameter int REFRESH_CYCLES     = 4096,
    parameter int DRIFT_CYCLES       = 32768,
    parameter int RESET_DRIFT_CYCLES = 4096
) (
    input  logic clk,
    input  logic rst_n,
    input  logic reg_low,
    input  logic fc_high,
    input  logic vbat_good,
    input  logic il_pos,
    input  logic ton_done,
    input  logic zero,
    output logic g0,
    output logic g1,
    output logic g2,
    output logic g3,
    output logic damp,
    output logic pre_en,
    output logic pre_up,
    output logic pre_dn,
    output logic soft_start,
    output logic sns_en,
    output logic ton_start,
    output logic reg_strobe,
    output logic fc_strobe,
    output logic zero_timeout
);

  typedef enum logic [1:0] {
    PRECHARGE = 2'd0,
    SOFT      = 2'd1,
    RUN       = 2'd2
  } mode_t;

  typedef enum logic [1:0] {
    REFRESH_NONE   = 2'd0,
    REFRESH_STROBE = 2'd1,
    REFRESH_LEG    = 2'd2,
    REFRESH_HOLD   = 2'd3
  } refresh_t;

  typedef struct packed {
    mode_t      mode;
    logic [9:0] count;
    logic       decided;
    logic       pulse;
    logic       half_s2;
    logic       sign;
    logic       pre_strobe;
    logic       bad;
    logic       ton_cut;
    logic [2:0] zero_edges;
    logic       timeout;
    refresh_t   refresh;
    logic       leg_up;
    logic       fc_last;
    logic       pushed;
    logic       drift_up;
    logic       drift_mark;
    logic       push_mark;
  } state_t;

  // After reset the drift is taken as rising, because M0's off current into
  // TOP is the one leakage that can outrun a leg.
  localparam state_t RESET_STATE = {PRECHARGE, 10'd0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 3'd0, 1'b0,
                                    REFRESH_NONE, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0};

  state_t state, state_rise, state_fall;
  logic   ton_seen, pos_seen, zero_seen, sign_fell, reg_rose;
  logic   stage_done, reg_high;
  logic   refresh_due;

  // ----------------------------------------------------------------------------
  // Pulse events
  // ----------------------------------------------------------------------------
  // The on-time end, the first positive current and the zero-current turn-off
  // arrive between clock edges and act at once. Each is caught in a flop that is
  // cleared whenever no pulse runs.

  always_ff @(posedge ton_done or negedge state.pulse)
    if (!state.pulse) ton_seen <= 1'b0;
    else ton_seen <= 1'b1;

  always_ff @(posedge il_pos or negedge state.pulse)
    if (!state.pulse) pos_seen <= 1'b0;
    else pos_seen <= 1'b1;

  always_ff @(posedge zero or negedge state.pulse)
    if (!state.pulse) zero_seen <= 1'b0;
    else zero_seen <= 1'b1;

  // A falling sign ends the zero state without the sensor's zero latch, so a
  // lost ZERO cannot hold M2 and M3 on while the coil current turns negative.
  always_ff @(negedge il_pos or negedge state.pulse)
    if (!state.pulse) sign_fell <= 1'b0;
    else sign_fell <= pos_seen;

  assign stage_done = zero_seen || sign_fell;

  // ----------------------------------------------------------------------------
  // Decision event
  // ----------------------------------------------------------------------------
  // REGLOW seen rising holds the fccomp strobe and the decision to the end of
  // the decision period, so a dip of REGLOW can only lengthen the strobe. An
  // edge, not a level, because a comparator that holds its last answer shows
  // a stale REGLOW when the decision opens.

  always_ff @(posedge reg_low or negedge state.decided)
    if (!state.decided) reg_rose <= 1'b0;
    else reg_rose <= 1'b1;

  assign reg_high = reg_low || reg_rose;

  // ----------------------------------------------------------------------------
  // Idle balance timers
  // ----------------------------------------------------------------------------
  // At no load fccomp is strobed only by a decision with VOUT low, so nothing
  // would hold VFLY against leakage. After CHECK_CYCLES without an fccomp
  // strobe, an idle check strobes it once and may turn on one precharge leg.
  // A leg follows a reading on the side that the known drift moves VFLY away
  // from. With no drift known, it follows any reading after REFRESH_CYCLES
  // without a leg or a pulse. A drift is seen when a reading changes with no
  // leg or pulse since the last one, and is known for DRIFT_CYCLES. The drift
  // taken at reset is known for RESET_DRIFT_CYCLES. Each timer is due after
  // its last whole tick, so up to one tick early.
  //
  // The quiet and drift timers count ticks of TICK_CYCLES and sit on a gated
  // clock, so between ticks only the check counter and the prescaler run.
  // They count on the rising edge only and restart on a toggle of the
  // state's marks, which either edge can flip.

  localparam int QUIET_TICKS       = REFRESH_CYCLES / TICK_CYCLES;
  localparam int DRIFT_TICKS       = DRIFT_CYCLES / TICK_CYCLES;
  localparam int RESET_DRIFT_TICKS = RESET_DRIFT_CYCLES / TICK_CYCLES;
  localparam int TIMER_BITS        = $clog2((DRIFT_TICKS > QUIET_TICKS ? DRIFT_TICKS : QUIET_TICKS) + 1);

  typedef struct packed {
    logic [TIMER_BITS-1:0] quiet;
    logic [TIMER_BITS-1:0] drift;
    logic                  push_seen;
    logic                  drift_seen;
  } timers_t;

  if (QUIET_TICKS < 1 || DRIFT_TICKS < RESET_DRIFT_TICKS || RESET_DRIFT_TICKS < 0 ||
      REFRESH_CYCLES % TICK_CYCLES != 0 || DRIFT_CYCLES % TICK_CYCLES != 0 || RESET_DRIFT_CYCLES % TICK_CYCLES != 0)
    begin : bad_counts
    $error("alt3lvl_seq: idle counts must be whole ticks, with the reset drift within DRIFT_CYCLES");
  end

  localparam logic [TIMER_BITS-1:0] DRIFT_RESET = TIMER_BITS'(DRIFT_TICKS - RESET_DRIFT_TICKS);
  localparam timers_t TIMERS_RESET = {TIMER_BITS'(0), DRIFT_RESET, 1'b0, 1'b0};

  logic [$clog2(CHECK_CYCLES)-1:0] idle_cycles;
  logic [$clog2(TICK_CYCLES)-1:0]  prescale;
  timers_t                         timers, timers_next;
  logic                            tick, strobed_fall, quiet_due, drift_known;
  logic                            timers_clock;

  // A strobe that ends at a falling edge is caught there.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) strobed_fall <= 1'b0;
    else strobed_fall <= fc_strobe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) idle_cycles <= '0;
    else if (state.mode == PRECHARGE || fc_strobe || strobed_fall || state.refresh != REFRESH_NONE) idle_cycles <= '0;
    else if (!refresh_due) idle_cycles <= idle_cycles + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) prescale <= '0;
    else if (tick) prescale <= '0;
    else prescale <= prescale + 1'b1;

  assign tick = prescale == TICK_CYCLES - 1;

  always_comb begin
    timers_next            = timers;
    timers_next.push_seen  = state.push_mark;
    timers_next.drift_seen = state.drift_mark;
    if (state.mode == PRECHARGE || state.push_mark != timers.push_seen) timers_next.quiet = '0;
    else if (tick && !quiet_due) timers_next.quiet = timers.quiet + 1'b1;
    if (state.mode == PRECHARGE) timers_next.drift = DRIFT_RESET;
    else if (state.drift_mark != timers.drift_seen) timers_next.drift = '0;
    else if (tick && drift_known) timers_next.drift = timers.drift + 1'b1;
  end

  alt3lvl_seq_gate #(.FALLING(1'b0)) timers_gate (
      .clk   (clk),
      .enable(timers_next != timers),
      .gated (timers_clock)
  );

  always_ff @(posedge timers_clock or negedge rst_n)
    if (!rst_n) timers <= TIMERS_RESET;
    else timers <= timers_next;

  // A strobe caught at the last falling edge has not yet cleared the count,
  // and must not let a check that ended there start a second one.
  assign refresh_due = idle_cycles == CHECK_CYCLES - 1 && !strobed_fall;
  assign quiet_due   = timers.quiet == QUIET_TICKS;
  assign drift_known = timers.drift != DRIFT_TICKS;

  // ----------------------------------------------------------------------------
  // Decisions at both clock edges
  // ----------------------------------------------------------------------------
  // Every signal that a decision reads is an argument, so that the continuous
  // assignments below follow each of them.

  typedef struct packed {
    logic vbat_good;
    logic reg_high;
    logic fc_high;
    logic refresh_due;
    logic quiet_due;
    logic drift_known;
    logic ton_seen;
    logic pos_seen;
    logic stage_done;
  } seen_t;

  seen_t seen;

  assign seen = {vbat_good, reg_high, fc_high, refresh_due, quiet_due, drift_known, ton_seen, pos_seen, stage_done};

  function automatic state_t next_state(state_t now, logic rising, seen_t seen);
    state_t next = now;
    logic   crossed, leg;

    next.timeout = 1'b0;
    if (now.mode == PRECHARGE) begin
      next.pulse      = 1'b0;
      next.decided    = 1'b0;
      next.refresh    = REFRESH_NONE;
      next.pushed     = 1'b1;
      next.drift_up   = 1'b1;
      next.pre_strobe = rising;
      // A single low reading holds the count, a second one within the count
      // clears it. Readings are tested for a good level, so an unknown one
      // counts as low.
      if (rising) begin
        if (seen.vbat_good) begin
          if (now.count == '0) next.bad = 1'b0;
          if (now.count + 10'd1 >= PRECHARGE_CYCLES) begin
            next.mode  = SOFT;
            next.count = '0;
            next.bad   = 1'b0;
          end else next.count = now.count + 10'd1;
        end else begin
          if (now.bad) next.count = '0;
          next.bad = 1'b1;
        end
      end
      return next;
    end

    // VBAT-good is fresh only at the edge that ends an fccomp strobe. Two low
    // readings in a row return to PRECHARGE, so one wrong comparator decision
    // does not restart the converter.
    next.pre_strobe = 1'b0;
    if ((now.decided && seen.reg_high) || now.refresh == REFRESH_STROBE) begin
      next.bad = 1'b1;
      if (seen.vbat_good) next.bad = 1'b0;
      else if (now.bad) begin
        next.mode    = PRECHARGE;
        next.count   = '0;
        next.pulse   = 1'b0;
        next.decided = 1'b0;
        next.refresh = REFRESH_NONE;
        return next;
      end
    end

    // Idle check: one fccomp strobe, then at most one precharge leg toward
    // VBAT/2 for one clock period. It starts only where a decision would
    // start, so no pulse or decision is running.
    case (now.refresh)
      REFRESH_STROBE: begin
        crossed = !now.pushed && seen.fc_high != now.fc_last;
        if (crossed) begin
          next.drift_up   = seen.fc_high;
          next.drift_mark = !now.drift_mark;
        end
        leg          = (seen.quiet_due && !seen.drift_known) ||
                       ((crossed || seen.drift_known) && next.drift_up == seen.fc_high);
        next.fc_last = seen.fc_high;
        next.pushed  = leg;
        if (leg) begin
          next.refresh   = REFRESH_LEG;
          next.leg_up    = !seen.fc_high;
          next.push_mark = !now.push_mark;
        end else next.refresh = REFRESH_NONE;
        return next;
      end
      REFRESH_LEG: begin
        next.refresh = REFRESH_HOLD;
        return next;
      end
      REFRESH_HOLD: begin
        next.refresh = REFRESH_NONE;
        return next;
      end
      default: ;
    endcase
    if (!now.pulse && !now.decided && seen.refresh_due) begin
      next.refresh = REFRESH_STROBE;
      return next;
    end

    // The longest on-time is shorter than a half period, so an on-time still
    // running at the next edge has lost its end and is cut there.
    if (now.pulse && !seen.ton_seen && !now.ton_cut) begin
      next.ton_cut = 1'b1;
      return next;
    end

    // A zero state still running here has lost its sensor. With no positive
    // current it ends at the first edge, otherwise after ZERO_EDGES edges,
    // which outlast the zero state of the first soft-start pulse into an empty
    // output (about 1.6 us at ss and 3.3 V, 2.33 us for a lossless LC). Either
    // end keeps the sign, restarts soft start and raises zero_timeout.
    if (now.pulse && !seen.stage_done) begin
      if (!seen.pos_seen || now.zero_edges + 3'd1 >= ZERO_EDGES) begin
        next.pulse   = 1'b0;
        next.decided = 1'b0;
        next.mode    = SOFT;
        next.count   = '0;
        next.timeout = 1'b1;
      end else next.zero_edges = now.zero_edges + 3'd1;
      return next;
    end

    if (now.pulse) begin
      next.pulse = 1'b0;
      if (seen.pos_seen) next.sign = 1'b1;
    end

    if (!now.decided) next.decided = 1'b1;
    else begin
      next.decided = 1'b0;
      if (seen.reg_high) begin
        next.pulse      = 1'b1;
        next.ton_cut    = 1'b0;
        next.zero_edges = '0;
        next.half_s2    = seen.fc_high ^ next.sign;

        // A pulse moves VFLY toward VBAT/2 as a leg does.
        next.fc_last   = seen.fc_high;
        next.pushed    = 1'b1;
        next.push_mark = !now.push_mark;

        // Soft start also ends after a fixed number of pulses, because a load
        // present at start-up can hold VOUT under VREF at the halved on-time.
        if (now.mode == SOFT) begin
          if (now.count + 10'd1 >= SOFT_PULSES) begin
            next.mode  = RUN;
            next.count = '0;
          end else next.count = now.count + 10'd1;
        end
      end else if (now.mode == SOFT) begin
        next.mode  = RUN;
        next.count = '0;
      end
    end
    return next;
  endfunction

  // Dual-edge register: the state is the XOR of a rising-edge and a
  // falling-edge bank, so only one bank changes at each edge and the state
  // never glitches. Idle in RUN only the decision flag moves, so every other
  // bit sits on a clock that is gated off unless its next value differs.

  // The decision flag alone, in the field order of RESET_STATE
  localparam state_t FAST = {2'd0, 10'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 3'd0, 1'b0,
                             2'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

  state_t next_rise, next_fall, rise_fast, rise_slow, fall_fast, fall_slow;
  logic   rise_clock, fall_clock;

  assign next_rise = next_state(state, 1'b1, seen);
  assign next_fall = next_state(state, 1'b0, seen);

  alt3lvl_seq_gate #(.FALLING(1'b0)) rise_gate (
      .clk   (clk),
      .enable(|((next_rise ^ state) & ~FAST)),
      .gated (rise_clock)
  );

  alt3lvl_seq_gate #(.FALLING(1'b1)) fall_gate (
      .clk   (clk),
      .enable(|((next_fall ^ state) & ~FAST)),
      .gated (fall_clock)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_fast <= RESET_STATE & FAST;
    else rise_fast <= (next_rise ^ state_fall) & FAST;

  always_ff @(posedge rise_clock or negedge rst_n)
    if (!rst_n) rise_slow <= RESET_STATE & ~FAST;
    else rise_slow <= (next_rise ^ state_fall) & ~FAST;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_fast <= '0;
    else fall_fast <= (next_fall ^ state_rise) & FAST;

  always_ff @(negedge fall_clock or negedge rst_n)
    if (!rst_n) fall_slow <= '0;
    else fall_slow <= (next_fall ^ state_rise) & ~FAST;

  assign state_rise = rise_fast | rise_slow;
  assign state_fall = fall_fast | fall_slow;
  assign state      = state_rise ^ state_fall;

  // ----------------------------------------------------------------------------
  // Commands
  // ----------------------------------------------------------------------------

  logic running, on_time, zero_state, stage_idle, leg_on;

  assign running    = state.mode != PRECHARGE;
  assign on_time    = running && state.pulse && !ton_seen && !state.ton_cut;
  assign zero_state = running && state.pulse && (ton_seen || state.ton_cut) && !stage_done;
  assign stage_idle = !state.pulse || stage_done;
  assign leg_on     = state.refresh == REFRESH_LEG || state.refresh == REFRESH_HOLD;

  assign g0           = on_time && state.half_s2;
  assign g1           = on_time && !state.half_s2;
  assign g2           = (on_time && state.half_s2) || zero_state;
  assign g3           = !(on_time && state.half_s2);
  assign damp         = stage_idle;
  assign pre_en       = !running;
  assign pre_up       = !running || (leg_on && state.leg_up);
  assign pre_dn       = !running || (leg_on && !state.leg_up);
  assign soft_start   = state.mode == SOFT;
  assign sns_en       = running && state.pulse && (ton_seen || state.ton_cut);
  assign ton_start    = running && state.pulse;
  assign reg_strobe   = running && state.decided;
  assign fc_strobe    = running ? (state.decided && reg_high) || state.refresh == REFRESH_STROBE : state.pre_strobe;
  assign zero_timeout = state.timeout;

endmodule


// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// The latch is open while the clock rests before the active edge, so the
// gated clock can neither glitch nor clip a pulse. FALLING gates a clock for
// falling-edge flops, which rests high.

module alt3lvl_seq_gate #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  logic held;

  always_latch
    if (clk == FALLING) held <= enable;

  assign gated = FALLING ? clk | !held : clk & held;

endmodule
