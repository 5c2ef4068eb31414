// ----------------------------------------------------------------------------
// alt3lvl_seq_events_tb.sv  sequencer event orders across the bridges
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module alt3lvl_seq_events_tb;

  // ----------------------------------------------------------------------------
  // Timing
  // ----------------------------------------------------------------------------

  localparam real HALF         = 500.0;
  localparam real BRIDGE       = 1.0;
  localparam real BAND         = 0.2;
  localparam real SETTLE       = 0.001;
  localparam real EPS          = 0.0001;
  localparam real REG_DECIDE   = 5.0;
  localparam real FC_DECIDE    = 100.0;
  localparam real RAMP_RESET   = 2.0;
  localparam real SENSOR_RESET = 2.0;
  localparam real CASE_LIMIT   = 40000.0;
  localparam int  STUCK_EDGES  = 12;
  localparam real LIGHT_IDLE   = 1.0e6;
  localparam int  IDLE_CHECK   = 32;
  localparam real REG_DIP      = 2.0;

  // Shortened counts, kept small so a case stays within a few hundred edges
  localparam int PRECHARGE_COUNT = 4;
  localparam int SOFT_COUNT      = 2;
  localparam int ZERO_EDGES      = 6;

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  logic clk, rst_n;
  logic reg_low, fc_high, vbat_good, il_pos, ton_done, zero;
  logic g0, g1, g2, g3, damp, pre_en, soft_start, sns_en, ton_start, reg_strobe, fc_strobe;
  logic zero_timeout;

  alt3lvl_seq #(
      .PRECHARGE_CYCLES(PRECHARGE_COUNT),
      .SOFT_PULSES     (SOFT_COUNT),
      .ZERO_EDGES      (ZERO_EDGES)
  ) dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .reg_low   (reg_low),
      .fc_high   (fc_high),
      .vbat_good (vbat_good),
      .il_pos    (il_pos),
      .ton_done  (ton_done),
      .zero      (zero),
      .g0        (g0),
      .g1        (g1),
      .g2        (g2),
      .g3        (g3),
      .damp      (damp),
      .pre_en    (pre_en),
      .soft_start(soft_start),
      .sns_en    (sns_en),
      .ton_start (ton_start),
      .reg_strobe(reg_strobe),
      .fc_strobe (fc_strobe),
      .zero_timeout(zero_timeout)
  );

  // ----------------------------------------------------------------------------
  // Bridges
  // ----------------------------------------------------------------------------
  // Clock edges are placed at the sequencer, so an analog event d before an
  // edge reaches the sequencer d - 1 ns before it. The delays are inertial,
  // so a command shorter than 1 ns never reaches the analog side.

  logic reg_low_analog, fc_high_analog, vbat_good_analog;
  logic il_pos_analog, ton_done_analog, zero_analog;
  wire  g0_analog, g1_analog, sns_en_analog, ton_start_analog;
  wire  reg_strobe_analog, fc_strobe_analog;

  assign #(BRIDGE) reg_low           = reg_low_analog;
  assign #(BRIDGE) fc_high           = fc_high_analog;
  assign #(BRIDGE) vbat_good         = vbat_good_analog;
  assign #(BRIDGE) il_pos            = il_pos_analog;
  assign #(BRIDGE) ton_done          = ton_done_analog;
  assign #(BRIDGE) zero              = zero_analog;

  assign #(BRIDGE) g0_analog         = g0;
  assign #(BRIDGE) g1_analog         = g1;
  assign #(BRIDGE) sns_en_analog     = sns_en;
  assign #(BRIDGE) ton_start_analog  = ton_start;
  assign #(BRIDGE) reg_strobe_analog = reg_strobe;
  assign #(BRIDGE) fc_strobe_analog  = fc_strobe;

  // ----------------------------------------------------------------------------
  // Case settings
  // ----------------------------------------------------------------------------

  typedef enum int {ZERO_AFTER, ZERO_AT_EDGE} zero_mode_t;

  logic       vout_low, vfly_high, battery_good;
  bit         alternate_half;
  real        ton_length;
  bit         ton_lost;
  real        pos_delay;
  zero_mode_t zero_mode;
  real        zero_after [0:1];
  int         zero_edge  [0:1];
  real        zero_offset;
  int         quiet_pulse;
  real        quiet_zero_after;
  int         sign_pulse;
  real        sign_drop_after;
  bit         reg_returns;
  real        reg_dip_at [0:1];
  real        vfly_level;
  bit         double_at_start, double_at_return;

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------
  // A doubled edge passes through x for BAND, as the old two-threshold input
  // bridge did when a time point fell between its thresholds.

  bit  clock_level;
  real edge_target;

  initial begin
    clk         = 1'b0;
    clock_level = 1'b0;
    edge_target = 0.0;
    forever begin
      edge_target = edge_target + HALF;
      #(edge_target - $realtime);
      clock_level = !clock_level;
      if ((double_at_start && reg_strobe && reg_low && !ton_start) ||
          (double_at_return && ton_start && damp)) begin
        double_at_start  = 1'b0;
        double_at_return = 1'b0;
        clk = 1'bx;
        #(BAND);
      end
      clk = clock_level;
    end
  end

  // ----------------------------------------------------------------------------
  // Comparators
  // ----------------------------------------------------------------------------

  always @(posedge reg_strobe_analog) begin
    #(REG_DECIDE);
    if (reg_strobe_analog) reg_low_analog = vout_low;
  end

  // A comparator that returns REGLOW low with its strobe, and dips of REGLOW
  // placed from the strobe rise, as a glitching output latch gives them
  always @(negedge reg_strobe_analog) if (reg_returns) reg_low_analog = 1'b0;

  task automatic reg_dip(real at);
    #(at);
    if (reg_strobe_analog && reg_low_analog) begin
      reg_low_analog = 1'b0;
      #(REG_DIP);
      if (reg_strobe_analog) reg_low_analog = vout_low;
    end
  endtask

  always @(posedge reg_strobe_analog)
    for (int i = 0; i < 2; i++)
      if (reg_dip_at[i] >= 0.0) fork reg_dip(reg_dip_at[i]); join_none

  // A strobe shorter than the decision time leaves the fccomp latch unknown,
  // so any answer the sequencer takes from it shows as x.
  real fc_strobe_rise = -1.0e9;

  always @(posedge fc_strobe_analog) begin
    fc_strobe_rise = $realtime;
    #(FC_DECIDE);
    if (fc_strobe_analog) begin
      fc_high_analog   = vfly_high;
      vbat_good_analog = battery_good;
    end
  end

  always @(negedge fc_strobe_analog)
    if ($realtime - fc_strobe_rise < FC_DECIDE - EPS) begin
      fc_high_analog   = 1'bx;
      vbat_good_analog = 1'bx;
    end

  // A gap in the strobe resets the divider taps while the sampling plates
  // still hold the old charge, so both answers of that strobe are wrong.
  real fc_strobe_fall = -1.0e9;
  bit  fc_gap;
  int  fc_gaps;

  always @(negedge fc_strobe_analog) fc_strobe_fall = $realtime;

  always @(posedge fc_strobe_analog) begin
    fc_gap = $realtime - fc_strobe_fall < FC_DECIDE - EPS;
    if (fc_gap) begin
      fc_gaps          = fc_gaps + 1;
      fc_high_analog   = 1'bx;
      vbat_good_analog = 1'bx;
      #(FC_DECIDE + EPS);
      if (fc_strobe_analog) begin
        fc_high_analog   = 1'bx;
        vbat_good_analog = 1'bx;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Battery
  // ----------------------------------------------------------------------------
  // A scripted case gives fccomp one VBAT-good reading per strobe from its
  // script ('0', '1' or 'x') and then battery_rest. The value is set at the
  // strobe rise, so the comparator takes it at its decision time.

  bit    scripted;
  string battery_script;
  logic  battery_rest;
  int    script_next, script_read;

  function automatic logic reading_level(byte character);
    if (character == "1") return 1'b1;
    if (character == "0") return 1'b0;
    return 1'bx;
  endfunction

  function automatic string repeat_text(string text, int count);
    string result = "";
    for (int i = 0; i < count; i++) result = {result, text};
    return result;
  endfunction

  always @(posedge fc_strobe_analog)
    if (scripted) begin
      if (script_next < battery_script.len()) begin
        script_read  = script_next;
        battery_good = reading_level(battery_script[script_next]);
        script_next  = script_next + 1;
      end else begin
        script_read  = -1;
        battery_good = battery_rest;
      end
    end

  task automatic arm_script(string readings);
    battery_script = readings;
    script_next    = 0;
  endtask

  // ----------------------------------------------------------------------------
  // Flying capacitor
  // ----------------------------------------------------------------------------
  // Each S1 on-time lowers VFLY by one step and each S2 on-time raises it. The
  // level starts half a step off VBAT/2, so alternating pulses keep crossing
  // it. A case with fixed halves holds VFLY.

  task automatic set_vfly(logic high);
    vfly_high  = high;
    vfly_level = high ? 0.5 : -0.5;
  endtask

  always @(negedge g0_analog)
    if (alternate_half) begin
      vfly_level = vfly_level + 1.0;
      vfly_high  = vfly_level > 0.0;
    end

  always @(negedge g1_analog)
    if (alternate_half) begin
      vfly_level = vfly_level - 1.0;
      vfly_high  = vfly_level > 0.0;
    end

  // ----------------------------------------------------------------------------
  // On-time ramp
  // ----------------------------------------------------------------------------

  int ramp_id;

  task automatic ramp_end(int id);
    #(ton_length);
    if (id == ramp_id) ton_done_analog = 1'b1;
  endtask

  task automatic ramp_reset(int id);
    #(RAMP_RESET);
    if (id == ramp_id) ton_done_analog = 1'b0;
  endtask

  always @(ton_start_analog) begin
    ramp_id = ramp_id + 1;
    if (ton_start_analog === 1'b1) begin
      if (!ton_lost) fork ramp_end(ramp_id); join_none
    end else fork ramp_reset(ramp_id); join_none
  end

  // ----------------------------------------------------------------------------
  // Current-direction sensor
  // ----------------------------------------------------------------------------

  int  sensor_id, analog_pulses;
  real analog_start;

  always @(posedge ton_start_analog) begin
    analog_pulses = analog_pulses + 1;
    analog_start  = $realtime - BRIDGE;
  end

  task automatic sensor_run(int id, int index, real start);
    bit  quiet     = index == quiet_pulse;
    bit  sign_only = index == sign_pulse;
    real zero_time;

    if (sign_only) zero_time = -1.0;
    else if (quiet) zero_time = quiet_zero_after < 0.0 ? -1.0 : $realtime + quiet_zero_after;
    else if (zero_mode == ZERO_AT_EDGE) zero_time = start + zero_edge[index % 2] * HALF + zero_offset;
    else zero_time = $realtime + zero_after[index % 2];

    fork
      if (!quiet) begin
        #(pos_delay);
        if (id == sensor_id && !zero_analog) il_pos_analog = 1'b1;
      end
      if (sign_only && sign_drop_after >= 0.0) begin
        #(pos_delay + sign_drop_after);
        if (id == sensor_id) il_pos_analog = 1'b0;
      end
      if (zero_time >= $realtime) begin
        #(zero_time - $realtime);
        if (id == sensor_id) begin
          zero_analog   = 1'b1;
          il_pos_analog = 1'b0;
        end
      end
    join
  endtask

  task automatic sensor_reset(int id);
    #(SENSOR_RESET);
    if (id == sensor_id) begin
      il_pos_analog = 1'b0;
      zero_analog   = 1'b0;
    end
  endtask

  always @(sns_en_analog) begin
    sensor_id = sensor_id + 1;
    if (sns_en_analog === 1'b1) fork sensor_run(sensor_id, analog_pulses - 1, analog_start); join_none
    else fork sensor_reset(sensor_id); join_none
  end

  // ----------------------------------------------------------------------------
  // Event log
  // ----------------------------------------------------------------------------
  // Events are logged with their times and counted over each pulse window,
  // because an output and ton_start can change in the same time step in
  // either order. Every edge is logged, so a glitch of zero width counts.

  typedef enum int {
    ON_RISE, ON_FALL, ZERO_STATE_RISE, TON_DONE_RISE, POS_RISE, ZERO_RISE, ANALOG_ON_RISE,
    POS_FALL, ZERO_STATE_FALL
  } event_t;

  localparam int LOG_SIZE = 4096;

  real event_time [0:LOG_SIZE-1];
  int  event_kind [0:LOG_SIZE-1];
  int  event_total;

  task automatic log_event(event_t kind);
    event_time[event_total % LOG_SIZE] = $realtime;
    event_kind[event_total % LOG_SIZE] = kind;
    event_total = event_total + 1;
  endtask

  // Times in [window_start, window_end)
  function automatic int count_events(event_t kind, real window_start, real window_end);
    int count = 0;
    for (int i = event_total - 1; i >= 0 && i >= event_total - LOG_SIZE; i--) begin
      if (event_time[i % LOG_SIZE] < window_start - EPS) break;
      if (event_kind[i % LOG_SIZE] == kind && event_time[i % LOG_SIZE] < window_end - EPS) count++;
    end
    return count;
  endfunction

  // Times in [window_start, window_end], -1 for none
  function automatic real first_event(event_t kind, real window_start, real window_end);
    real found = -1.0;
    for (int i = event_total - 1; i >= 0 && i >= event_total - LOG_SIZE; i--) begin
      if (event_time[i % LOG_SIZE] < window_start - EPS) break;
      if (event_kind[i % LOG_SIZE] == kind && event_time[i % LOG_SIZE] <= window_end + EPS)
        found = event_time[i % LOG_SIZE];
    end
    return found;
  endfunction

  function automatic real last_event(event_t kind, real window_start, real window_end);
    for (int i = event_total - 1; i >= 0 && i >= event_total - LOG_SIZE; i--) begin
      if (event_time[i % LOG_SIZE] < window_start - EPS) break;
      if (event_kind[i % LOG_SIZE] == kind && event_time[i % LOG_SIZE] <= window_end + EPS)
        return event_time[i % LOG_SIZE];
    end
    return -1.0;
  endfunction

  wire on_command        = g0 | g1;
  wire zero_state        = sns_en & !damp;
  wire on_command_analog = g0_analog | g1_analog;

  always @(posedge on_command)        log_event(ON_RISE);
  always @(negedge on_command)        log_event(ON_FALL);
  always @(posedge zero_state)        log_event(ZERO_STATE_RISE);
  always @(posedge ton_done)          log_event(TON_DONE_RISE);
  always @(posedge il_pos)            log_event(POS_RISE);
  always @(posedge zero)              log_event(ZERO_RISE);
  always @(posedge on_command_analog) log_event(ANALOG_ON_RISE);
  always @(negedge il_pos)            log_event(POS_FALL);
  always @(negedge zero_state)        log_event(ZERO_STATE_FALL);

  // ----------------------------------------------------------------------------
  // Clock edges
  // ----------------------------------------------------------------------------

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic bit on_edge(real time_ns);
    return distance(time_ns, $rtoi((time_ns + EPS) / HALF) * HALF) < EPS;
  endfunction

  function automatic real next_edge(real time_ns);
    return ($rtoi((time_ns + EPS) / HALF) + 1) * HALF;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  typedef enum int {
    ONE_ON_TIME, ONE_ZERO_STATE, AT_EDGE, FRESH, RSS, ON_TIME_END, RETURN, COMMANDS,
    ANALOG_ON_TIME, STUCK, BATTERY, CASE, CHECKS
  } check_t;

  string case_name;
  bit    checking, self_test;
  bit    fired [0:CHECKS-1];
  int    case_violations, failures, failed_total;
  string failed_names [0:63];

  task automatic expect_true(bit condition, check_t check, string detail);
    if (condition) return;
    case_violations = case_violations + 1;
    fired[check]    = 1'b1;
    if (self_test) $display("    %s (expected): %s", case_name, detail);
    else $display("    %s: %s", case_name, detail);
  endtask

  // Commands are judged 1 ps after they change, once the time step has settled
  function automatic bit legal_commands();
    if (!ton_start) return {g0, g1, g2, g3, damp, sns_en} === 6'b000110;
    if ({reg_strobe, fc_strobe, pre_en} !== 3'b000) return 1'b0;
    case ({g0, g1, g2, g3, damp, sns_en})
      6'b010100: return 1'b1;  // S1 on-time
      6'b101000: return 1'b1;  // S2 on-time
      6'b001101: return 1'b1;  // zero state
      6'b000111: return 1'b1;  // idle until the next edge
      default:   return 1'b0;
    endcase
  endfunction

  always @(g0 or g1 or g2 or g3 or damp or pre_en or sns_en or ton_start or reg_strobe or fc_strobe) begin
    #(SETTLE);
    if (checking)
      expect_true(legal_commands(), COMMANDS,
                  $sformatf("illegal commands at %0.3f ns (g0-g3 %b%b%b%b, damp %b, sns_en %b, ton_start %b)",
                            $realtime, g0, g1, g2, g3, damp, sns_en, ton_start));
  end

  // ----------------------------------------------------------------------------
  // Pulse records
  // ----------------------------------------------------------------------------

  localparam int MAX_PULSES = 64;

  real pulse_start    [0:MAX_PULSES-1];
  real pulse_end      [0:MAX_PULSES-1];
  bit  pulse_s2       [0:MAX_PULSES-1];
  bit  pulse_soft     [0:MAX_PULSES-1];
  real pulse_on_end   [0:MAX_PULSES-1];
  real pulse_ton_done [0:MAX_PULSES-1];
  real pulse_pos      [0:MAX_PULSES-1];
  real pulse_zero     [0:MAX_PULSES-1];
  real pulse_fall     [0:MAX_PULSES-1];
  real pulse_zs_end   [0:MAX_PULSES-1];

  int   pulse_count, ended_count;
  bit   sign_model;
  real  last_edge, reg_rise, reg_fall, fc_rise, fc_fall, previous_start;
  real  start_time, end_time, analog_open, analog_finish;
  logic start_fc_high, start_vfly_high;
  real  start_vfly_level;

  always @(clk)                last_edge = $realtime;
  always @(posedge reg_strobe) reg_rise  = $realtime;
  always @(negedge reg_strobe) reg_fall  = $realtime;
  always @(posedge fc_strobe)  fc_rise   = $realtime;
  always @(negedge fc_strobe)  fc_fall   = $realtime;

  task automatic open_pulse();
    int   index = pulse_count;
    logic expected_s2 = start_vfly_high ^ sign_model;

    pulse_start[index] = start_time;
    pulse_s2[index]    = g0 === 1'b1;
    pulse_soft[index]  = soft_start === 1'b1;

    expect_true(distance(last_edge, start_time) < EPS, AT_EDGE,
                $sformatf("pulse started at %0.3f ns, between clock edges", start_time));
    expect_true(distance(reg_fall, start_time) < EPS && reg_rise <= start_time - HALF + EPS &&
                reg_rise > previous_start, FRESH,
                $sformatf("pulse at %0.3f ns started with reg_strobe asserted for %0.3f ns only",
                          start_time, start_time - reg_rise));
    expect_true(distance(fc_fall, start_time) < EPS && fc_rise >= reg_rise - EPS, FRESH,
                $sformatf("pulse at %0.3f ns started without its own fc_strobe", start_time));
    expect_true(g0 === expected_s2 && g1 === !expected_s2, RSS,
                $sformatf("pulse at %0.3f ns drove g0 %b g1 %b, RSS gives %s (VFLY %0.1f steps, fc_high %b, sign %b)",
                          start_time, g0, g1, expected_s2 ? "S2" : "S1", start_vfly_level, start_fc_high, sign_model));

    previous_start = start_time;
    pulse_count    = pulse_count + 1;
  endtask

  task automatic close_pulse();
    int  index  = ended_count;
    real start  = pulse_start[index];
    real finish = end_time;
    int  on_times, zero_states;
    real ton_done_time, on_end, expected_on_end, pos_time, zero_time, expected_end;
    real fall_time, zero_state_end;
    bit  returned;

    on_times      = count_events(ON_RISE, start, finish);
    zero_states   = count_events(ZERO_STATE_RISE, start, finish);
    ton_done_time = first_event(TON_DONE_RISE, start, finish);
    on_end        = last_event(ON_FALL, start, finish);
    pos_time      = first_event(POS_RISE, start, finish);
    zero_time     = first_event(ZERO_RISE, start, finish);
    fall_time     = pos_time >= 0.0 ? first_event(POS_FALL, pos_time, finish) : -1.0;
    zero_state_end = first_event(ZERO_STATE_FALL, start, finish);

    expect_true(on_times == 1, ONE_ON_TIME,
                $sformatf("pulse from %0.3f ns to %0.3f ns held %0d on-times", start, finish, on_times));
    expect_true(zero_states == 1, ONE_ZERO_STATE,
                $sformatf("pulse from %0.3f ns to %0.3f ns held %0d zero states", start, finish, zero_states));

    // An on-time still running at the next edge is cut there
    expected_on_end = next_edge(start);
    if (ton_done_time >= 0.0 && ton_done_time < expected_on_end) expected_on_end = ton_done_time;
    expect_true(on_end >= 0.0 && distance(on_end, expected_on_end) < EPS, ON_TIME_END,
                $sformatf("on-time of the pulse at %0.3f ns ended at %0.3f ns, expected %0.3f ns",
                          start, on_end, expected_on_end));

    // A zero arriving on an edge may be taken at that edge or the next
    if (zero_time >= 0.0) begin
      expected_end = next_edge(zero_time);
      returned     = distance(finish, expected_end) < EPS ||
                     (on_edge(zero_time) && distance(finish, zero_time) < EPS);
    end else if (fall_time >= 0.0) begin
      expected_end = next_edge(fall_time);
      returned     = distance(finish, expected_end) < EPS ||
                     (on_edge(fall_time) && distance(finish, fall_time) < EPS);
    end else if (pos_time >= 0.0) begin
      // A sign that never falls is ended by the edge bound
      expected_end = next_edge(expected_on_end) + (ZERO_EDGES - 1) * HALF;
      returned     = distance(finish, expected_end) < EPS;
    end else begin
      expected_end = next_edge(expected_on_end);
      returned     = distance(finish, expected_end) < EPS;
    end
    expect_true(returned, RETURN,
                $sformatf("pulse from %0.3f ns returned to IDLE at %0.3f ns, expected %0.3f ns",
                          start, finish, expected_end));

    if ((zero_time >= 0.0 || fall_time >= 0.0) && pos_time >= 0.0 && pos_time < finish - EPS) sign_model = 1'b1;

    pulse_end[index]      = finish;
    pulse_on_end[index]   = on_end;
    pulse_ton_done[index] = ton_done_time;
    pulse_pos[index]      = pos_time;
    pulse_zero[index]     = zero_time;
    pulse_fall[index]     = fall_time;
    pulse_zs_end[index]   = zero_state_end;
    ended_count           = ended_count + 1;
  endtask

  always @(posedge ton_start) begin
    start_time       = $realtime;
    start_fc_high    = fc_high;
    start_vfly_high  = vfly_high;
    start_vfly_level = vfly_level;
    #(SETTLE);
    if (checking) open_pulse();
  end

  always @(negedge ton_start) begin
    end_time = $realtime;
    #(SETTLE);
    if (checking && pulse_count > ended_count) close_pulse();
  end

  // Pulses as the power stage sees them
  always @(posedge ton_start_analog) analog_open = $realtime;

  always @(negedge ton_start_analog) begin
    analog_finish = $realtime;
    #(SETTLE);
    if (checking)
      expect_true(count_events(ANALOG_ON_RISE, analog_open, analog_finish) == 1, ANALOG_ON_TIME,
                  $sformatf("pulse from %0.3f ns to %0.3f ns after the bridge held %0d on-times",
                            analog_open, analog_finish,
                            count_events(ANALOG_ON_RISE, analog_open, analog_finish)));
  end

  // ----------------------------------------------------------------------------
  // Precharge and brown-out checks
  // ----------------------------------------------------------------------------
  // VBAT-good is read at every rising edge in PRECHARGE, and in SOFT and RUN
  // only at the edge that ends an fccomp strobe. The model follows the RTL
  // rule: a single low reading holds the precharge count and a second one in
  // a row clears it, and two low readings in a row while running return to
  // PRECHARGE at that edge. A reading that is not 1 counts as low. A strict
  // case clears the count at every low reading, as a consecutive count would.

  bit  battery_checks, strict_count;
  int  model_count, good_run, low_run, fc_strobes;
  bit  model_low;
  int  soft_entries, exit_index, exit_good_run, soft_pulses, last_soft_pulses;
  int  brownouts, brownout_lows, brownout_pulses, interrupted_soft_pulses;
  bit  brownout_in_soft, brownout_mid_pulse;
  real exit_time, brownout_time;

  localparam logic [8:0] PRECHARGE_COMMANDS = 9'b000110000;

  always @(posedge fc_strobe) if (battery_checks) fc_strobes = fc_strobes + 1;

  task automatic check_battery_edge(bit rising);
    bit   was_precharge = pre_en === 1'b1;
    bit   was_soft      = soft_start === 1'b1;
    bit   was_pulse     = ton_start === 1'b1;
    bit   sampled       = was_precharge ? rising : fc_strobe === 1'b1;
    bit   idle_check    = !was_precharge && fc_strobe === 1'b1 && reg_strobe !== 1'b1;
    logic reading       = vbat_good;
    int   index         = script_read;
    bit   low           = reading !== 1'b1;
    bit   expected      = was_precharge;
    bit   now_precharge;

    if (sampled) begin
      low_run = low ? low_run + 1 : 0;
      if (was_precharge) begin
        good_run = low ? 0 : good_run + 1;
        if (low) begin
          if (model_low || strict_count) model_count = 0;
        end else if (model_count + 1 >= PRECHARGE_COUNT) expected = 1'b0;
        else model_count = model_count + 1;
      end else if (low && model_low) expected = 1'b1;
      model_low = low;
    end

    #(SETTLE);
    now_precharge = pre_en === 1'b1;

    if (was_precharge && !expected && now_precharge)
      expect_true(1'b0, BATTERY, $sformatf("stayed in PRECHARGE at %0.3f ns after good reading %0d, the count was complete",
                                           $realtime, index));
    if (was_precharge && expected && !now_precharge)
      expect_true(1'b0, BATTERY, $sformatf("left PRECHARGE at %0.3f ns on reading %0d (%b), before the count was complete",
                                           $realtime, index, reading));
    if (!was_precharge && expected && !now_precharge)
      expect_true(1'b0, BATTERY, $sformatf("kept running at %0.3f ns after a second low reading in a row (reading %0d, %b)",
                                           $realtime, index, reading));
    if (!was_precharge && !expected && now_precharge)
      expect_true(1'b0, BATTERY, $sformatf("returned to PRECHARGE at %0.3f ns on reading %0d (%b)",
                                           $realtime, index, reading));

    if (now_precharge)
      expect_true({g0, g1, g2, g3, damp, sns_en, ton_start, soft_start, reg_strobe} === PRECHARGE_COMMANDS, BATTERY,
                  $sformatf("commands in PRECHARGE at %0.3f ns (g0-g3 %b%b%b%b, damp %b, sns_en %b, ton_start %b, soft %b, reg_strobe %b)",
                            $realtime, g0, g1, g2, g3, damp, sns_en, ton_start, soft_start, reg_strobe));

    // Soft start entered
    if (was_precharge && !now_precharge) begin
      soft_entries  = soft_entries + 1;
      exit_index    = index;
      exit_good_run = good_run;
      exit_time     = $realtime;
      soft_pulses   = 0;
      model_count   = 0;
      expect_true(soft_start === 1'b1, BATTERY, $sformatf("PRECHARGE ended at %0.3f ns without soft start", $realtime));
    end

    // Returned to PRECHARGE
    if (!was_precharge && now_precharge) begin
      brownouts          = brownouts + 1;
      brownout_time      = $realtime;
      brownout_lows      = low_run;
      brownout_pulses    = pulse_count;
      brownout_in_soft   = was_soft;
      brownout_mid_pulse = was_pulse;
      model_count        = 0;
      good_run           = 0;
      if (was_soft) interrupted_soft_pulses = soft_pulses;
    end

    if (!was_precharge && !now_precharge) begin
      if (sampled && !idle_check)
        expect_true(ton_start === 1'b1, BATTERY,
                    $sformatf("decision with reg_low at %0.3f ns started no pulse", $realtime));
      if (was_soft && !was_pulse && ton_start === 1'b1) soft_pulses = soft_pulses + 1;
      if (was_soft && soft_start !== 1'b1) last_soft_pulses = soft_pulses;
    end
  endtask

  always @(clk)
    if (battery_checks && rst_n === 1'b1 && !$isunknown(clk)) check_battery_edge(clk === 1'b1);

  // ----------------------------------------------------------------------------
  // Zero-state timeouts
  // ----------------------------------------------------------------------------

  int  timeouts, expected_timeouts;
  real timeout_rise;

  always @(posedge zero_timeout) begin
    timeout_rise = $realtime;
    timeouts     = timeouts + 1;
  end

  always @(negedge zero_timeout)
    if (checking)
      expect_true(distance($realtime - timeout_rise, HALF) < EPS, CASE,
                  $sformatf("zero_timeout high from %0.3f ns to %0.3f ns, not one half period",
                            timeout_rise, $realtime));

  // ----------------------------------------------------------------------------
  // Case control
  // ----------------------------------------------------------------------------

  task automatic begin_case(string name);
    case_name       = name;
    checking        = 1'b0;
    self_test       = 1'b0;
    rst_n           = 1'b0;

    vout_low         = 1'b1;
    battery_good     = 1'b1;
    alternate_half   = 1'b1;
    ton_length       = 300.0;
    ton_lost         = 1'b0;
    pos_delay        = 30.0;
    zero_mode        = ZERO_AFTER;
    zero_after[0]    = 150.0;
    zero_after[1]    = 400.0;
    zero_edge[0]     = 1;
    zero_edge[1]     = 2;
    zero_offset      = 0.0;
    quiet_pulse      = -1;
    quiet_zero_after = -1.0;
    sign_pulse       = -1;
    sign_drop_after  = -1.0;
    reg_returns      = 1'b0;
    reg_dip_at[0]    = -1.0;
    reg_dip_at[1]    = -1.0;
    fc_gaps          = 0;
    timeouts         = 0;
    expected_timeouts = 0;
    set_vfly(1'b1);
    double_at_start  = 1'b0;
    double_at_return = 1'b0;
    scripted         = 1'b0;
    battery_checks   = 1'b0;

    ramp_id          = ramp_id + 1;
    sensor_id        = sensor_id + 1;
    reg_low_analog   = 1'b0;
    fc_high_analog   = 1'b0;
    vbat_good_analog = 1'b0;
    il_pos_analog    = 1'b0;
    ton_done_analog  = 1'b0;
    zero_analog      = 1'b0;
    analog_pulses    = 0;

    pulse_count      = 0;
    ended_count      = 0;
    sign_model       = 1'b1;
    previous_start   = -1.0;
    reg_rise         = -1.0;
    fc_rise          = -1.0;
    case_violations  = 0;
    for (int i = 0; i < CHECKS; i++) fired[i] = 1'b0;
  endtask

  // Release reset a quarter period after an edge and run n pulses
  task automatic run_pulses(int count);
    real deadline;

    #(HALF);
    #(next_edge($realtime) - $realtime + HALF / 2);
    rst_n    = 1'b1;
    checking = 1'b1;
    deadline = $realtime + CASE_LIMIT;

    while ((pulse_count < count || ended_count < pulse_count) && $realtime < deadline) begin
      #(HALF / 4);
      if (pulse_count >= count) vout_low = 1'b0;
      if (ton_start && pulse_count > 0 && $realtime - pulse_start[pulse_count-1] > STUCK_EDGES * HALF) begin
        expect_true(1'b0, STUCK, $sformatf("pulse from %0.3f ns never returned to IDLE",
                                           pulse_start[pulse_count-1]));
        break;
      end
    end
    vout_low = 1'b0;
    #(3 * HALF);

    expect_true(pulse_count == count && ended_count == count, CASE,
                $sformatf("%0d pulses started and %0d ended, %0d expected", pulse_count, ended_count, count));
    expect_true(timeouts == expected_timeouts, CASE,
                $sformatf("%0d zero-state timeouts, %0d expected", timeouts, expected_timeouts));
    expect_true(fc_gaps == 0, CASE, $sformatf("%0d fccomp strobes with a gap", fc_gaps));
  endtask

  task automatic begin_battery_case(string name, string readings, bit strict);
    begin_case(name);
    scripted                = 1'b1;
    strict_count            = strict;
    battery_rest            = 1'b1;
    script_read             = -1;
    model_count             = 0;
    model_low               = 1'b0;
    good_run                = 0;
    low_run                 = 0;
    fc_strobes              = 0;
    soft_entries            = 0;
    exit_index              = -2;
    exit_good_run           = 0;
    soft_pulses             = 0;
    last_soft_pulses        = -1;
    brownouts               = 0;
    brownout_lows           = 0;
    brownout_pulses         = 0;
    interrupted_soft_pulses = -1;
    brownout_in_soft        = 1'b0;
    brownout_mid_pulse      = 1'b0;
    arm_script(readings);
  endtask

  task automatic release_reset();
    #(HALF);
    #(next_edge($realtime) - $realtime + HALF / 2);
    rst_n          = 1'b1;
    checking       = 1'b1;
    battery_checks = 1'b1;
  endtask

  typedef enum int {SOFT_ENTRIES, BROWN_OUTS, PULSES_ENDED} goal_t;

  function automatic int progress(goal_t goal);
    case (goal)
      SOFT_ENTRIES: return soft_entries;
      BROWN_OUTS:   return brownouts;
      default:      return ended_count;
    endcase
  endfunction

  task automatic wait_for(goal_t goal, int count, real limit);
    real deadline = $realtime + limit;

    while (progress(goal) < count && $realtime < deadline) #(HALF / 4);
    expect_true(progress(goal) >= count, CASE,
                $sformatf("%s reached %0d of %0d by %0.3f ns", goal.name(), progress(goal), count, $realtime));
  endtask

  // Up to the next on-time command, so the battery drops inside a pulse
  task automatic wait_on_time();
    fork
      @(posedge on_command);
      #(CASE_LIMIT);
    join_any
    disable fork;
    #(2 * SETTLE);
    expect_true(on_command === 1'b1, CASE, $sformatf("no on-time by %0.3f ns", $realtime));
  endtask

  task automatic finish_pulses(int count);
    wait_for(PULSES_ENDED, ended_count + count, CASE_LIMIT);
    vout_low = 1'b0;
    #(3 * HALF);
  endtask

  task automatic expect_soft_start(int entries, int good_readings);
    expect_true(soft_entries == entries, CASE,
                $sformatf("soft start entered %0d times, %0d expected", soft_entries, entries));
    expect_true(exit_good_run == good_readings, CASE,
                $sformatf("PRECHARGE ended after %0d good readings in a row, %0d expected",
                          exit_good_run, good_readings));
    expect_true(last_soft_pulses == SOFT_COUNT, CASE,
                $sformatf("soft start before %0.3f ns started %0d pulses, %0d expected",
                          $realtime, last_soft_pulses, SOFT_COUNT));
  endtask

  task automatic end_case(bit passed);
    checking = 1'b0;
    if (self_test) failures = failures + !passed;
    else failures = failures + case_violations;
    $display("%s %s", passed ? "PASS" : "FAIL", case_name);
    if (!passed) begin
      failed_names[failed_total] = case_name;
      failed_total = failed_total + 1;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  task automatic case_halves(string name, bit alternate, logic vfly);
    begin_case(name);
    alternate_half = alternate;
    set_vfly(vfly);
    run_pulses(6);
    for (int i = 0; i < ended_count; i++) begin
      if (alternate && i > 0)
        expect_true(pulse_s2[i] != pulse_s2[i-1], CASE,
                    $sformatf("pulses at %0.3f ns and %0.3f ns took the same half state",
                              pulse_start[i-1], pulse_start[i]));
      else if (!alternate)
        expect_true(pulse_s2[i] == !vfly, CASE,
                    $sformatf("pulse at %0.3f ns took %s", pulse_start[i], pulse_s2[i] ? "S2" : "S1"));
    end
    end_case(case_violations == 0);
  endtask

  // Zero-current turn-off placed relative to an edge at the sequencer
  task automatic case_zero_near_edge(string name, real offset, int first_edge, int second_edge);
    real placed;

    begin_case(name);
    zero_mode    = ZERO_AT_EDGE;
    zero_offset  = offset;
    zero_edge[0] = first_edge;
    zero_edge[1] = second_edge;
    run_pulses(4);
    for (int i = 0; i < ended_count; i++) begin
      placed = pulse_start[i] + zero_edge[i % 2] * HALF + offset + BRIDGE;
      expect_true(distance(pulse_zero[i], placed) < EPS, CASE,
                  $sformatf("zero of the pulse at %0.3f ns arrived at %0.3f ns, placed at %0.3f ns",
                            pulse_start[i], pulse_zero[i], placed));
    end
    end_case(case_violations == 0);
  endtask

  task automatic case_short_ramp(string name, real length);
    real placed;

    begin_case(name);
    ton_length = length;
    run_pulses(4);
    for (int i = 0; i < ended_count; i++) begin
      placed = pulse_start[i] + length + 2 * BRIDGE;
      expect_true(distance(pulse_ton_done[i], placed) < EPS && distance(pulse_on_end[i], placed) < EPS, CASE,
                  $sformatf("on-time of the pulse at %0.3f ns ended at %0.3f ns, ton_done placed at %0.3f ns",
                            pulse_start[i], pulse_on_end[i], placed));
    end
    end_case(case_violations == 0);
  endtask

  task automatic case_lost_ton_done(string name);
    begin_case(name);
    ton_lost = 1'b1;
    run_pulses(4);
    for (int i = 0; i < ended_count; i++)
      expect_true(distance(pulse_on_end[i], pulse_start[i] + HALF) < EPS, CASE,
                  $sformatf("on-time of the pulse at %0.3f ns ended at %0.3f ns, not cut at the next edge",
                            pulse_start[i], pulse_on_end[i]));
    end_case(case_violations == 0);
  endtask

  // Pulse 1 sees no positive current, pulse 2 must follow the kept sign
  task automatic case_no_current(string name, real zero_delay);
    bit timed_out = zero_delay < 0.0;

    begin_case(name);
    quiet_pulse       = 1;
    quiet_zero_after  = zero_delay;
    expected_timeouts = timed_out;
    run_pulses(4);
    if (ended_count > 2) begin
      expect_true(pulse_pos[1] < 0.0 && (pulse_zero[1] < 0.0) == timed_out, CASE,
                  $sformatf("pulse at %0.3f ns saw il_pos at %0.3f ns and zero at %0.3f ns",
                            pulse_start[1], pulse_pos[1], pulse_zero[1]));
      if (timed_out)
        expect_true(distance(pulse_end[1], next_edge(pulse_on_end[1])) < EPS, CASE,
                    $sformatf("pulse with no current ended at %0.3f ns, not at the first edge after its on-time",
                              pulse_end[1]));
      expect_true(distance(pulse_start[2], pulse_end[1] + (timed_out ? 2 : 1) * HALF) < EPS, CASE,
                  $sformatf("pulse after the one with no current started at %0.3f ns", pulse_start[2]));
    end
    end_case(case_violations == 0);
  endtask

  task automatic case_late_idle(string name, bit at_edge);
    begin_case(name);
    if (at_edge) begin
      zero_mode    = ZERO_AT_EDGE;
      zero_offset  = -BRIDGE;
      zero_edge[0] = 4;
      zero_edge[1] = 5;
    end else begin
      zero_after[0] = 2000.0;
      zero_after[1] = 2300.0;
    end
    run_pulses(3);
    for (int i = 0; i < ended_count; i++)
      expect_true(pulse_end[i] - pulse_start[i] >= 4 * HALF - EPS, CASE,
                  $sformatf("pulse at %0.3f ns ended at %0.3f ns, before its late zero",
                            pulse_start[i], pulse_end[i]));
    end_case(case_violations == 0);
  endtask

  // The clock passes through x at one edge, as it did through the old
  // two-threshold bridge, and the case passes when the checks flag the pulse.
  task automatic case_double_edge(string name, bit at_start);
    begin_case(name);
    self_test        = 1'b1;
    double_at_start  = at_start;
    double_at_return = !at_start;
    run_pulses(3);
    if (at_start) end_case(fired[ANALOG_ON_TIME] && fired[ON_TIME_END]);
    else end_case(fired[ANALOG_ON_TIME] && fired[FRESH]);
  endtask

  // RESETN long before the battery. PRECHARGE must end on the last reading of
  // the script, after good_readings good readings in a row.
  task automatic case_early_reset(string name, string readings, bit strict, int good_readings);
    begin_battery_case(name, readings, strict);
    release_reset();
    wait_for(SOFT_ENTRIES, 1, (readings.len() + 2 * PRECHARGE_COUNT) * 2 * HALF);
    finish_pulses(4);
    expect_true(exit_index == readings.len() - 1, CASE,
                $sformatf("PRECHARGE ended at %0.3f ns on reading %0d, expected on reading %0d",
                          exit_time, exit_index, readings.len() - 1));
    expect_true(brownouts == 0, CASE, $sformatf("%0d returns to PRECHARGE", brownouts));
    expect_soft_start(1, good_readings);
    end_case(case_violations == 0);
  endtask

  // Low readings that are never two in a row, from the first decision after
  // the battery drops in an on-time
  task automatic case_brownout_single(string name);
    begin_battery_case(name, "", 1'b0);
    release_reset();
    wait_for(PULSES_ENDED, 3, CASE_LIMIT);
    wait_on_time();
    arm_script("01010");
    finish_pulses(6);
    expect_true(script_next == 5, CASE, $sformatf("%0d of 5 scripted readings taken", script_next));
    expect_true(brownouts == 0, CASE, $sformatf("%0d returns to PRECHARGE after single low readings", brownouts));
    expect_soft_start(1, PRECHARGE_COUNT);
    end_case(case_violations == 0);
  endtask

  // The battery drops in an on-time and stays low for many cycles
  task automatic case_brownout_held(string name);
    real drop_time;
    int  drop_pulses;

    begin_battery_case(name, "", 1'b0);
    release_reset();
    wait_for(PULSES_ENDED, 3, CASE_LIMIT);
    wait_on_time();
    drop_time    = $realtime;
    drop_pulses  = pulse_count;
    battery_rest = 1'b0;
    wait_for(BROWN_OUTS, 1, CASE_LIMIT);
    expect_true(brownout_lows == 2 && !brownout_mid_pulse, CASE,
                $sformatf("returned to PRECHARGE at %0.3f ns after %0d low readings, pulse running %b",
                          brownout_time, brownout_lows, brownout_mid_pulse));
    expect_true(brownout_pulses == drop_pulses + 1 && ended_count == pulse_count, CASE,
                $sformatf("%0d pulses started from the drop at %0.3f ns to the return, %0d still running",
                          brownout_pulses - drop_pulses, drop_time, pulse_count - ended_count));

    #(40 * HALF);
    battery_rest = 1'b1;
    wait_for(SOFT_ENTRIES, 2, CASE_LIMIT);
    finish_pulses(3);
    expect_true(brownouts == 1, CASE, $sformatf("%0d returns to PRECHARGE, 1 expected", brownouts));
    expect_soft_start(2, PRECHARGE_COUNT);
    end_case(case_violations == 0);
  endtask

  // The battery drops at the first decisions of soft start
  task automatic case_brownout_soft_start(string name);
    begin_battery_case(name, {repeat_text("1", PRECHARGE_COUNT), "00", repeat_text("0", 10)}, 1'b0);
    release_reset();
    wait_for(BROWN_OUTS, 1, CASE_LIMIT);
    expect_true(brownout_in_soft && brownout_lows == 2 && interrupted_soft_pulses == 1, CASE,
                $sformatf("return at %0.3f ns: in soft start %b, %0d low readings, %0d soft pulses",
                          brownout_time, brownout_in_soft, brownout_lows, interrupted_soft_pulses));
    wait_for(SOFT_ENTRIES, 2, CASE_LIMIT);
    finish_pulses(3);
    expect_true(brownouts == 1, CASE, $sformatf("%0d returns to PRECHARGE, 1 expected", brownouts));
    expect_soft_start(2, PRECHARGE_COUNT);
    end_case(case_violations == 0);
  endtask

  // With VOUT above VREF only the idle checks strobe fccomp, every 32 cycles,
  // so a drop is seen by two of them and no pulse runs before PRECHARGE.
  task automatic case_brownout_light_load(string name);
    real drop_time;
    int  drop_pulses;

    begin_battery_case(name, "", 1'b0);
    release_reset();
    wait_for(PULSES_ENDED, 3, CASE_LIMIT);
    vout_low = 1'b0;
    #(4 * HALF);

    drop_time    = $realtime;
    drop_pulses  = pulse_count;
    battery_rest = 1'b0;

    wait_for(BROWN_OUTS, 1, LIGHT_IDLE);
    expect_true(brownout_lows == 2 && brownout_pulses == drop_pulses, CASE,
                $sformatf("return after %0d low readings and %0d pulses", brownout_lows,
                          brownout_pulses - drop_pulses));
    expect_true(brownouts == 1 && brownout_time - drop_time < 3 * IDLE_CHECK * 2 * HALF, CASE,
                $sformatf("PRECHARGE %0.3f ns after the drop", brownout_time - drop_time));
    $display("    %s (measured): VBAT-good low from %0.3f ns, PRECHARGE at %0.3f ns",
             case_name, drop_time, brownout_time);

    battery_rest = 1'b1;
    vout_low     = 1'b1;
    wait_for(SOFT_ENTRIES, 2, CASE_LIMIT);
    finish_pulses(3);
    expect_soft_start(2, PRECHARGE_COUNT);
    end_case(case_violations == 0);
  endtask

  // The sign rises and falls with no ZERO from the sensor. The zero state must
  // end at the fall, and the pulse at the next edge, with no timeout.
  task automatic case_sign_falls(string name, real drop_after);
    begin_case(name);
    sign_pulse      = 1;
    sign_drop_after = drop_after;
    run_pulses(4);
    if (ended_count > 2) begin
      expect_true(pulse_zero[1] < 0.0 && pulse_fall[1] >= 0.0, CASE,
                  $sformatf("pulse at %0.3f ns saw zero at %0.3f ns and the sign fall at %0.3f ns",
                            pulse_start[1], pulse_zero[1], pulse_fall[1]));
      expect_true(distance(pulse_zs_end[1], pulse_fall[1]) < EPS, CASE,
                  $sformatf("zero state of the pulse at %0.3f ns ended at %0.3f ns, the sign fell at %0.3f ns",
                            pulse_start[1], pulse_zs_end[1], pulse_fall[1]));
      expect_true(distance(pulse_start[2], pulse_end[1] + HALF) < EPS, CASE,
                  $sformatf("pulse after the sign fall started at %0.3f ns", pulse_start[2]));
    end
    end_case(case_violations == 0);
  endtask

  // A dead sensor in RUN: with no sign at all the zero state ends at the first
  // edge, with a sign stuck high at the edge bound. Both count one timeout and
  // restart soft start.
  task automatic case_dead_sensor(string name, bit sign_stuck);
    localparam int DEAD = SOFT_COUNT + 1;

    begin_case(name);
    if (sign_stuck) sign_pulse = DEAD;
    else quiet_pulse = DEAD;
    expected_timeouts = 1;
    run_pulses(DEAD + 3);
    if (ended_count > DEAD + 1) begin
      expect_true(!pulse_soft[DEAD] && pulse_soft[DEAD+1], CASE,
                  $sformatf("pulses at %0.3f ns and %0.3f ns ran with soft start %b and %b",
                            pulse_start[DEAD], pulse_start[DEAD+1], pulse_soft[DEAD], pulse_soft[DEAD+1]));
      expect_true(distance(timeout_rise, pulse_end[DEAD]) < EPS, CASE,
                  $sformatf("timeout at %0.3f ns, the dead pulse ended at %0.3f ns", timeout_rise, pulse_end[DEAD]));
    end
    end_case(case_violations == 0);
  endtask

  // REGLOW dips for 2 ns inside a decision and again across its closing edge.
  // The fccomp strobe must have no gap and every decision must still start a
  // pulse. With a comparator that holds its last answer, REGLOW is already
  // high when the decision opens.
  task automatic case_reglow_dip(string name, bit returns);
    begin_case(name);
    reg_returns   = returns;
    reg_dip_at[0] = 200.0;
    reg_dip_at[1] = HALF - 1.5 * REG_DIP;
    alternate_half = 1'b1;
    run_pulses(6);
    for (int i = 1; i < ended_count; i++)
      expect_true(distance(pulse_start[i], pulse_end[i-1] + HALF) < EPS, CASE,
                  $sformatf("pulse at %0.3f ns started %0.3f ns after the previous pulse ended",
                            pulse_start[i], pulse_start[i] - pulse_end[i-1]));
    end_case(case_violations == 0);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  string vcd_path;

  initial begin
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(0, alt3lvl_seq_events_tb);
    end
    failures     = 0;
    failed_total = 0;
    ramp_id      = 0;
    sensor_id    = 0;
    event_total  = 0;

    case_halves("a_s1_pulses", 1'b0, 1'b1);
    case_halves("a_s2_pulses", 1'b0, 1'b0);
    case_halves("a_rss_alternating", 1'b1, 1'b1);

    case_zero_near_edge("b_zero_0p5ns_before", -0.5, 1, 2);
    case_zero_near_edge("b_zero_1ns_before", -1.0, 1, 2);
    case_zero_near_edge("b_zero_1p5ns_before", -1.5, 1, 2);
    case_zero_near_edge("b_zero_3ns_before", -3.0, 1, 2);

    case_zero_near_edge("c_zero_0p5ns_after", 0.5, 1, 2);
    case_zero_near_edge("c_zero_1ns_after", 1.0, 1, 2);
    case_zero_near_edge("c_zero_3ns_after", 3.0, 1, 2);

    case_short_ramp("d_ramp_0ns", 0.0);
    case_short_ramp("d_ramp_0p5ns", 0.5);
    case_short_ramp("d_ramp_2ns", 2.0);
    case_short_ramp("d_ramp_ends_on_edge", HALF - 2 * BRIDGE);
    case_lost_ton_done("d_ton_done_lost");

    case_no_current("e_no_current_timeout", -1.0);
    case_no_current("e_no_current_kill", 40.0);

    case_late_idle("f_late_idle", 1'b0);
    case_late_idle("f_late_idle_at_edge", 1'b1);

    case_double_edge("g_double_edge_at_start", 1'b1);
    case_double_edge("g_double_edge_at_return", 1'b0);

    // About 1 ms of low readings before the battery, with isolated highs
    case_early_reset("h_early_reset",
                     {repeat_text("0", 200), repeat_text("100000", 20), "1110000", repeat_text("0", 300),
                      "10100", repeat_text("0", 400), repeat_text("1", PRECHARGE_COUNT)},
                     1'b0, PRECHARGE_COUNT);
    case_early_reset("h_precharge_single_low_holds",
                     {repeat_text("0", 20), repeat_text("1", PRECHARGE_COUNT - 1), "01"}, 1'b0, 1);
    case_early_reset("h_precharge_double_low_clears",
                     {repeat_text("0", 20), repeat_text("1", PRECHARGE_COUNT - 1), "00",
                      repeat_text("1", PRECHARGE_COUNT - 1), "01"}, 1'b0, 1);
    case_early_reset("h_early_reset_toggling",
                     {repeat_text("10", 500), "00", repeat_text("1", PRECHARGE_COUNT)}, 1'b1, PRECHARGE_COUNT);
    case_early_reset("h_early_reset_unknown",
                     {repeat_text("x", 500), repeat_text("1", PRECHARGE_COUNT)}, 1'b0, PRECHARGE_COUNT);

    case_brownout_single("i_brownout_single_low");
    case_brownout_held("i_brownout_held");
    case_brownout_soft_start("i_brownout_soft_start");
    case_brownout_light_load("i_brownout_light_load");

    case_sign_falls("j_sign_falls_without_zero", 80.0);
    case_sign_falls("j_sign_short_pulse", 2.0);
    case_dead_sensor("j_dead_sensor", 1'b0);
    case_dead_sensor("j_sign_stuck_high", 1'b1);

    case_reglow_dip("k_reglow_dip", 1'b1);
    case_reglow_dip("k_reglow_dip_held", 1'b0);

    $display("failures = %0d", failures);
    for (int i = 0; i < failed_total; i++) $display("failed: %s", failed_names[i]);
    $finish;
  end

endmodule
