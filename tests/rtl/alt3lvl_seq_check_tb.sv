// ----------------------------------------------------------------------------
// alt3lvl_seq_check_tb.sv  sequencer against a reference model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alt3lvl_seq_check_tb;

  // ----------------------------------------------------------------------------
  // Timing
  // ----------------------------------------------------------------------------

  localparam real HALF        = 500.0;
  localparam real SETTLE      = 0.001;
  localparam real CLEARANCE   = 0.002;
  localparam real REG_RETURN  = 0.5;
  localparam real FC_DECIDE   = 345.0;
  localparam real RAMP_RESET  = 1.0;
  localparam real SENSE_RESET = 1.0;
  localparam int  SEED        = 20240611;
  localparam int  RANDOM_PULSES = 10000;
  localparam real RANDOM_LIMIT  = 5.0e7;
  localparam real CASE_LIMIT    = 2.0e5;
  localparam int  MAX_REPORTS = 8;

  // Short counts keep a case within a few hundred edges. The full counts run
  // on a second instance.
  localparam int SHORT_PRECHARGE = 4;
  localparam int SHORT_SOFT      = 3;
  localparam int FULL_PRECHARGE  = 500;
  localparam int FULL_SOFT       = 64;
  localparam int ZERO_EDGES      = 6;
  localparam int SHORT_CHECK     = 16;
  localparam int SHORT_TICK      = 8;
  localparam int SHORT_REFRESH   = 64;
  localparam int SHORT_DRIFT     = 96;
  localparam int SHORT_RESET     = 48;
  localparam int FULL_CHECK      = 32;
  localparam int FULL_TICK       = 32;
  localparam int FULL_REFRESH    = 4096;
  localparam int FULL_DRIFT      = 32768;
  localparam int FULL_RESET      = 4096;

  // ----------------------------------------------------------------------------
  // Sequencers
  // ----------------------------------------------------------------------------

  logic clk, rst_n;
  logic reg_low, fc_high, vbat_good, il_pos, ton_done, zero;
  logic g0, g1, g2, g3, damp, pre_en, pre_up, pre_dn, soft_start, sns_en, ton_start, reg_strobe, fc_strobe;
  logic zero_timeout;

  wire [13:0] short_out, full_out;
  bit         full;

  alt3lvl_seq #(
      .PRECHARGE_CYCLES(SHORT_PRECHARGE),
      .SOFT_PULSES     (SHORT_SOFT),
      .ZERO_EDGES      (ZERO_EDGES),
      .CHECK_CYCLES      (SHORT_CHECK),
      .TICK_CYCLES       (SHORT_TICK),
      .REFRESH_CYCLES    (SHORT_REFRESH),
      .DRIFT_CYCLES      (SHORT_DRIFT),
      .RESET_DRIFT_CYCLES(SHORT_RESET)
  ) dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .reg_low     (reg_low),
      .fc_high     (fc_high),
      .vbat_good   (vbat_good),
      .il_pos      (il_pos),
      .ton_done    (ton_done),
      .zero        (zero),
      .g0          (short_out[13]),
      .g1          (short_out[12]),
      .g2          (short_out[11]),
      .g3          (short_out[10]),
      .damp        (short_out[9]),
      .pre_en      (short_out[8]),
      .pre_up      (short_out[7]),
      .pre_dn      (short_out[6]),
      .soft_start  (short_out[5]),
      .sns_en      (short_out[4]),
      .ton_start   (short_out[3]),
      .reg_strobe  (short_out[2]),
      .fc_strobe   (short_out[1]),
      .zero_timeout(short_out[0])
  );

  alt3lvl_seq #(
      .PRECHARGE_CYCLES(FULL_PRECHARGE),
      .SOFT_PULSES     (FULL_SOFT),
      .ZERO_EDGES      (ZERO_EDGES),
      .CHECK_CYCLES      (FULL_CHECK),
      .TICK_CYCLES       (FULL_TICK),
      .REFRESH_CYCLES    (FULL_REFRESH),
      .DRIFT_CYCLES      (FULL_DRIFT),
      .RESET_DRIFT_CYCLES(FULL_RESET)
  ) dut_full (
      .clk         (clk),
      .rst_n       (rst_n),
      .reg_low     (reg_low),
      .fc_high     (fc_high),
      .vbat_good   (vbat_good),
      .il_pos      (il_pos),
      .ton_done    (ton_done),
      .zero        (zero),
      .g0          (full_out[13]),
      .g1          (full_out[12]),
      .g2          (full_out[11]),
      .g3          (full_out[10]),
      .damp        (full_out[9]),
      .pre_en      (full_out[8]),
      .pre_up      (full_out[7]),
      .pre_dn      (full_out[6]),
      .soft_start  (full_out[5]),
      .sns_en      (full_out[4]),
      .ton_start   (full_out[3]),
      .reg_strobe  (full_out[2]),
      .fc_strobe   (full_out[1]),
      .zero_timeout(full_out[0])
  );

  wire [13:0] commands = full ? full_out : short_out;

  assign {g0, g1, g2, g3, damp, pre_en, pre_up, pre_dn, soft_start, sns_en, ton_start, reg_strobe, fc_strobe,
          zero_timeout} = commands;

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  initial begin
    clk = 1'b0;
    forever #(HALF) clk = !clk;
  end

  function automatic real next_edge(real t);
    return ($floor(t / HALF + 1.0e-9) + 1.0) * HALF;
  endfunction

  // Keeps an event off the clock edges, so the sequencer and the model never
  // race for an input that changes in the edge's own time step
  function automatic real off_edge(real t);
    real phase;
    phase = t - $floor(t / HALF) * HALF;
    if (phase < CLEARANCE) return t + CLEARANCE;
    if (HALF - phase < CLEARANCE) return t - CLEARANCE;
    return t;
  endfunction

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------

  int seed = SEED;
  bit random_plan;

  function automatic real uniform(real low, real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (draw / 4294967296.0);
  endfunction

  function automatic bit chance(real p);
    return uniform(0.0, 1.0) < p;
  endfunction

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // Written as the converter's phases: PRECHARGE with the divider on, then in
  // soft start or regulation a decision, an on-time, a zero state and the idle
  // stage that waits for the edge.

  typedef enum int {PRECHARGE, SOFT, RUN} mode_t;
  typedef enum int {IDLE, DECIDE, ON_TIME, ZERO_STATE, STAGE_DONE, REFRESH_STROBE, REFRESH_LEG, REFRESH_HOLD} phase_t;

  mode_t  mode;
  phase_t phase;
  int     precharge_target, soft_target, check_target, tick_target, quiet_target, drift_target, reset_target;
  int     good_readings, soft_pulses, zero_edges;
  bit     low_held, previous_low, divider_strobe;
  bit     positive, reg_seen, done_early, timed_out;
  logic   sign, use_s2, leg_up;

  // Idle balance: rising edges since fccomp last ran, rising edges in the
  // tick, ticks since the last push and since the last crossing, with the
  // previous reading and the drift
  int idle_count, tick_count, quiet_count, drift_count;
  bit fc_since_rise, fc_at_fall, refresh_due, quiet_due, drift_known;
  bit quiet_restart, drift_restart;
  bit last_high, pushed, drift_up;

  // Model figures read by the cases
  int model_pulses, model_timeouts, model_brownouts, model_soft_entries, model_soft_pulses;
  int model_cuts, model_late_returns, model_refreshes, model_legs, model_crossings;

  task automatic model_reset();
    mode           = PRECHARGE;
    phase          = IDLE;
    good_readings  = 0;
    soft_pulses    = 0;
    zero_edges     = 0;
    low_held       = 1'b0;
    previous_low   = 1'b0;
    divider_strobe = 1'b0;
    positive       = 1'b0;
    reg_seen       = 1'b0;
    done_early     = 1'b0;
    timed_out      = 1'b0;
    sign           = 1'b1;
    use_s2         = 1'b0;
    leg_up         = 1'b0;
    idle_count     = 0;
    tick_count     = 0;
    quiet_count    = 0;
    drift_count    = (drift_target - reset_target) / tick_target;
    fc_since_rise  = 1'b0;
    fc_at_fall     = 1'b0;
    quiet_restart  = 1'b0;
    drift_restart  = 1'b0;
    last_high      = 1'b0;
    pushed         = 1'b1;
    drift_up       = 1'b1;
  endtask

  function automatic bit in_pulse();
    return mode != PRECHARGE && (phase == ON_TIME || phase == ZERO_STATE || phase == STAGE_DONE);
  endfunction

  // VBAT-good at a rising edge of PRECHARGE. One low reading is tolerated
  // within a count and holds it, a second one restarts it. A reading that is
  // not 1 is low.
  task automatic precharge_reading();
    if (vbat_good === 1'b1) begin
      if (good_readings == 0) low_held = 1'b0;
      if (good_readings + 1 >= precharge_target) begin
        mode               = SOFT;
        phase              = IDLE;
        soft_pulses        = 0;
        good_readings      = 0;
        previous_low       = 1'b0;
        model_soft_entries = model_soft_entries + 1;
      end else good_readings = good_readings + 1;
    end else begin
      if (low_held) good_readings = 0;
      low_held = 1'b1;
    end
  endtask

  task automatic close_decision();
    bit vout_low, low;

    vout_low = reg_low === 1'b1 || reg_seen;
    reg_seen = 1'b0;
    phase    = IDLE;
    if (vout_low) fc_since_rise = 1'b1;

    if (!vout_low) begin
      // VOUT above VREF ends soft start
      if (mode == SOFT) mode = RUN;
      return;
    end

    // fccomp has run: its VBAT-good reading is fresh, and a second low one in
    // a row returns to PRECHARGE without a pulse
    low = vbat_good !== 1'b1;
    if (low && previous_low) begin
      mode            = PRECHARGE;
      good_readings   = 0;
      low_held        = 1'b1;
      model_brownouts = model_brownouts + 1;
      return;
    end
    previous_low = low;
    record_push(fc_high === 1'b1);

    // RSS: S1 when the capacitor comparison and the current sign agree
    phase        = ON_TIME;
    use_s2       = fc_high ^ sign;
    positive     = 1'b0;
    done_early   = 1'b0;
    zero_edges   = 0;
    model_pulses = model_pulses + 1;
    if (mode == SOFT) begin
      soft_pulses       = soft_pulses + 1;
      model_soft_pulses = model_soft_pulses + 1;
      if (soft_pulses >= soft_target) mode = RUN;
    end
  endtask

  // Idle balance: a pulse or a leg pushes VFLY toward VBAT/2. A reading that
  // changed with no push since the previous one is a crossing, and the drift
  // takes its direction. A leg follows a reading above VBAT/2 under a rising
  // drift, or below it under a falling one, while the drift is remembered,
  // and with no drift remembered any reading once the quiet timer is due.
  task automatic record_push(bit high);
    last_high     = high;
    pushed        = 1'b1;
    quiet_restart = 1'b1;
  endtask

  task automatic idle_check(bit high);
    bit crossing;
    crossing = !pushed && high != last_high;
    if (crossing) begin
      drift_up        = high;
      drift_restart   = 1'b1;
      model_crossings = model_crossings + 1;
    end

    if ((quiet_due && !drift_known) || ((crossing || drift_known) && high == drift_up)) begin
      record_push(high);
      leg_up     = !high;
      phase      = REFRESH_LEG;
      model_legs = model_legs + 1;
    end else begin
      last_high = high;
      pushed    = 1'b0;
      phase     = IDLE;
    end
  endtask

  task automatic zero_state_timeout();
    phase          = IDLE;
    mode           = SOFT;
    soft_pulses    = 0;
    timed_out      = 1'b1;
    model_timeouts = model_timeouts + 1;
  endtask

  task automatic model_edge(bit rising);
    timed_out = 1'b0;

    if (mode == PRECHARGE) begin
      divider_strobe = rising;
      pushed         = 1'b1;
      drift_up       = 1'b1;
      if (rising) precharge_reading();
      return;
    end
    divider_strobe = 1'b0;

    case (phase)
      IDLE: begin
        if (refresh_due) begin
          phase           = REFRESH_STROBE;
          model_refreshes = model_refreshes + 1;
        end else begin
          phase    = DECIDE;
          reg_seen = 1'b0;
        end
      end
      DECIDE: close_decision();

      // Idle check: VBAT-good as at a decision, then at most one leg
      REFRESH_STROBE: begin
        bit low;
        low           = vbat_good !== 1'b1;
        fc_since_rise = 1'b1;
        if (low && previous_low) begin
          mode            = PRECHARGE;
          phase           = IDLE;
          good_readings   = 0;
          low_held        = 1'b1;
          model_brownouts = model_brownouts + 1;
        end else begin
          previous_low = low;
          idle_check(fc_high === 1'b1);
        end
      end
      REFRESH_LEG:  phase = REFRESH_HOLD;
      REFRESH_HOLD: phase = IDLE;

      // An on-time that outlasts its half period is cut at the edge
      ON_TIME: begin
        phase      = done_early ? STAGE_DONE : ZERO_STATE;
        model_cuts = model_cuts + 1;
      end

      // A zero state with no positive current ends at its first edge, one
      // with a sign at the edge bound
      ZERO_STATE: begin
        if (!positive) zero_state_timeout();
        else if (zero_edges + 1 >= ZERO_EDGES) zero_state_timeout();
        else begin
          zero_edges         = zero_edges + 1;
          model_late_returns = model_late_returns + 1;
        end
      end

      // The edge that ends a pulse opens the next decision
      STAGE_DONE: begin
        if (positive) sign = 1'b1;
        phase    = DECIDE;
        reg_seen = 1'b0;
      end
      default: ;
    endcase
  endtask

  function automatic bit refreshing();
    return phase == REFRESH_STROBE || phase == REFRESH_LEG || phase == REFRESH_HOLD;
  endfunction

  // The idle timers count on rising edges and are read before they move: the
  // check timer every edge, the quiet and drift timers every tick. A push or
  // a crossing restarts its timer at the first rising edge after the edge
  // that decided it, so one decided at a rising edge still counts there. A
  // strobe seen at a falling edge holds off the check until the count has
  // been cleared at the next rising edge.
  always @(clk)
    if (rst_n === 1'b1) begin
      bit rising, held, precharging, quiet_start, drift_start, tick;
      rising      = clk === 1'b1;
      refresh_due = idle_count == check_target - 1 && !fc_at_fall;
      quiet_due   = quiet_count == quiet_target / tick_target;
      drift_known = drift_count < drift_target / tick_target;
      tick        = tick_count == tick_target - 1;
      if (!rising) fc_at_fall = expected_commands() >> 1 & 1;
      precharging = mode == PRECHARGE;
      held        = precharging || refreshing();
      if (rising) begin
        quiet_start   = precharging || quiet_restart;
        drift_start   = precharging || drift_restart;
        quiet_restart = 1'b0;
        drift_restart = 1'b0;
      end

      model_edge(rising);

      if (rising) begin
        if (held || fc_since_rise || fc_at_fall) idle_count = 0;
        else if (!refresh_due) idle_count = idle_count + 1;
        if (quiet_start) quiet_count = 0;
        else if (tick && !quiet_due) quiet_count = quiet_count + 1;
        if (precharging) drift_count = (drift_target - reset_target) / tick_target;
        else if (drift_start) drift_count = 0;
        else if (tick && drift_known) drift_count = drift_count + 1;
        tick_count    = tick ? 0 : tick_count + 1;
        fc_since_rise = 1'b0;
      end
    end

  always @(negedge rst_n) model_reset();

  always @(posedge ton_done)
    if (in_pulse() && phase == ON_TIME) phase = done_early ? STAGE_DONE : ZERO_STATE;

  always @(posedge il_pos) if (in_pulse()) positive = 1'b1;

  // A falling sign ends the zero state as ZERO does, once it has been positive
  task automatic stage_end();
    if (!in_pulse()) return;
    if (phase == ZERO_STATE) phase = STAGE_DONE;
    else if (phase == ON_TIME) done_early = 1'b1;
  endtask

  always @(negedge il_pos) if (positive) stage_end();
  always @(posedge zero) stage_end();

  always @(posedge reg_low) if (mode != PRECHARGE && phase == DECIDE) reg_seen = 1'b1;

  // Commands for the model's phase, in the order of the commands vector
  function automatic logic [13:0] expected_commands();
    logic on_time, zero_time, g0_e, g1_e, g2_e, g3_e, damp_e, sns_e, pulse_e, reg_e, fc_e, leg_e;

    if (rst_n !== 1'b1 || mode == PRECHARGE)
      return {4'b0001, 1'b1, 3'b111, 1'b0, 1'b0, 1'b0, 1'b0, rst_n === 1'b1 && divider_strobe, 1'b0};

    on_time   = phase == ON_TIME;
    zero_time = phase == ZERO_STATE;
    pulse_e   = in_pulse();
    g0_e      = on_time && use_s2;
    g1_e      = on_time && !use_s2;
    g2_e      = (on_time && use_s2) || zero_time;
    g3_e      = !(on_time && use_s2);
    damp_e    = !(on_time || zero_time);
    sns_e     = zero_time || phase == STAGE_DONE;
    reg_e     = phase == DECIDE;
    fc_e      = (phase == DECIDE && (reg_low === 1'b1 || reg_seen)) || phase == REFRESH_STROBE;
    leg_e     = phase == REFRESH_LEG || phase == REFRESH_HOLD;
    return {g0_e, g1_e, g2_e, g3_e, damp_e, 1'b0, leg_e && leg_up, leg_e && !leg_up, mode == SOFT, sns_e, pulse_e,
            reg_e, fc_e, timed_out};
  endfunction

  // ----------------------------------------------------------------------------
  // Comparison
  // ----------------------------------------------------------------------------
  // Every change of an input, the clock or a command is followed by one
  // comparison, once the time step has settled.

  function automatic string command_name(int i);
    case (i)
      0:       return "g0";
      1:       return "g1";
      2:       return "g2";
      3:       return "g3";
      4:       return "damp";
      5:       return "pre_en";
      6:       return "pre_up";
      7:       return "pre_dn";
      8:       return "soft_start";
      9:       return "sns_en";
      10:      return "ton_start";
      11:      return "reg_strobe";
      12:      return "fc_strobe";
      default: return "zero_timeout";
    endcase
  endfunction

  bit    comparing;
  int    mismatches, case_reports;
  string case_name;

  function automatic string differences(logic [13:0] got, logic [13:0] want);
    string text;
    text = "";
    for (int i = 0; i < 14; i++)
      if (got[13-i] !== want[13-i]) text = {text, $sformatf(" %s %b (model %b)", command_name(i), got[13-i], want[13-i])};
    return text;
  endfunction

  task automatic compare();
    logic [13:0] want;
    #(SETTLE);
    if (!comparing) return;
    want = expected_commands();
    if (commands !== want) begin
      mismatches = mismatches + 1;
      if (case_reports < MAX_REPORTS)
        $display("    %s: at %0.3f ns, mode %s, phase %s:%s", case_name, $realtime, mode.name(), phase.name(),
                 differences(commands, want));
      case_reports = case_reports + 1;
    end
  endtask

  always @(clk or rst_n or reg_low or fc_high or vbat_good or il_pos or ton_done or zero or commands)
    fork compare(); join_none

  // ----------------------------------------------------------------------------
  // Regulation comparator
  // ----------------------------------------------------------------------------
  // REGLOW is set a decision time after the strobe rises and returns low while
  // the strobe is low. A dip can be placed inside one decision.

  logic vout_low;
  real  reg_delay;
  real  dip_at, dip_length;
  int   reg_id;

  task automatic reg_answer(int id, real delay);
    #(delay);
    if (id == reg_id && reg_strobe === 1'b1) reg_low = vout_low;
  endtask

  int dips;

  task automatic reg_dip(int id, real at, real length);
    #(at);
    if (id != reg_id || reg_strobe !== 1'b1 || reg_low !== 1'b1) return;
    dips    = dips + 1;
    reg_low = 1'b0;
    #(length);
    if (id == reg_id && reg_strobe === 1'b1) reg_low = vout_low;
  endtask

  always @(posedge reg_strobe) begin
    reg_id = reg_id + 1;
    plan_decision();
    fork reg_answer(reg_id, off_edge($realtime + reg_delay) - $realtime); join_none
    if (dip_at >= 0.0) fork reg_dip(reg_id, off_edge($realtime + dip_at) - $realtime, dip_length); join_none
  end

  always @(negedge reg_strobe) begin
    reg_id = reg_id + 1;
    fork
      begin
        #(REG_RETURN);
        if (reg_strobe !== 1'b1) reg_low = 1'b0;
      end
    join_none
  end

  // ----------------------------------------------------------------------------
  // Flying-capacitor comparator
  // ----------------------------------------------------------------------------
  // Both answers are latched a decision time after the strobe rises and held
  // to the next strobe. A strobe shorter than the decision leaves them
  // unknown. VBAT-good comes from a script of readings when one is armed.

  logic  vfly_high, battery_good;
  string battery_script;
  int    script_next, fc_id, readings;
  real   fc_delay, fc_rise;

  function automatic logic next_reading();
    byte character;
    if (random_plan && pre_en === 1'b1) return chance(0.9) ? 1'b1 : chance(0.5) ? 1'b0 : 1'bx;
    if (script_next >= battery_script.len()) return battery_good;
    character   = battery_script[script_next];
    script_next = script_next + 1;
    if (character == "1") return 1'b1;
    if (character == "0") return 1'b0;
    return 1'bx;
  endfunction

  task automatic fc_answer(int id, real delay, logic vfly, logic battery);
    #(delay);
    if (id == fc_id && fc_strobe === 1'b1) begin
      fc_high   = vfly;
      vbat_good = battery;
    end
  endtask

  always @(posedge fc_strobe) begin
    logic battery;
    fc_id    = fc_id + 1;
    fc_rise  = $realtime;
    readings = readings + 1;
    battery  = next_reading();
    fork fc_answer(fc_id, off_edge($realtime + fc_delay) - $realtime, vfly_high, battery); join_none
  end

  always @(negedge fc_strobe) begin
    fc_id = fc_id + 1;
    if ($realtime - fc_rise < fc_delay) begin
      fc_high   = 1'bx;
      vbat_good = 1'bx;
    end
  end

  // ----------------------------------------------------------------------------
  // On-time ramp
  // ----------------------------------------------------------------------------

  real ton_length;
  bit  ton_lost;
  int  ramp_id, pulse_index;
  real pulse_start;

  task automatic ramp_end(int id, real delay);
    if (delay > 0.0) #(delay);
    if (id == ramp_id && ton_start === 1'b1) ton_done = 1'b1;
  endtask

  always @(posedge ton_start) begin
    ramp_id     = ramp_id + 1;
    pulse_start = $realtime;
    plan_pulse();
    pulse_index = pulse_index + 1;
    if (!ton_lost) begin
      if (ton_length <= 0.0) ramp_end(ramp_id, 0.0);
      else fork ramp_end(ramp_id, off_edge($realtime + ton_length) - $realtime); join_none
    end
  end

  always @(negedge ton_start) begin
    ramp_id = ramp_id + 1;
    fork
      begin
        #(RAMP_RESET);
        if (ton_start !== 1'b1) ton_done = 1'b0;
      end
    join_none
  end

  // ----------------------------------------------------------------------------
  // Current-direction sensor
  // ----------------------------------------------------------------------------
  // Enabled from the on-time end to the pulse end. The sign rises after a
  // delay, unless the pulse has no positive current, and the zero-current
  // turn-off drops it with ZERO. The plan can instead let the sign fall
  // without ZERO, hold it high, or keep the sensor silent.

  typedef enum int {END_ZERO, END_FALL, END_STUCK, END_NONE} sensor_end_t;

  real         pos_delay;
  bit          no_current;
  sensor_end_t sensor_end;
  real         end_after;
  real         end_edge_offset;
  int          end_edge;
  int          sensor_id;

  // End time from the plan: after the sensor's start, or placed at an edge
  function automatic real planned_end(real enabled);
    real first_edge;
    first_edge = next_edge(enabled);
    if (end_edge >= 0) return first_edge + end_edge * HALF + end_edge_offset;
    return enabled + end_after;
  endfunction

  task automatic sensor_run(int id, real enabled);
    real end_time, pos_time;
    bit  held;

    end_time = planned_end(enabled);
    if (end_time < enabled + CLEARANCE) end_time = enabled + CLEARANCE;
    end_time = off_edge(end_time);
    pos_time = off_edge(enabled + pos_delay);
    held     = sensor_end == END_STUCK;

    fork
      if (!no_current && sensor_end != END_NONE && (held || pos_time < end_time)) begin
        #(pos_time - $realtime);
        if (id == sensor_id) il_pos = 1'b1;
      end
      if (sensor_end == END_ZERO || sensor_end == END_FALL) begin
        #(end_time - $realtime);
        if (id == sensor_id) begin
          if (sensor_end == END_ZERO) zero = 1'b1;
          il_pos = 1'b0;
        end
      end
    join
  endtask

  always @(sns_en) begin
    sensor_id = sensor_id + 1;
    if (sns_en === 1'b1) fork sensor_run(sensor_id, $realtime); join_none
    else
      fork
        begin
          #(SENSE_RESET);
          if (sns_en !== 1'b1) begin
            il_pos = 1'b0;
            zero   = 1'b0;
          end
        end
      join_none
  end

  // ----------------------------------------------------------------------------
  // Plans
  // ----------------------------------------------------------------------------
  // A directed case sets the plan once, or hooks a pulse by its index. The
  // random run draws each pulse and each decision afresh.

  int  hook_pulse;
  real hook_ton_length;
  bit  hook_no_current;
  sensor_end_t hook_end;
  real hook_end_after;

  sensor_end_t base_end;
  real         base_ton_length, base_end_after;
  bit          base_no_current;

  task automatic plan_pulse();
    if (random_plan) begin
      random_pulse();
      return;
    end
    ton_length = base_ton_length;
    no_current = base_no_current;
    sensor_end = base_end;
    end_after  = base_end_after;
    if (pulse_index == hook_pulse) begin
      ton_length = hook_ton_length;
      no_current = hook_no_current;
      sensor_end = hook_end;
      end_after  = hook_end_after;
      end_edge   = -1;
    end
  endtask

  task automatic plan_decision();
    if (random_plan) random_decision();
  endtask

  // ----------------------------------------------------------------------------
  // Random plan
  // ----------------------------------------------------------------------------

  int random_resets;

  task automatic random_pulse();
    real p;

    // On-time: mostly inside the half period, some ending within 3 ns of
    // the edge on either side, a few lost
    ton_lost = chance(0.02);
    p        = uniform(0.0, 1.0);
    if (p < 0.05) ton_length = uniform(0.0, 2.0);
    else if (p < 0.25) ton_length = next_edge(pulse_start) - pulse_start + uniform(-3.0, 3.0);
    else ton_length = uniform(2.0, 480.0);

    // Sensor
    pos_delay       = chance(0.1) ? uniform(0.0, 2.0) : uniform(2.0, 60.0);
    no_current      = chance(0.06);
    end_edge        = -1;
    end_edge_offset = 0.0;
    p               = uniform(0.0, 1.0);
    if (p < 0.03) sensor_end = END_NONE;
    else if (p < 0.05) sensor_end = END_STUCK;
    else if (p < 0.15) sensor_end = END_FALL;
    else sensor_end = END_ZERO;

    // The end: near an edge within the first few, or anywhere over 3 us
    if (chance(0.35)) begin
      end_edge        = int'($floor(uniform(0.0, 4.0)));
      end_edge_offset = chance(0.5) ? uniform(-3.0, 3.0) : uniform(-0.05, 0.05);
    end else end_after = uniform(pos_delay + 0.5, 3000.0);

    // A rare reset inside a pulse
    if (chance(0.0005)) begin
      random_resets = random_resets + 1;
      fork random_reset(uniform(1.0, 1500.0)); join_none
    end
  endtask

  task automatic random_reset(real delay);
    #(off_edge($realtime + delay) - $realtime);
    rst_n = 1'b0;
    #(uniform(10.0, 800.0));
    #(off_edge($realtime) - $realtime);
    rst_n = 1'b1;
  endtask

  task automatic random_decision();
    real p;
    vout_low  = chance(0.7);
    vfly_high = chance(0.5);

    // Mostly low readings are rare and single, sometimes two in a row
    p = uniform(0.0, 1.0);
    if (p < 0.02) battery_good = 1'b0;
    else if (p < 0.025) battery_good = 1'bx;
    else battery_good = 1'b1;

    reg_delay  = chance(0.1) ? uniform(0.0, 1.0) : uniform(1.0, 40.0);
    fc_delay   = uniform(262.0, 345.0);
    dip_at     = -1.0;
    if (vout_low && chance(0.05)) begin
      dip_at     = uniform(reg_delay + 1.0, 480.0);
      dip_length = uniform(0.1, 30.0);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Observed figures
  // ----------------------------------------------------------------------------

  int  pulses, timeouts, soft_entries, brownouts;
  real soft_time;

  always @(posedge ton_start) pulses = pulses + 1;
  always @(posedge zero_timeout) timeouts = timeouts + 1;
  always @(negedge pre_en)
    if (rst_n === 1'b1) begin
      soft_entries = soft_entries + 1;
      soft_time    = $realtime;
    end
  always @(posedge pre_en) if (rst_n === 1'b1) brownouts = brownouts + 1;

  // Refresh legs, counted once the commands have settled, each with its
  // distance in clock periods from the previous leg or pulse start. With
  // follow_legs each leg carries VFLY across VBAT/2.
  int  legs_up, legs_down;
  bit  follow_legs;
  real push_time, leg_gap;

  task automatic count_leg(bit up);
    real start;
    start = $realtime;
    #(SETTLE);
    if (pre_en !== 1'b0 || (up ? pre_up : pre_dn) !== 1'b1) return;
    if (up) legs_up = legs_up + 1;
    else legs_down = legs_down + 1;
    leg_gap   = (start - push_time) / (2 * HALF);
    push_time = start;
  endtask

  always @(negedge pre_up) if (follow_legs && pre_en === 1'b0) vfly_high = 1'b1;
  always @(negedge pre_dn) if (follow_legs && pre_en === 1'b0) vfly_high = 1'b0;
  always @(posedge pre_up) fork count_leg(1'b1); join_none
  always @(posedge pre_dn) fork count_leg(1'b0); join_none
  always @(posedge ton_start) push_time = $realtime;

  // Sensor and ramp events as seen at the sequencer, each against its edge
  real zero_rise, sign_fall, ton_rise;
  always @(posedge zero) zero_rise = $realtime;
  always @(negedge il_pos) sign_fall = $realtime;
  always @(posedge ton_done) ton_rise = $realtime;

  function automatic real to_edge(real t);
    return next_edge(t) - t;
  endfunction

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  int    failures, case_checks;
  bit    case_failed;
  string failed_names [0:63];
  int    failed_total;

  task automatic expect_true(bit condition, string detail);
    if (condition) return;
    case_checks = case_checks + 1;
    $display("    %s: %s", case_name, detail);
  endtask

  task automatic begin_case(string name, bit full_counts);
    case_name    = name;
    comparing    = 1'b0;
    rst_n        = 1'b0;
    full         = full_counts;
    precharge_target = full_counts ? FULL_PRECHARGE : SHORT_PRECHARGE;
    soft_target      = full_counts ? FULL_SOFT : SHORT_SOFT;
    check_target     = full_counts ? FULL_CHECK : SHORT_CHECK;
    tick_target      = full_counts ? FULL_TICK : SHORT_TICK;
    quiet_target     = full_counts ? FULL_REFRESH : SHORT_REFRESH;
    drift_target     = full_counts ? FULL_DRIFT : SHORT_DRIFT;
    reset_target     = full_counts ? FULL_RESET : SHORT_RESET;
    follow_legs      = 1'b0;

    random_plan     = 1'b0;
    vout_low        = 1'b1;
    vfly_high       = 1'b1;
    battery_good    = 1'b1;
    battery_script  = "";
    script_next     = 0;
    reg_delay       = 5.0;
    fc_delay        = 300.0;
    dip_at          = -1.0;
    dip_length      = 0.0;
    base_ton_length = 250.0;
    base_no_current = 1'b0;
    base_end        = END_ZERO;
    base_end_after  = 150.0;
    ton_lost        = 1'b0;
    pos_delay       = 20.0;
    end_edge        = -1;
    end_edge_offset = 0.0;
    hook_pulse      = -1;

    reg_id    = reg_id + 1;
    fc_id     = fc_id + 1;
    ramp_id   = ramp_id + 1;
    sensor_id = sensor_id + 1;
    reg_low   = 1'b0;
    fc_high   = 1'bx;
    vbat_good = 1'bx;
    il_pos    = 1'b0;
    ton_done  = 1'b0;
    zero      = 1'b0;

    mismatches   = 0;
    case_reports = 0;
    case_checks  = 0;
    model_pulses = 0;
    model_timeouts = 0;
    model_brownouts = 0;
    model_soft_entries = 0;
    model_soft_pulses = 0;
    model_cuts = 0;
    model_late_returns = 0;
    model_refreshes = 0;
    model_crossings = 0;
    model_legs   = 0;
    legs_up      = 0;
    legs_down    = 0;
    push_time    = 0.0;
    leg_gap      = 0.0;
    soft_time    = 0.0;
    pulse_index  = 0;
    pulses       = 0;
    timeouts     = 0;
    soft_entries = 0;
    brownouts    = 0;
    dips         = 0;
    readings     = 0;
    zero_rise    = -1.0;
    sign_fall    = -1.0;
    ton_rise     = -1.0;
    model_reset();

    // Reset with the comparison on, released a quarter period after an edge
    #(HALF);
    comparing = 1'b1;
    #(next_edge($realtime) - $realtime + HALF / 2);
    rst_n = 1'b1;
  endtask

  task automatic end_case();
    comparing = 1'b0;
    if (case_reports > MAX_REPORTS)
      $display("    %s: %0d further mismatches not shown", case_name, case_reports - MAX_REPORTS);
    failures    = failures + mismatches + case_checks;
    case_failed = mismatches + case_checks > 0;
    $display("%s %s", case_failed ? "FAIL" : "PASS", case_name);
    if (case_failed) begin
      failed_names[failed_total] = case_name;
      failed_total = failed_total + 1;
    end
  endtask

  // Runs until the sequencer has started this many pulses and is idle again
  task automatic run_pulses(int count, real limit = CASE_LIMIT);
    real deadline;
    deadline = $realtime + limit;
    while ((pulses < count || ton_start === 1'b1) && $realtime < deadline) #(HALF / 4);
    vout_low = 1'b0;
    #(4 * HALF);
    expect_true(pulses >= count, $sformatf("%0d pulses by %0.1f ns, %0d expected", pulses, $realtime, count));
  endtask

  task automatic run_for(real length);
    #(length);
  endtask

  real case_deadline;

  task automatic wait_soft_start();
    real deadline;
    deadline = $realtime + CASE_LIMIT;
    while (pre_en !== 1'b0 && $realtime < deadline) #(HALF / 4);
    expect_true(pre_en === 1'b0, "PRECHARGE never ended");
  endtask

  // Regulation through soft start with both half states
  task automatic case_regulation(string name, bit vfly);
    begin_case(name, 1'b0);
    vfly_high = vfly;
    run_pulses(8);
    expect_true(model_soft_pulses == SHORT_SOFT, $sformatf("%0d soft-start pulses", model_soft_pulses));
    end_case();
  endtask

  // The on-time ends at the start of the ramp
  task automatic case_ramp_start(string name, real length);
    begin_case(name, 1'b0);
    base_ton_length = length;
    run_pulses(6);
    expect_true(distance(ton_rise, pulse_start + length) < 0.01,
                $sformatf("ton_done at %0.3f ns for the pulse at %0.3f ns", ton_rise, pulse_start));
    end_case();
  endtask

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  // The on-time ends close to the edge, or never
  task automatic case_ramp_edge(string name, real offset, bit lost);
    begin_case(name, 1'b0);
    base_ton_length = HALF + offset;
    ton_lost        = lost;
    run_pulses(6);
    expect_true(model_cuts == (lost || offset > 0.0 ? model_pulses : 0),
                $sformatf("%0d on-times cut at the edge", model_cuts));
    end_case();
  endtask

  // Zero-current turn-off placed against an edge at the sequencer
  task automatic case_zero_at_edge(string name, int edge_index, real offset);
    begin_case(name, 1'b0);
    end_edge        = edge_index;
    end_edge_offset = offset;
    run_pulses(6);
    expect_true(distance(to_edge(zero_rise), -offset) < 0.01 || distance(to_edge(zero_rise), HALF - offset) < 0.01,
                $sformatf("last zero at %0.3f ns, %0.3f ns before its edge", zero_rise, to_edge(zero_rise)));
    expect_true(model_timeouts == 0, $sformatf("%0d zero-state timeouts", model_timeouts));
    end_case();
  endtask

  // The zero state outlasts one or more edges before ZERO
  task automatic case_late_idle(string name, real after);
    begin_case(name, 1'b0);
    base_end_after = after;
    run_pulses(6);
    expect_true(model_late_returns >= 6, $sformatf("%0d edges found a zero state running", model_late_returns));
    expect_true(model_timeouts == 0, $sformatf("%0d zero-state timeouts", model_timeouts));
    end_case();
  endtask

  // VBAT-good readings in RUN: one low reading alone, two in a row
  task automatic case_battery(string name, string script, int returns);
    begin_case(name, 1'b0);
    wait_soft_start();
    battery_script = script;
    script_next    = 0;
    run_pulses(12);
    expect_true(brownouts == returns && model_brownouts == returns,
                $sformatf("%0d returns to PRECHARGE, model %0d, %0d expected", brownouts, model_brownouts, returns));
    expect_true(script_next == script.len(), $sformatf("%0d of %0d readings taken", script_next, script.len()));
    end_case();
  endtask

  // A zero state with no positive current: killed by ZERO, or left to the edge
  task automatic case_no_current(string name, bit killed);
    begin_case(name, 1'b0);
    hook_pulse      = SHORT_SOFT + 1;
    hook_ton_length = base_ton_length;
    hook_no_current = 1'b1;
    hook_end        = killed ? END_ZERO : END_NONE;
    hook_end_after  = 40.0;
    run_pulses(SHORT_SOFT + 4);
    expect_true(model_timeouts == !killed && timeouts == !killed,
                $sformatf("%0d zero-state timeouts, model %0d", timeouts, model_timeouts));
    end_case();
  endtask

  // The sign rises and falls, and ZERO never comes
  task automatic case_sign_falls(string name, real after);
    begin_case(name, 1'b0);
    base_end       = END_FALL;
    base_end_after = after;
    run_pulses(6);
    expect_true(timeouts == 0 && sign_fall > 0.0, $sformatf("%0d timeouts, sign fell at %0.3f ns", timeouts, sign_fall));
    end_case();
  endtask

  // A dead sensor in RUN: its sign stuck high, or no output at all
  task automatic case_dead_sensor(string name, bit stuck);
    begin_case(name, 1'b0);
    hook_pulse      = SHORT_SOFT + 1;
    hook_ton_length = base_ton_length;
    hook_no_current = 1'b0;
    hook_end        = stuck ? END_STUCK : END_NONE;
    hook_end_after  = 0.0;
    run_pulses(2 * SHORT_SOFT + 3);
    expect_true(timeouts == 1 && model_timeouts == 1,
                $sformatf("%0d zero-state timeouts, model %0d, 1 expected", timeouts, model_timeouts));
    expect_true(model_soft_pulses == 2 * SHORT_SOFT,
                $sformatf("%0d soft-start pulses, %0d expected", model_soft_pulses, 2 * SHORT_SOFT));
    end_case();
  endtask

  // REGLOW dips inside a decision, and across its closing edge
  task automatic case_reglow_dip(string name, real at, real length);
    begin_case(name, 1'b0);
    dip_at     = at;
    dip_length = length;
    run_pulses(6);
    expect_true(dips >= 6, $sformatf("%0d dips of REGLOW", dips));
    expect_true(model_pulses == pulses && pulses >= 6, $sformatf("%0d pulses, model %0d", pulses, model_pulses));
    end_case();
  endtask

  // PRECHARGE counts: readings from a script, then good ones
  task automatic case_precharge(string name, string script, int entries);
    begin_case(name, 1'b0);
    battery_script = script;
    vout_low       = 1'b0;
    case_deadline  = $realtime + CASE_LIMIT;
    while (script_next < script.len() && $realtime < case_deadline) #(HALF);
    expect_true(script_next == script.len(), $sformatf("%0d of %0d readings taken", script_next, script.len()));
    run_for(20 * HALF);
    expect_true(soft_entries == entries && model_soft_entries == entries,
                $sformatf("soft start entered %0d times, model %0d, %0d expected", soft_entries, model_soft_entries, entries));
    end_case();
  endtask

  // Power-up with the full counts: 500 good cycles, 64 soft-start pulses
  task automatic case_full_counts(string name);
    begin_case(name, 1'b1);
    run_pulses(FULL_SOFT + 4, 2.0e6);
    expect_true(model_soft_entries == 1 && model_soft_pulses == FULL_SOFT,
                $sformatf("%0d soft-start entries, %0d soft-start pulses", model_soft_entries, model_soft_pulses));
    end_case();
  endtask

  // Reset inside a pulse and inside a decision
  task automatic case_reset_inside(string name, real at);
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vout_low = 1'b1;
    fork
      @(posedge ton_start);
      #(CASE_LIMIT);
    join_any
    disable fork;
    expect_true(ton_start === 1'b1, "no pulse to reset");
    #(at);
    rst_n = 1'b0;
    #(HALF / 3);
    rst_n = 1'b1;
    run_pulses(pulses + SHORT_SOFT + 2);
    expect_true(model_soft_entries == 2, $sformatf("soft start entered %0d times", model_soft_entries));
    end_case();
  endtask

  // ----------------------------------------------------------------------------
  // Idle balance cases
  // ----------------------------------------------------------------------------

  // Runs until the model has started this many idle checks and the last one
  // has ended, with or without its leg
  task automatic wait_checks(int count, real limit = CASE_LIMIT);
    real deadline;
    deadline = $realtime + limit;
    while (model_refreshes < count && $realtime < deadline) #(HALF / 4);
    #(4 * HALF);
    expect_true(model_refreshes >= count,
                $sformatf("%0d idle checks by %0.1f ns, %0d expected", model_refreshes, $realtime, count));
  endtask

  // Runs check by check until one has given no leg
  task automatic wait_check_without_leg();
    real deadline;
    deadline = $realtime + CASE_LIMIT;
    while (model_refreshes == model_legs && $realtime < deadline) wait_checks(model_refreshes + 1);
    expect_true(model_refreshes > model_legs, $sformatf("%0d checks, all with a leg", model_refreshes));
  endtask

  task automatic wait_legs(int count, real limit = CASE_LIMIT);
    real deadline;
    deadline = $realtime + limit;
    while (legs_up + legs_down < count && $realtime < deadline) #(HALF / 4);
    #(4 * HALF);
    expect_true(legs_up + legs_down >= count,
                $sformatf("%0d legs by %0.1f ns, %0d expected", legs_up + legs_down, $realtime, count));
  endtask

  // One pulse at no load. VOUT is taken high again once the pulse has started,
  // so the decision at its end starts no second one.
  task automatic one_pulse();
    real deadline;
    deadline = $realtime + CASE_LIMIT;
    vout_low = 1'b1;
    while (ton_start !== 1'b1 && $realtime < deadline) #(HALF / 4);
    vout_low = 1'b0;
    while (ton_start === 1'b1 && $realtime < deadline) #(HALF / 4);
    #(4 * HALF);
    expect_true(ton_start === 1'b0 && model_pulses > 0, "no pulse at no load");
  endtask

  // A leg given by the quiet timer, in clock periods after the push before it.
  // The timer is due after its last whole tick, so up to a tick early.
  task automatic expect_quiet_gap(int target, int tick, int check);
    expect_true(leg_gap > target - tick - 1 && leg_gap < target + check + 2,
                $sformatf("leg at %0.1f ns, %0.1f periods after the previous push", push_time, leg_gap));
  endtask

  // No load: fccomp is strobed by the idle checks alone, and every leg moves
  // VFLY toward VBAT/2
  task automatic case_refresh(string name, bit vfly);
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vfly_high = vfly;
    run_for(3 * SHORT_REFRESH * 2 * HALF);
    expect_true(model_legs >= 2, $sformatf("%0d refresh legs in the model", model_legs));
    expect_true(vfly ? legs_down == model_legs && legs_up == 0 : legs_up == model_legs && legs_down == 0,
                $sformatf("%0d legs up, %0d legs down, model %0d", legs_up, legs_down, model_legs));
    end_case();
  endtask

  // The drift after reset is rising: the first check after soft start gives a
  // leg down with VFLY high, and none with VFLY low
  task automatic case_reset_drift(string name, bit vfly);
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vfly_high = vfly;
    wait_checks(1);
    expect_true(vfly ? legs_down == 1 && legs_up == 0 : legs_up + legs_down == 0,
                $sformatf("%0d legs up, %0d legs down after the first check", legs_up, legs_down));
    expect_true(model_crossings == 0 && drift_up, $sformatf("%0d crossings, drift up %b", model_crossings, drift_up));
    end_case();
  endtask

  // VFLY low at a check with no leg, then high: the change is a rising
  // crossing. Its leg goes down, and the drift memory restarts, so the next
  // check, past the reset drift, gives a leg down as well.
  task automatic case_crossing_rising(string name);
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vfly_high = 1'b0;
    wait_checks(1);
    expect_true(legs_up + legs_down == 0, "leg at the first check with VFLY low");

    vfly_high = 1'b1;
    wait_checks(2);
    expect_true(model_crossings == 1 && drift_up && legs_down == 1,
                $sformatf("%0d crossings, drift up %b, %0d legs down", model_crossings, drift_up, legs_down));

    wait_checks(3);
    expect_true($realtime - soft_time > SHORT_RESET * 2 * HALF, "third check within the reset drift");
    expect_true(legs_down == 2 && legs_up == 0, $sformatf("%0d legs up, %0d legs down", legs_up, legs_down));
    end_case();
  endtask

  // VFLY high at a check with no leg once the reset drift is forgotten, then
  // low: the change is a falling crossing and gives a leg up. Readings below
  // VBAT/2 give legs up after it, one above gives none.
  task automatic case_crossing_falling(string name);
    int legs_before;
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    wait_check_without_leg();
    legs_before = legs_down;
    expect_true(legs_up == 0 && legs_down >= 1, $sformatf("%0d legs up, %0d legs down", legs_up, legs_down));

    vfly_high = 1'b0;
    wait_checks(model_refreshes + 1);
    expect_true(model_crossings == 1 && !drift_up && legs_up == 1,
                $sformatf("%0d crossings, drift up %b, %0d legs up", model_crossings, drift_up, legs_up));

    wait_checks(model_refreshes + 1);
    expect_true(legs_up == 2, $sformatf("%0d legs up on the falling drift", legs_up));

    vfly_high = 1'b1;
    wait_checks(model_refreshes + 1);
    expect_true(legs_up == 2 && legs_down == legs_before && model_crossings == 1,
                $sformatf("%0d legs up, %0d legs down, %0d crossings", legs_up, legs_down, model_crossings));
    end_case();
  endtask

  // VFLY stays high: legs down while the reset drift is remembered, then
  // checks without a leg and one leg each time the quiet timer is due
  task automatic case_quiet_timer(string name);
    int checks, legs;
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    wait_check_without_leg();
    checks = model_refreshes;
    legs   = legs_down;

    for (int i = 1; i <= 2; i++) begin
      wait_legs(legs + i, 2 * SHORT_REFRESH * 2 * HALF);
      expect_quiet_gap(SHORT_REFRESH, SHORT_TICK, SHORT_CHECK);
    end
    expect_true(model_refreshes - checks >= 4 && legs_up == 0 && model_crossings == 0,
                $sformatf("%0d checks, %0d legs up, %0d crossings", model_refreshes - checks, legs_up, model_crossings));
    end_case();
  endtask

  // A drift seen at a crossing holds off the quiet timer. VFLY low after the
  // crossing's leg down is what a rising drift gives, so no leg follows until
  // the drift is forgotten, and each check strobes fccomp once.
  task automatic case_known_drift(string name);
    int checks, strobes;
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vfly_high = 1'b0;
    wait_checks(1);
    vfly_high = 1'b1;
    wait_legs(1, 3 * SHORT_CHECK * 2 * HALF);
    vfly_high = 1'b0;
    checks    = model_refreshes;
    strobes   = readings;

    wait_legs(2, 2 * SHORT_DRIFT * 2 * HALF);
    expect_true(model_crossings == 1 && legs_down == 1 && legs_up == 1,
                $sformatf("%0d crossings, %0d legs down, %0d legs up", model_crossings, legs_down, legs_up));
    expect_true(leg_gap > SHORT_DRIFT - SHORT_TICK - 1,
                $sformatf("leg up %0.1f periods after the crossing's leg, within the drift memory", leg_gap));
    expect_true(readings - strobes == model_refreshes - checks,
                $sformatf("%0d fccomp strobes for %0d checks", readings - strobes, model_refreshes - checks));
    end_case();
  endtask

  // A leg that leaves VFLY on the same side is no crossing. High under the
  // rising reset drift the next check gives another leg; low against it the
  // next leg waits for the quiet timer.
  task automatic case_leg_not_crossed(string name, bit vfly);
    int checks;
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vfly_high = vfly;
    wait_legs(1, 2 * SHORT_REFRESH * 2 * HALF);
    checks = model_refreshes;

    if (vfly) begin
      wait_checks(checks + 1);
      expect_true(legs_down == 2, $sformatf("%0d legs down by the check after the first leg", legs_down));
    end else begin
      wait_legs(2, 2 * SHORT_REFRESH * 2 * HALF);
      expect_quiet_gap(SHORT_REFRESH, SHORT_TICK, SHORT_CHECK);
      expect_true(legs_up == 2 && model_refreshes - checks >= 3,
                  $sformatf("%0d legs up, %0d checks between them", legs_up, model_refreshes - checks - 1));
    end
    expect_true(model_crossings == 0, $sformatf("%0d crossings", model_crossings));
    end_case();
  endtask

  // A leg that carries VFLY across VBAT/2 is no crossing either: the drift
  // stays rising and the legs alternate at the quiet timer
  task automatic case_leg_crosses(string name);
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    follow_legs = 1'b1;
    run_for(4 * SHORT_REFRESH * 2 * HALF);
    expect_true(model_crossings == 0 && drift_up, $sformatf("%0d crossings, drift up %b", model_crossings, drift_up));
    expect_true(legs_down >= 2 && legs_up >= 2 && legs_down - legs_up <= 1 && legs_up <= legs_down,
                $sformatf("%0d legs up, %0d legs down", legs_up, legs_down));
    end_case();
  endtask

  // A return to PRECHARGE takes the drift as rising again, as reset does: a
  // falling crossing, two low VBAT-good readings, then VFLY high at the first
  // check after soft start gives a leg down
  task automatic case_precharge_drift(string name);
    real deadline;
    int  legs;
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    wait_check_without_leg();
    vfly_high = 1'b0;
    wait_checks(model_refreshes + 1);
    expect_true(model_crossings == 1 && !drift_up, $sformatf("%0d crossings, drift up %b", model_crossings, drift_up));

    battery_script = "00";
    script_next    = 0;
    deadline       = $realtime + CASE_LIMIT;
    while (brownouts == 0 && $realtime < deadline) #(HALF / 4);
    vfly_high = 1'b1;
    wait_soft_start();
    legs = legs_down;
    wait_checks(model_refreshes + 1);
    expect_true(brownouts == 1 && model_brownouts == 1,
                $sformatf("%0d returns to PRECHARGE, model %0d", brownouts, model_brownouts));
    expect_true(drift_up && legs_down == legs + 1, $sformatf("drift up %b, %0d legs down at the first check",
                                                             drift_up, legs_down - legs));
    end_case();
  endtask

  // A pulse is a push: with the reset drift forgotten, a reading that differs
  // from the pulse's is no crossing, and the quiet timer runs from the pulse
  task automatic case_pulse_push(string name);
    real deadline;
    int  checks;
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    vfly_high = 1'b0;
    deadline  = $realtime + CASE_LIMIT;
    while ((drift_known || model_refreshes == 0) && $realtime < deadline) #(HALF / 4);
    expect_true(!drift_known && legs_up + legs_down == 0, "reset drift still remembered, or a leg");

    one_pulse();
    vfly_high = 1'b1;
    checks    = model_refreshes;
    wait_legs(1, 2 * SHORT_REFRESH * 2 * HALF);
    expect_quiet_gap(SHORT_REFRESH, SHORT_TICK, SHORT_CHECK);
    expect_true(legs_down == 1 && model_crossings == 0 && model_refreshes - checks >= 3,
                $sformatf("%0d legs down, %0d crossings, %0d checks", legs_down, model_crossings,
                          model_refreshes - checks));
    end_case();
  endtask

  // The product counts: VFLY low against the reset drift gives checks every
  // CHECK_CYCLES or so and no leg until the quiet timer
  task automatic case_idle_full_counts(string name);
    begin_case(name, 1'b1);
    run_pulses(FULL_SOFT + 4, 2.0e6);
    vfly_high = 1'b0;
    wait_legs(1, (FULL_REFRESH + 2 * FULL_CHECK) * 2 * HALF);
    expect_quiet_gap(FULL_REFRESH, FULL_TICK, FULL_CHECK);
    expect_true(legs_up == 1 && legs_down == 0 && model_refreshes >= FULL_REFRESH / (FULL_CHECK + 2),
                $sformatf("%0d legs up, %0d legs down, %0d checks", legs_up, legs_down, model_refreshes));
    end_case();
  endtask

  // VBAT-good low at two refreshes in a row returns to PRECHARGE
  task automatic case_refresh_brownout(string name);
    begin_case(name, 1'b0);
    run_pulses(SHORT_SOFT + 2);
    battery_script = "00";
    script_next    = 0;
    run_for(3 * SHORT_REFRESH * 2 * HALF);
    expect_true(brownouts == 1 && model_brownouts == 1,
                $sformatf("%0d returns to PRECHARGE, model %0d, 1 expected", brownouts, model_brownouts));
    end_case();
  endtask

  // Pulses strobe fccomp often enough that no idle check is asked
  task automatic case_refresh_loaded(string name);
    begin_case(name, 1'b0);
    run_pulses(6 * SHORT_CHECK);
    expect_true(model_refreshes == 0 && legs_up + legs_down == 0,
                $sformatf("%0d refreshes, %0d legs under load", model_refreshes, legs_up + legs_down));
    end_case();
  endtask

  task automatic case_random(string name);
    begin_case(name, 1'b0);
    random_plan = 1'b1;
    random_decision();
    case_deadline = $realtime + RANDOM_LIMIT;
    while (pulses < RANDOM_PULSES && $realtime < case_deadline) #(HALF);
    random_plan = 1'b0;
    vout_low    = 1'b0;
    #(20 * HALF);
    $display("    %s: %0d pulses, %0d on-times cut, %0d late returns, %0d timeouts, %0d returns to PRECHARGE, %0d resets, %0d refreshes",
             case_name, pulses, model_cuts, model_late_returns, model_timeouts, model_brownouts, random_resets,
             model_refreshes);
    expect_true(model_pulses == pulses, $sformatf("%0d pulses, model %0d", pulses, model_pulses));
    expect_true(model_cuts > 0 && model_late_returns > 0 && model_timeouts > 0 && model_brownouts > 0,
                "the run missed an event order");
    end_case();
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    failures  = 0;
    failed_total = 0;
    reg_id    = 0;
    fc_id     = 0;
    ramp_id   = 0;
    sensor_id = 0;
    random_resets = 0;

    case_regulation("regulation_s1", 1'b1);
    case_regulation("regulation_s2", 1'b0);

    case_ramp_start("ton_done_at_ramp_start", 0.0);
    case_ramp_start("ton_done_0p5ns_after_start", 0.5);
    case_ramp_edge("ton_done_0p5ns_before_edge", -0.5, 1'b0);
    case_ramp_edge("ton_done_0p5ns_after_edge", 0.5, 1'b0);
    case_ramp_edge("ton_done_lost", 0.0, 1'b1);

    case_zero_at_edge("zero_0p5ns_before_edge", 0, -0.5);
    case_zero_at_edge("zero_3ps_before_edge", 0, -0.003);
    case_zero_at_edge("zero_3ps_after_edge", 0, 0.003);
    case_zero_at_edge("zero_0p5ns_before_second_edge", 1, -0.5);

    case_late_idle("late_idle_one_edge", 600.0);
    case_late_idle("late_idle_four_edges", 2100.0);

    case_battery("vbat_good_low_alone", "1110111011", 0);
    case_battery("vbat_good_low_twice", "11100", 1);
    case_battery("vbat_good_unknown_twice", "111xx", 1);

    case_no_current("no_current_killed", 1'b1);
    case_no_current("no_current_timeout", 1'b0);

    case_sign_falls("sign_falls_without_zero", 120.0);
    case_sign_falls("sign_falls_after_an_edge", 700.0);

    case_dead_sensor("dead_sensor_sign_stuck", 1'b1);
    case_dead_sensor("dead_sensor_silent", 1'b0);

    case_reglow_dip("reglow_dip_inside_decision", 200.0, 2.0);
    case_reglow_dip("reglow_dip_across_edge", HALF - 1.0, 3.0);

    case_precharge("precharge_low_alone", "00001101", 1);
    case_precharge("precharge_low_twice", {"0011", "0", "1", "0", "1111"}, 1);
    case_precharge("precharge_unknown", "xxxx1x11x", 1);
    case_full_counts("power_up_full_counts");

    case_reset_inside("reset_inside_on_time", 100.0);
    case_reset_inside("reset_inside_zero_state", 300.0);

    case_refresh("idle_refresh_vfly_low", 1'b0);
    case_refresh("idle_refresh_vfly_high", 1'b1);
    case_reset_drift("idle_leg_down_on_reset_drift", 1'b1);
    case_reset_drift("idle_no_leg_against_reset_drift", 1'b0);
    case_crossing_rising("idle_crossing_rising");
    case_crossing_falling("idle_crossing_falling");
    case_quiet_timer("idle_quiet_timer_alone");
    case_known_drift("idle_known_drift_holds_quiet_timer");
    case_leg_not_crossed("idle_leg_repeats_on_drift_side", 1'b1);
    case_leg_not_crossed("idle_leg_waits_against_drift", 1'b0);
    case_leg_crosses("idle_leg_crossing_no_drift");
    case_pulse_push("idle_pulse_is_a_push");
    case_precharge_drift("idle_drift_rising_after_precharge");
    case_idle_full_counts("idle_full_counts");
    case_refresh_brownout("idle_refresh_brownout");
    case_refresh_loaded("idle_refresh_under_load");

    case_random("random_10000_pulses");

    $display("failures = %0d", failures);
    for (int i = 0; i < failed_total; i++) $display("failed: %s", failed_names[i]);
    $finish;
  end

endmodule
